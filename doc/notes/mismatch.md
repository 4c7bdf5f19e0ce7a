# Width mismatch

The row holds the width shift of every one of 20 fixed-seed samples against the nominal circuit,
at the middle code and tt, to 15 ps. Each attempt below is a whole `mismatch` bench run at tt
(`signoff sim signoff/falspur.toml mismatch --corner tt`, 20 samples) on the commit named.

| attempt | change | nominal width (ps) | worst shift (ps) | sigma of the shift (ps) | samples over 15 ps |
|---|---|---|---|---|---|
| 1 | first cut: 0.5 um tails, one-finger-pair VN diode, one replica, 2.8/0.13 um loads | 247.0 | 52.5 | not printed | 6 |
| 2 | 1 um tails, four-finger VN diode, two replicas on REP | 261.3 | 28.4 | 7.5 | 5 |
| 3 | loads 4.4/0.26 um (2.5x and 6x in the NAND and driver) | 283.9 | 20.3 | 5.6 | 2 |

## What moves the width

Sample 9 of attempt 1 put VP 35 mV above nominal, because one replica tail ran 5% below the stage
tails. The other stages then sat near the saturation edge of their loads and their low levels fell
70 to 117 mV below the replica's. Two replicas on REP and longer tails removed most of that.

The `levels` bench over 20 samples (`make levels`) gives the spread of every stage low level
against the replica's. The sigma of the worst offset fell from 9.4 mV with 2.8/0.13 um loads to
4.9 mV with 4.4/0.26 um loads. A deeper triode at 0.13 um (2.2 um loads) gave 8.5 mV, so the
width and length terms of the short loads dominate, not their threshold.

After attempt 3 the largest part is common to every tail. The stage 3 tail current of the 20
samples has a sigma of 3.2 uA (2%), and the samples with the lowest tail current (154 uA) give the
widest pulses (293 and 303 ps). This error comes from the chain IBIAS diode, trim units, PMOS
turn-round and VN diode, and the trim cannot take it out at a fixed code.
