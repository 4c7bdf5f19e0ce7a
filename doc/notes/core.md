# Core notes

These are the design failures met while bringing up the core (input gate, delay line, NAND and
replica) at tt, each with its cause and fix. The scratch runs used the cells of the commit they
name and the kit's models at tt, with the same fixture as the benches.

## Input gate

The first input gate had 150 uA into 2 kohm loads under a 1.5 kohm shift resistor. D swung
correctly (0.975 V high, 0.675 V low, VS 0.225 V) but rose with a 10-90% time near 260 ps, because
D carries the NAND lower pair and the first stage pair. The NAND output then reached only half
its swing during the pulse. We doubled the tail to 300 uA and halved every resistor, so the levels
are unchanged and the time constant is half. A further doubling (600 uA) moved the pad width by
only 2 ps in the same run, so it was not kept.

## Loads

With 3.5 um loads the replica needed VP near 0.4 V at tt, where the loads leave triode at 150 uA
and the low level moves steeply with VP (a DC sweep of VP on one replica stage gave 0.95 V at
0.30 V and 0.45 V at 0.40 V). The loads are now 2.8 um, which still gives 300 mV at 178 uA with
VP near 0.1 V at ss_cold and 1.06 V. At tt the loop settles VP at 0.315 V, and the gain from VP to
the low level is about 2.7 there.

## Pulse width and amplitude

The first complete chain read 174 ps and 129 mV at the pads at tt and the middle code. The line
delay from D to L was 237 ps, but the NAND drove the 2.5x buffer with a time constant near 150 ps,
so Y never reached its low level before L fell. Short four-trigger runs at tt gave:

| change | width (ps) | peak (mV) |
|---|---|---|
| first cut | 174 | 129 |
| NAND at 2.5x | 185 | 168 |
| NAND at 2.5x, 12 um stage pairs | 214 | 192 |
| NAND at 2.5x, 16 um stage pairs | 247 | 204 |

The NAND now runs at 375 uA, so Y sees a fan-out of one into the first buffer, and the stage
pairs are 16 um, which lengthens the line and keeps stage 1 out of triode. The last row at the
other corners, middle code: 266 ps and 189 mV at ss_cold, 224 ps and 171 mV at ff_cold, 275 ps
and 226 mV at ss_hot.

## Stage 1 and the NAND tail current

The tails have a poor output resistance at 0.5 um (a 15-finger tail gave 140 uA at 0.3 V and
158 uA at 0.6 V of VDS on the same gate). Stage 1 and the NAND sit on the shifted levels of D, so
their tails run at about 0.37 V while the replica's runs near 0.6 V. The levels bench shows stage 1
low level 44 mV above the replica's at tt (a swing of 255 mV), while stages 2 to 5 lie within
5 mV. The pulse still switches fully, so this stays as it is in the first cut. A tail with a
longer channel or a replica biased at stage 1's common source would remove it.

## Headroom

The headroom bench at ss_cold (1.06 V, code 7, rppd wcs) gives 44 mV of least margin with the
trigger low and 11 mV with it high, where the NAND lower D device is the least. Every other tail
and pair has at least 44 mV.
