# Replica bias

The replica bias block (`cells/replica_bias.sp`) sets every current and the load gate line of the SCL stages. A 20 uA input current feeds an NMOS reference diode, and long-channel copies of that diode make all the other currents. The trimmed copy sets the VN line for the stage tails, a fixed copy sets VNF for the input gate, and a third copy sources the 50 uA IDRV current into the driver. The loop part compares the low output of a fully switched replica stage (REP) with VDD minus 20 uA through a 14.6 kohm resistor, and a single-stage current-mirror OTA drives the PMOS load gates (VP) until the two agree. The replica itself is an `scl_buf` instance in `core`, not part of this block.

## Changes after these runs

The figures below were taken before three later changes. The VN diode is now a whole 15-finger
tail of 45/1 um, fed with 7.5 times the trim sum through a 1:7.5 PMOS turn-round, because its area
set the common error of every tail (see the mismatch notes). The OTA PMOS mirrors are 16/0.5 um,
because the OTA input pair sat at the saturation edge at ss_hot. The core has two replica stages
on REP. The whole sign-off run covers the block as it is now (`loop` and `startup` rows).

Since then the trim law is Iu (7 + code) with 14 fixed units and 2, 4 and 8 switched ones, turned
round 1:5.5 by a 24 um diode into a VN diode of six 7.5/1 um fingers, and the stage tails are 8 of
those fingers, a third above the diode. VN has 5.4 pF. The loads beside VP now include an rppd, so
VP sits higher and the loop crosses unity at 4.9 to 12.4 MHz with 82 to 88 degrees of margin over
codes 0, 4 and 7 (re-centring notes, Crossings). REP is a port of the drawn core, as a monitor of
the replica swing.

## Ports

| Port | Direction | Description |
|------|-----------|-------------|
| IBIAS | in | 20 uA sourced into the reference diode, about 0.54 V at tt |
| TRIM2, TRIM1, TRIM0 | in | CMOS trim code, TRIM2 the MSB, 3'b100 is the middle code. Gates only |
| REP | in | low output of the replica stage, the non-inverting OTA input |
| VP | out | load gate line, OTA output, decoupled to VDD |
| VN | out | trimmed tail gate line (first circuit: 15 fingers carry 7.5 uA x (12 + code)) |
| VNF | out | fixed tail gate line, 7.5 uA per finger at every code |
| IDRV | out | 50 uA sourced into the driver mirror diode |
| VDD, VSS | supply | |

## How it works

The reference diode is 16 units of 0.75u/12u, so one unit carries 1.25 uA. The trim array has 12 units that are always on and 1, 2 and 4 units switched by TRIM0 to TRIM2 through NMOS switches in their drains. The 12 fixed units get a switch with its gate at VDD, so that every unit sees the same drain drop. The sum, 15 to 23.75 uA, is turned round by a 1:1 PMOS mirror into a diode of 2 tail fingers on VN. A 15-finger tail therefore carries 7.5 times the sum, which is 112.5, 150 and 178 uA at codes 0, 4 and 7.

The fixed lines take 8 units (10 uA) into a PMOS diode of two 5 uA units. Four PMOS units feed the 2-finger VNF diode with 20 uA, and ten units give IDRV. Note that the input gate tail has 30 fingers, so it carries 300 uA from VNF.

The swing reference is a 16-unit copy of the reference diode (20 uA) pulling SREF down through an rppd resistor from VDD. SREF has 0.94 pF to VDD. Without it the 15 kohm node is soft enough that the input pair couples the loop signal from REP onto SREF through the common source node, which cost 7 degrees of phase margin at ss_cold.

The OTA has an NMOS pair in weak inversion, PMOS diode loads mirrored 1:1 to the output and to an NMOS mirror, and a 25 uA tail from 20 units of the reference. A low REP pulls VP down, which makes the loads stronger and raises REP again. The sign was checked by simulation, and the loop gain T = -v(VP)/v(VPR) is positive real at low frequency. The dominant pole is the 7.35 pF decap from VP to VDD. We put it to VDD so that the load source-gate voltage holds under supply ripple faster than the loop. At power-up VP starts at VDD and the tail slews it down at 3.4 V/us (3.1 V/us with the +10% cap corner).

## Sizes

| Part | Devices | Reason |
|------|---------|--------|
| Reference diode | 12u/12u ng=16 | 16 units, long so that 16-unit copies match to 0.3% |
| Trim units | 0.75u/12u per unit, 12 + 1 + 2 + 4 | one finger of the diode each |
| Trim switches | 0.13u long, width in proportion to the units | equal drop on every unit |
| Trim turn-round | 2 x 16u/2u ng=8 PMOS | 1:1, leaves 0.41 V on the units at ss_cold, 1.06 V |
| VN and VNF diodes | 2u/0.5u ng=2 | exact 2 of the 15 tail fingers |
| Swing copy | 12u/12u ng=16 | 16 units, 20 uA |
| Swing resistor | rppd 2u x 113u | 14.6 kohm, 301 mV at tt with the copy current |
| OTA tail | 15u/12u ng=20 | 20 units, 25 uA |
| Input pair | 24u/1u ng=6 | weak inversion, 1.13 mV (0.38% of the swing) sigma |
| PMOS mirrors | 8u/0.5u ng=4 | short, their node poles set the phase margin |
| NMOS mirror | 24u/1.5u ng=8 | weak inversion, xn4 must work with VP at 0.1 V |
| Decaps | VP 70u x 70u to VDD, SREF 25u x 25u to VDD, VN and VNF 30u x 30u to VSS | 7.35, 0.94 and 1.35 pF |

The block draws 143 uA at tt and code 4, and 155 uA at most (ff_cold, 1.32 V, code 7). Both figures leave out IDRV and the 20 uA IBIAS input.

## Layout

The block is drawn by `layout/replica_bias.py` and placed in the core turned by 180 degrees, under
the line. Its four MIMs sit over the transistor rows. A MIM edge across a row of matched units
gives the units on one side a different stress and coupling from those on the other, and a
common-centroid order does not cancel such a step. Each matched row is therefore either wholly
under one MIM or clear of all of them. The IBIAS unit row, the trim switches, the OTA cross-quad
and the VN diode are clear, and the VP cap covers the NMOS mirror and every PMOS row whole.

| Cap | Size | MIM, lower-left to upper-right corner (um, block coordinates) |
|-----|------|------|
| VP (`xcvp`) | 70 x 70 um | (1.1, 66.3) to (71.1, 136.3) |
| VN (`xcvn`) | 60 x 60 um | (76.3, 80.3) to (136.3, 140.3) |
| SREF (`xcsref`) | 25 x 25 um | (36.1, 27.8) to (61.1, 52.8) |
| VNF (`xcvnf`) | 30 x 30 um | (66.3, 27.8) to (96.3, 57.8) |

The unit row spans 81.5 um, more than either large cap, so it cannot be covered evenly and must
be clear. Above it there are about 110 um of height and of width, while the two large caps need
134 um side by side or stacked. The VP cap keeps its place over the west rows, and the VN cap
goes east of them, above the VN diode, with the channel moved east of the cap. The block grew
from 126.2 x 136.4 um to 147.8 x 140.2 um. The extra width fits under the line, so the core grew
only in height, from 157.3 x 180.4 um to 157.3 x 184.2 um. Note that the block's far end is now
2.5 um short of the core's east edge, so a shorter tail row would let the block set the core's
width.

Before this change the caps were packed in shelves from the block's lower-left corner. The VN
cap then covered the west part of the unit row, with its east edge 15.5 um east of the row's
centre, and its upper edge crossed the upper level of the cross-quad. The lower edge of the VNF
cap also reached 0.9 um into the east half of the unit row.

The table gives the share of each device's gate area (poly over active) under each MIM. It was
read with KLayout's Python module from the block as the script draws it, with each PCell traced
to its device, by a script that is not part of the repository.

| Row | Device | Before | After |
|-----|--------|--------|-------|
| IBIAS units | `xtail` | VN 70%, VNF 2% | clear |
| | `xref` | VN 62%, VNF 2% | clear |
| | `xuref` | VN 66%, VNF 2% | clear |
| | `xu14` | VN 71%, VNF 1% | clear |
| | `xu8` | VN 75%, VNF 2% | clear |
| | `xufix` | VN 75%, VNF 2% | clear |
| | `xu4` | VN 50%, VNF 4% | clear |
| | `xu2` | VN 100% | clear |
| trim switches | `xs14`, `xs8`, `xs4`, `xs2` | VN 100% | clear |
| cross-quad, lower level | `xin1`, `xin2` | VN 100% | clear |
| cross-quad, upper level | `xin1`, `xin2` | VN 57% | clear |
| NMOS mirror | `xn3`, `xn4` | VP 100% | VP 100% |
| line diodes | `xdvn` | clear | clear |
| | `xdvnf` | VP 100% | VP 100% |
| OTA loads | `xp1` to `xp4` | VP 100% | VP 100% |
| trim turn-round | `xpsum`, `xpvn` | VP 100% | VP 100% |
| fixed lines | `xpfix`, `xpvnf`, `xpdrv` | VP 100% | VP 100% |

The design review (Review of the drawn IP, R4.4) gives 54%, 64% and 68% for `xu4`, `xref` and
`xuref`, within 4 points of this gate-area reading.

The VNF diode is still under the VP cap, while the input gate's tails that copy it are clear of
any MIM. Clearing it would cost about 10 um of block height, with the VP cap moved above the NMOS
mirror row, because a VP cap that starts east of the diode would cover the turn-round only in
part. Because the block is wider, the VN diode now sits 91 um from the centroid of the
tail array instead of 101 um.

The runs below were made on commit 4879c04 and, for the figures before the change, on the same
tree with `layout/replica_bias.py` of commit 25dfdb6, each on a core drawn for it by
`layout/core.py`.

| Run | Before | After |
|-----|--------|-------|
| `signoff run signoff/core.toml` | SIGNOFF PASS | SIGNOFF PASS |
| core area, wiring capacitance | 28,382 um2, 1,882.7 fF | 28,979 um2, 1,868.4 fF |
| `y_width` of the core alone, `layout_rules` | 228.04 ps, 0 | 228.04 ps, 0 |
| `signoff sim signoff/falspur.toml trim --corner tt` | code 4, 250.66 ps, 237.62 mV | code 4, 250.69 ps, 237.63 mV |
| `signoff sim signoff/falspur.toml startup --corner ss_cold` | 67.27 ns, swing 326.44 mV | 67.35 ns, swing 326.44 mV |

DRC, LVS and the planted-fault check of the core passed in both runs. The other corners and the
whole sign-off run were not run for this change. In the extracted core of the same runs the
wiring capacitance of the block's nets moved little: VP gained 14 fF beside its 7.35 pF, VN 3 fF,
and REP lost 6 fF. SREF and CT lost 33 and 17 fF, because the channel is now far enough east
that their spines run beside their own taps instead.

### VN diode in the tail row (not drawn)

The design review (Review of the drawn IP, R4.3) asks for the VN diode and the 1:5.5 turn-round
inside the common-centroid tail row of the core. This is not drawn yet. The tail row's VN group
has 71 fingers of 7.5/1 um at core x 18.99 to 138.87 um, with its centroid at x 78.93 um, and
the row has no free slot. The row's own mirror plan, run in a scratch layout with the diode's six
fingers added, gives 77 fingers and 129.36 um (9.5 um longer), with every tail and the diode on
one centroid (x 83.67 um), so the core would widen from 157.3 to about 166.8 um.

The VN line would then carry the diode's current, about 151 uA at code 4 and 193 uA at code 7.
That line is about 140 um of 0.3 um Metal2 (about 41 ohm), which drops up to 6 to 8 mV, so the
current must enter at the row's centre and spread both ways. Moving the turn-round as well
(`xpsum` and `xpvn`, 13 fingers of 12/2 um PMOS, drawn A5 B A B A5 for one centroid) leaves only
TSUM (27.5 to 35 uA) to travel from the bias block, at the cost of an n-well row of about 31 x
18 um under the tail row, about 19.5 um more core height.

The devices can move into `cells/core.sp`, in which case the four benches that instantiate
`replica_bias` alone (driver, headroom, loop and s2d) need them added and `replica_bias` gains a
TSUM port. They can also stay in `cells/replica_bias.sp` and be drawn by `layout/core.py`, which
keeps the benches but parts the layout's hierarchy from the schematic's. LVS compares flat
netlists in both cases.

## Results

Every figure below was simulated with the current `scl_buf` (pair 16u/0.13u ng=8, loads 2.8u/0.13u ng=2). An earlier 3.5 um load gave about 55 mV higher VP at tt, and the earlier 8 um pair gave 2 to 3% less replica tail current.

### Loop gain

`benches/loop.sp` breaks the loop at the replica load gate. The replica VP pin sits on VPR, which takes its DC from VP through 1e9 H and the AC stimulus through 1 F. In these runs eight more `scl_buf` copies loaded VP. The bench now loads VP with five delay stages, the real NAND and the real driver, which also takes IDRV, and the supply comes through 1 nH and 0.5 ohm. The deck prints `phase_margin_deg_meas`, `ugf_mhz_meas`, `dc_gain_db`, `vp_v`, `swing_mv` and `swing_ref_mv`, and writes `loop.dat`. It was run with plain ngspice at every corner, and through `signoff sim` in a scratch copy of the project with the same figures.

| Corner | VDD | Code | Phase margin | UGF | DC loop gain | VP | Swing | Reference |
|--------|-----|------|--------------|-----|--------------|----|-------|-----------|
| tt | 1.20 V | 4 | 81.5 deg | 12.3 MHz | 35.3 dB | 0.315 V | 299.4 mV | 301.0 mV |
| ss_hot | 1.08 V | 4 | 82.4 deg | 10.3 MHz | 32.8 dB | 0.157 V | 335.4 mV | 329.0 mV |
| ff_cold | 1.32 V | 4 | 79.3 deg | 17.4 MHz | 37.4 dB | 0.480 V | 267.3 mV | 274.2 mV |
| ss_cold | 1.08 V | 4 | 75.9 deg | 20.9 MHz | 39.6 dB | 0.159 V | 332.2 mV | 324.6 mV |
| tt | 1.20 V | 0 | 76.7 deg | 16.9 MHz | 38.6 dB | 0.380 V | 296.8 mV | 301.0 mV |
| tt | 1.20 V | 7 | 83.8 deg | 9.9 MHz | 33.1 dB | 0.269 V | 301.3 mV | 301.0 mV |
| ss_cold | 1.06 V | 0 | 68.2 deg | 27.5 MHz | 42.5 dB | 0.197 V | 330.2 mV | 324.1 mV |
| ss_cold | 1.06 V | 7 | 79.4 deg | 17.3 MHz | 35.8 dB | 0.104 V | 334.2 mV | 324.1 mV |
| ss_hot | 1.06 V | 0 | 77.2 deg | 14.2 MHz | 37.5 dB | 0.207 V | 332.2 mV | 328.6 mV |
| ss_hot | 1.06 V | 7 | 88.7 deg | 8.1 MHz | 20.4 dB | 0.095 V | 342.4 mV | 328.5 mV |
| ff_cold | 1.32 V | 0 | 74.2 deg | 23.4 MHz | 40.6 dB | 0.539 V | 265.6 mV | 274.2 mV |
| ff_cold | 1.32 V | 7 | 81.7 deg | 14.2 MHz | 35.4 dB | 0.438 V | 268.6 mV | 274.2 mV |

The lowest phase margin is 68 degrees, at ss_cold and code 0, where the replica gain and the pair gm/I are both highest.

### Operating points

The replica tail current was measured through its own supply branch, with IDRV loaded by a 2u/0.5u ng=2 diode.

| Figure | tt, 1.20 V | ss_cold, 1.06 V, code 7 |
|--------|------------|-------------------------|
| VP | 0.316 V (code 4) | 0.105 V |
| Swing | 299.3 mV (code 4) | 334.2 mV (reference 324.1 mV) |
| Replica tail, code 0 | 122.7 uA | 104.6 uA |
| Replica tail, code 4 | 159.0 uA | 137.0 uA |
| Replica tail, code 7 | 185.8 uA | 161.0 uA |
| OTA tail VDS | 0.566 V | 0.338 V |
| Input pair VGS | 0.335 V | 0.387 V |
| Input pair VDS | 0.149 V | 0.181 V |
| IDRV | 51.1 uA | 48.9 uA |

In the whole chip at ss_cold, 1.06 V and code 7, the OTA tail keeps 88 mV and the pair 65 mV above VDSAT.

### Start-up

The start-up run has the block and a replica, with the supply (through 1 nH and 0.5 ohm) and IBIAS ramping from 0 in 1 us, simulated for 3 us. The settling time is taken from the supply reaching 90% to the swing staying within 5% of its final value. The final swing is 332 mV at ss_cold because of the resistor corner.

| Corner | Settling after 90% supply | Final swing |
|--------|---------------------------|-------------|
| ss_cold, 1.08 V | 77 ns | 332.2 mV |
| ff_cold, 1.32 V | 82 ns | 267.3 mV |
| tt, 1.20 V | 82 ns | 299.3 mV |

The loop follows the slow ramp, so there is almost nothing left to slew at 90%. With a 50 ns ramp at ss_cold the swing settles 343 ns after 90%, which is the slew of VP from VDD.

### Mismatch

Twenty fixed-seed samples of the block and a replica with the kit mismatch models at tt gave these sigmas.

| Figure | Mean | Sigma |
|--------|------|-------|
| Swing | 299.7 mV | 2.64 mV (0.88%) |
| Reference (resistor and copy) | 301.1 mV | 0.99 mV (0.33%) |
| OTA offset, REP - SREF | 1.5 mV | 2.51 mV (0.84% of 300 mV) |
| Replica tail | 158.4 uA | 4.7 uA (3.0%) |
| IDRV | 50.9 uA | 0.47 uA (0.9%) |

The pair alone accounts for 1.13 mV of the OTA offset. The rest comes from the short PMOS mirrors and the NMOS mirror, whose mismatch is referred to the input by the ratio of their gm/I to that of the pair. The tail sigma was mostly the 1 um2 VN diode and is common to every stage. The trim could take it out on a real part, but the mismatch row compares each sample with the nominal circuit at the same code, so it counts in full.

## Design problems met

The first OTA, with a 12u/3u pair in moderate inversion and 0.5 to 1 um mirrors, had an open-loop gain of about 17, so the swing was 3 to 6% above the reference at the ss corners. Longer NMOS mirrors (2 to 8 um) raised the loop gain only from 39 to 45 dB and cost 11 to 15 degrees of phase margin. The cause is the NMOS output device, whose Early voltage at 0.15 to 0.5 V VDS is only 1.5 to 5 V in this kit even at 4 to 16 um length. Cascoding the PMOS side added only 13% of gain, so it was left out. We moved the pair into weak inversion for the highest gm/I and kept the mirrors short.

With 2 um PMOS mirrors the phase margin fell to 47 degrees at ss_cold. The mirror node poles were near 50 to 100 MHz, against a unity-gain frequency of 20 MHz. The PMOS mirrors went back to 8u/0.5u.

A 40 um2 input pair loaded REP enough to put the replica pole near 110 MHz in the loop, instead of about 1 GHz for the replica alone. The pair was cut to 24 um2, still 0.38% of the swing, and the margin at ss_cold, code 0 rose from 60 to 67 degrees.

SREF without a decap let the pair couple REP onto the reference, and the loop lost 3 degrees at tt and 7 at ss_cold. The 0.94 pF to VDD fixed it.

The 20 uA swing copy runs with 0.9 V on its drain against 0.54 V on the diode, and carries 20.6 uA. The resistor was shortened from 115 um to 113 um, so that the reference is 301 mV at tt.

A 75u x 75u VP decap gave only 2.7 V/us of slew at the +10% cap corner. It is now 70u x 70u, which gives 3.1 V/us there.

## Open problems

The replica tail current follows the VDS of the 0.5 um tail, which is the stage common source node, not the 0.46 to 0.55 V of the VN diode. At tt the tails run 4 to 9% high, and at ss_cold, 1.06 V, they run 7 to 10% low (161 uA at code 7 instead of 178 uA). A longer tail in `scl_buf`, or a VN reference regulated to the common source voltage, would fix it. The trim range is shifted by the same amount.

The OTA gain limits the static swing accuracy. The swing differs from the reference by up to 3.1% at ss_cold and ff_cold, where VP is far from the NMOS mirror voltage, and by 4.2% at ss_hot, 1.06 V, code 7. There VP is 0.095 V and xn4 leaves saturation. The error is systematic and smaller than the resistor corner spread, so the trim covers it.

The OTA offset sigma is 0.84% of the swing, because the mirrors add to the 0.38% of the pair. Halving it would need about twice the OTA current and VP decap.
