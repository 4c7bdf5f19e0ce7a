# Width mismatch

The row holds the width shift of every one of 20 fixed-seed samples against the nominal circuit,
at the middle code and tt, to 15 ps. Each attempt below is a whole `mismatch` bench run at tt
(`signoff sim signoff/falspur.toml mismatch --corner tt`, 20 samples) with the cells as described in its row.

| attempt | change | nominal width (ps) | worst shift (ps) | sigma of the shift (ps) | samples over 15 ps |
|---|---|---|---|---|---|
| 1 | first cut: 0.5 um tails, one-finger-pair VN diode, one replica, 2.8/0.13 um loads | 247.0 | 52.5 | not printed | 6 |
| 2 | 1 um tails, four-finger VN diode, two replicas on REP | 261.3 | 28.4 | 7.5 | 5 |
| 3 | loads 4.4/0.26 um (2.5x and 6x in the NAND and driver) | 283.9 | 20.3 | 5.6 | 2 |
| 4 | whole-tail VN diode, 45/1 um tails, 12 um stage pairs | 242.6 | 17.4 | 4.4 | 1 |
| 5 | attempt 4 with loads of 5.6/0.26 um, not kept | 255.2 | 18.4 | 4.7 | 1 |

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

## Attempt 4

The VN diode is now a whole tail (15 fingers, 150 uA), the VN tails are 45/1 um a delay stage and
the stage pairs 12 um. The 20-sample `levels` run gives a tail sigma of 1.86 uA (1.1%, against
3.1 uA with the four-finger diode) and a VP sigma of 3.6 mV. The mismatch bench gives a worst
shift of 17.4 ps at sample 9 (nominal 242.6 ps, sigma of the shift 4.4 ps), one sample over.

Sample 9 has stage levels within 10 mV of the replica and a tail current near the mean, yet
reads 17 ps wide, so its cause is outside the line and the bias. Doubling the width of the input
gate resistors left it unchanged (17.4 ps). Setting mm_ok to 0 on one block at a time moved the
width by up to 26 ps, but it also moves every later random draw, so those runs do not separate
the blocks and are not used. The row stays pending with its figure.

## 100 samples

`make mismatch100` ran the mismatch bench for 100 fixed seeds at tt with the cells of attempt 4.
The width has a mean of 244.1 ps and a sigma of 7.5 ps, against the 4 ps that the budget allows
(nominal 242.6 ps). The worst shift of each group of 20 seeds is 17.4, 18.7, 18.6, 14.0 and
18.3 ps, and 5 of the 100 samples are over 15 ps. The make target exits with an error because the
row is missed.

## Per block, after re-centring

`make mismatch-blocks` runs the mismatch bench at tt and the middle code for 20 seeds with only one
block's mismatch draws on (every MOS and resistor of the other blocks gets mm_ok=0 in a copy of the
netlist), on the schematic, and prints the width sigma of each. mm_ok=0 moves every later draw, so
these runs are compared by their sigmas, not sample by sample. The first circuit's figures are
those of the design review (R3.1). The table as committed was run on the cells of this commit
(schematic width 201.5 ps at code 4 without wire loads on the drawn leaves).

| block | first circuit, sigma (ps) | as committed, sigma (ps) | worst from mean (ps) |
|---|---|---|---|
| s2d | 0.01 | 0.01 | 0.0 |
| input gate | 0.2 | 0.72 | +1.5 |
| delay stages and replicas (scl_buf) | 3.8 and 0.8 | 1.84 | +3.3 |
| NAND | 2.2 | 1.34 | -2.8 |
| replica bias | 1.4 | 0.98 | -2.4 |
| driver | 3.7 | 1.71 | -4.4 |

Their root sum of squares is 3.1 ps. The rppd beside each load takes most of the stage term,
because a stage's low level no longer hangs on a load near saturation, and the faster driver
edges (rppd loads in the pre-stages) halve the driver's share. The input gate grew with its second
pair, whose offset moves E against D.

## 100 samples on the extracted core

`make mismatch100` on the drawn core as committed (extracted core, s2d and driver on the
schematic, tt, middle code) gives a nominal width of 240.3 ps and a width sigma of 4.89 ps over 100
seeds. The largest shift is 12.3 ps (sample 5), no sample is over 15 ps and two are over 12 ps.
The worst shift of each group of 20 seeds is 12.3, 8.8, 8.4, 12.3 and 9.6 ps. So the row holds,
but the sigma is still above the 4 ps that we budgeted for a safe margin, and 12.3 ps is the
figure to watch. The schematic per-block table adds up to 3.1 ps at 201.5 ps, which is 1.5% of the
width; the extracted line is 19% slower and carries its own wiring, and scaled to 240 ps that
share alone gives 3.7 ps. The next step is the same table on the extracted core, which needs the
core's devices grouped by block in the extracted netlist.

## 100 samples after the NAND resize

`make mismatch100` on commit cb2ff6f (cells of the CI run of d05d824, every block extracted)
gives a nominal width of 245.07 ps, a mean of 245.06 ps and a width sigma of 5.76 ps over 100
seeds, against 4.89 ps on 7228d8f. The largest shift is 16.3 ps (sample 39), the only one over
15 ps, and seven samples are over 12 ps. The worst shift of each group of 20 seeds is 11.7, 16.3,
14.1, 14.3 and 12.2 ps, so the row, which CI judges on the first 20 seeds (11.7 ps), would have
failed on the second 20. The run took 74.4 CPU minutes and exits 1, because signoff sim reports
the missed sample.

`make mismatch-blocks` on the same commit (schematic, 20 seeds each, 196.4 ps at code 4):

| block | sigma on 7228d8f's cells (ps) | sigma on cb2ff6f (ps) | worst from mean on cb2ff6f (ps) |
|---|---|---|---|
| s2d | 0.01 | 0.03 | -0.1 |
| input gate | 0.72 | 1.17 | +2.8 |
| delay stages and replicas (scl_buf) | 1.84 | 2.57 | +4.7 |
| NAND | 1.34 | 1.95 | -4.2 |
| replica bias | 0.98 | 1.16 | -2.5 |
| driver | 1.71 | 1.97 | -4.5 |

Their root sum of squares is 4.1 ps at 196.4 ps against 3.1 ps at 201.5 ps before. Every block
grew. The input gate's E pair now runs at 120 uA on a 12/0.5 um tail (it was 160 uA on 16/0.5 um),
and the NAND's upper pair is 32 um instead of 48 um, so both terms follow the smaller devices.
The delay stages did not change, and why their term grew was not run down. The sizes of the
input gate and the NAND trade the band against mismatch, and the pending list keeps the sigma
with these figures.
