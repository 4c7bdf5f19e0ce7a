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

The NAND now runs at 375 uA, so Y sees a fan-out of one into the first buffer. The last row at
the other corners, middle code: 266 ps and 189 mV at ss_cold, 224 ps and 171 mV at ff_cold,
275 ps and 226 mV at ss_hot.

The longer loads that the mismatch row needed (4.4/0.26 um, see the mismatch notes) added channel
capacitance to every node, and the middle-code width rose to 284 ps at tt and 314 ps at ss_hot.
The whole run then missed the width row at ss_hot (280.5 ps at code 7). With 12 um stage pairs
the same four-trigger run gives 250 ps at tt and 273 ps at ss_hot, and 10 um pairs gave 236 and
256 ps. We kept 12 um, which leaves stage 1 its headroom.

## Stage 1 and the NAND tail current

The tails have a poor output resistance at 0.5 um (a 15-finger tail gave 140 uA at 0.3 V and
158 uA at 0.6 V of VDS on the same gate). Stage 1 and the NAND sit on the shifted levels of D, so
their tails run at about 0.37 V while the replica's runs near 0.6 V. The levels bench shows stage 1
low level 44 mV above the replica's at tt (a swing of 255 mV), while stages 2 to 5 lie within
5 mV. The pulse still switches fully, so this stays as it is in the first cut. A tail with a
longer channel or a replica biased at stage 1's common source would remove it.

## Headroom

The first headroom bench at ss_cold (1.06 V, code 7, rppd wcs) gave 44 mV of least margin with
the trigger low and 11 mV with it high, where the NAND lower D device was the least. The whole
run then showed the same device in triode at ss_hot (-15.7 mV) and tt (-7 mV), and the input gate
pair at ff_cold. The lower pair keeps VS less the difference of the two pair VGS as its VDS, so a
lower pair twice as wide as the upper one throws part of VS away. Both NAND pairs were made 48 um. The upper pair
is now 32 um, with D shifted deeper (Driver edges, section NAND output).
The input gate pair is driven at CMOS levels and works as a switch, so it is left out of the
bench. The OTA input pair then sat at the edge at ss_hot (-0.6 mV), and its PMOS mirrors were
doubled in width to lower their VSG. With 12 um stage pairs, stage 1 tail reached the edge at
ss_hot (-0.08 mV), and every VN tail was widened by half (45/1 um a delay stage) to lower VDSAT.

## NAND common source

CU, the net between the NAND's two pairs, carried no current while D was low, so it drifted up
between triggers and the first pulse after an idle gap started late. At tt and code 4 on the
extracted core, the first pulse of a 499.2 MHz burst after 60 ns was 18.9 ps narrower than the
second (burst bench on commit e5a7b5b). A 20 uA bleed from VN now holds CU, and the step is
4.6 ps (commit b5a9783). The memory notes give the runs and what remains.

## Design review runs

The input gate and NAND checks were run on the whole circuit for four triggers, with the fixture
of the benches, at tt and ss_cold and at codes 0 and 7 (scratch runs outside CI, on the same
cells as the whole sign-off run quoted in the README). The levels are operating-point values with the trigger low. Rise times are 10-90% of
the differential transition after the last trigger edge, taken from a 2 ps grid, and they include
the slow settling of the last 10%.

| corner, code | input gate tail (uA) | VS (V) | D high, low (V) | D - DB rise (ps) | YB - Y rise in the pulse (ps) | YB - Y in the pulse (mV) |
|---|---|---|---|---|---|---|
| tt, 0 | 295 | 0.224 | 0.972, 0.663 | 266 | 224 | 441 |
| tt, 7 | 295 | 0.224 | 0.972, 0.663 | 276 | 180 | 462 |
| ss_cold, 0 | 252 | 0.208 | 0.868, 0.581 | 288 | 240 | 439 |
| ss_cold, 7 | 252 | 0.208 | 0.868, 0.581 | 318 | 202 | 481 |

The input gate holds its levels and VS at both corners, which is the point of its rppd loads. The
NAND output edge misses the 100 ps that the review asked of Y into the first buffer, by about a
factor of two. The pulse still reaches 440 to 480 mV of its 2 x 240 mV, and the width and peak
rows are met at every corner in the whole run, so the edge stays as it is and the check is listed
as open. The start-up check of the review is the `startup` row, which runs at every corner.

## Ripple

With the trimmed codes the ripple row reads 11.3 ps at ss_cold (code 4) in the whole run, and
2.7 to 5.1 ps at the other corners. At ss_cold the width itself moves 9.9 ps peak-to-peak under
the ripple, against 1.7 to 2.1 ps elsewhere. A static check with four-trigger runs at code 4 gave
257.2 ps at 1.06 V and 252.8 ps at 1.10 V at ss_cold (4.4 ps for 40 mV), and 254.8 and 251.8 ps
at 1.18 and 1.22 V at tt, so the static supply sensitivity is alike at both corners. The extra
width movement at ss_cold is therefore dynamic at 47 MHz.

A scratch ripple run at ss_cold and code 4 with the internal nodes saved shows the replica swing
moving from 310 to 354 mV with the supply, while VP - VDD holds within 5 mV and VN within 1.4 mV.
The tail currents hardly move, so the loads must be working near saturation at ss_cold, where the
PMOS threshold is highest and the swing reference is 324 mV (rppd at wcs). The line delay from D
to L follows the swing (338 to 351 ps). As a second attempt the loads were widened to 5.6/0.26 um
so that VP sits lower, but the ripple row then read 13.8 ps at ss_cold (code 5) and the mismatch
row 18.4 ps, so the change was not kept. The row stays open with its figure of 11.3 ps.

## Start-up

![Start-up at ss_cold](../figures/startup_ss_cold.png)

The plot comes from `make startup` (the `startup` bench at ss_cold, supply and IBIAS ramped from
zero in 1 us with the trigger held low). VP rises with the supply until the OTA has enough
current, then slews down to its final 0.17 V as the ramp ends, and the replica swing settles at
332 mV. The swing stays within 5% of its final value from 72.6 ns after the supply reaches 90%.
The whole sign-off run gives 63 to 74 ns over the four corners.
