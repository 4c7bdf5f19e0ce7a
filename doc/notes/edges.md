# Driver edges

The band of the pulse follows its edges. A trapezoid 250 ps wide at half height is 10 dB down at
2.74 GHz with 100 ps edges, 2.65 GHz with 120 ps and 2.50 GHz with 150 ps, so the driver is sized
for port edges of at most 120 ps at tt and 135 ps at every corner. The leading edge of the pulse
starts at D and passes the NAND's lower pair, the trailing edge starts at L and passes its upper
pair, and both then pass Y, the two pre-stages (B1, B2, where B2 is also the output pair's gate) and
the output pair's drains (DP, DN) on their way to the port.

## Measuring an edge

`pulse_edges` in `falspur/pulses.py` takes the 10-90% rise and fall of the positive pulse after a
trigger edge, both between the median baseline before the edge and the largest sample of the pulse.
D and L are steps, so `step_edge` takes their 10-90% time between the level before the edge and the
level at the end of the window. A differential node is read with its high side first during the
pulse (YB - Y, B1B - B1, B2B - B2, DP - DN, PADP - PADN). `python3 -m falspur.edges RUN NODE=uA ...`
prints the table below from the reference run that the model bench keeps
(`reference_reference.dat`, four triggers at the middle code, every block extracted), averaged over
the last three pulses.

A single-pole SCL node takes 2.2 R C from 10 to 90%, with R the swing over the tail current, so
each edge gives a capacitance C = t I / (2.2 swing). The rise and the fall give a range, because
the node that rises through its load and the one that falls through the pair do not see the same
resistance. The swing is the idle level of each node. The drains are left without one, since their
edge is set by the gate drive through the pair and not by their own 25 ohm and about 0.4 pF
(2.2 R C near 22 ps).

## Node table before

From `signoff sim signoff/falspur.toml model --corner tt` on commit e5a7b5b, read with
`python3 -m falspur.edges build/before/model/spec/model/tt D=300 L=200 Y=375 B1=375 B2=900`. The
currents are those of the cells at the middle code. The edge needed is the budget we sized for,
and the current needed is what the node would take to meet it at its larger C and its swing.

| node | swing (mV) | I (uA) | R (ohm) | rise (ps) | fall (ps) | C (fF) | edge needed (ps) | I needed (uA) |
|---|---|---|---|---|---|---|---|---|
| D | 321 | 300 | 1071 | 246 | | 105 | 150 | 490 |
| L | 293 | 200 | 1464 | 382 | | 119 | 150 | 510 |
| Y | 264 | 375 | 704 | 205 | 262 | 132 to 169 | 150 | 650 |
| B1 | 280 | 375 | 746 | 185 | 310 | 113 to 189 | 150 | 780 |
| B2 (output pair gate) | 281 | 900 | 313 | 176 | 292 | 256 to 425 | 130 | 2020 |
| DP, DN | 303 (DC) | 6500 | | 159 | 569 | | 120 | |
| port | | | | 153 | 172 | | 120 | |

Current alone would add about 2.3 mA to these five nodes, before their loads and the next gates
grow with it. The fall at the drains is long because each drain carries the pedestal of its AC
coupling, which the port does not show, so the port row is the one that counts.

## Resized driver

We worked slowest node first, on a scratch copy of the driver bench with the schematic driver,
the drawn drains' 208 fF and the pre-stage wiring added, and then on the drawn driver. B2 holds the
most capacitance, most of it the 120 um output pair, so the pair was made narrower and B2's
swing larger, so that the narrower pair still switches fully. A pair that switches fully gives
I x 25 ohm on each side, and the 6.5 mA tail had given only 213 mV of a possible 338 mV at tt. The
tail was therefore cut to 5.5 mA and the current moved into the pre-stages. A larger swing in each
pre-stage raised its gain, so that each stage limits and switches on the middle of the edge it
receives. The pre-stage swings stop where the headroom deck allows (Failures met).

| part | before | after | reason |
|---|---|---|---|
| first pre-stage pair | 20/0.13 um, ng=10 | 12/0.13 um, ng=6 | Y carries no more capacitance than before |
| first pre-stage current, swing | 375 uA, 300 mV | 500 uA, 375 mV | gain to sharpen the Y edge, headroom limit at ss_hot |
| first pre-stage loads | 12.4/0.26 um ng=4, rppd 2.5/17 um | 13.2/0.26 um ng=4, rppd 2.66/17 um | 2.0 times the delay stage load |
| second pre-stage pair | 48/0.13 um, ng=24 | 32/0.13 um, ng=16 | less load on B1, the slowest fall |
| second pre-stage current, swing | 900 uA, 300 mV | 1.5 mA, 400 mV | drives B2 and switches the output pair fully |
| second pre-stage loads | 29.7/0.26 um ng=12, rppd 6/17 um | 37.2/0.26 um ng=12, rppd 7.48/17 um | 5.6 times the delay stage load |
| output pair | 120/0.13 um, ng=24 | 80/0.13 um, ng=32 | two thirds of the B2 load, 2.5 um fingers for the layout |
| output tail | 130 x 5/0.5 um, 6.5 mA | 110 x 5/0.5 um, 5.5 mA | peak near 200 mV at every locked corner, 1 mA for the pre-stages |

The scratch bench is not kept in the repository. In it, an ideal Y of 100 ps edges gave port
edges of 112 and 103 ps through an earlier candidate (pre-stages of 750 uA and 1.5 mA at 300 mV, a 32 um second
pair and this output stage), and Y edges of 150 ps gave 133 and 124 ps, so the 120 ps at tt also
needs the faster Y that the NAND is to get. These sizes were not run with an ideal Y.

The first pre-stage pair stayed at 20 um at first, and the runs of commit e85ee19 below have it so.
At 500 uA and 375 mV that pair loads Y more than the old stage did, because its conducting device
carries more current and its gain multiplies its gate-drain capacitance. A scratch AC deck (not kept) of
the two pre-stages alone (tt, middle code, 1 GHz, differential drive on Y) reads the capacitance that Y
sees at three input levels:

| first pre-stage | Y idle (fF) | Y balanced (fF) | Y in the pulse (fF) |
|---|---|---|---|
| before, 20 um, 375 uA, 300 mV | 19.4 | 33.5 | 26.2 |
| 20 um, 500 uA, 375 mV | 26.6 | 37.4 | 26.9 |
| 14 um, 500 uA, 375 mV | 20.8 | 26.2 | 20.0 |
| 12 um, 500 uA, 375 mV (commit 819b79f) | 18.5 | 22.4 | 17.7 |

Only 12 um stays at or below the old load at every level, so the pair is now 12 um. It costs about
6 ps on each port edge at tt (Final cells).

## Node table after, 20 um first pair

From `signoff sim signoff/falspur.toml model --corner tt` on commit e85ee19, read with
`python3 -m falspur.edges build/final/model_tt/spec/model/tt D=300 L=200 Y=375 B1=500 B2=1500`.

| node | swing (mV) | I (uA) | R (ohm) | rise (ps) | fall (ps) | C (fF) |
|---|---|---|---|---|---|---|
| D | 321 | 300 | 1071 | 246 | | 104 |
| L | 293 | 200 | 1464 | 381 | | 118 |
| Y | 264 | 375 | 704 | 205 | 270 | 132 to 174 |
| B1 | 396 | 500 | 793 | 189 | 318 | 108 to 182 |
| B2 (output pair gate) | 448 | 1500 | 299 | 176 | 255 | 268 to 389 |
| DP, DN | 276 (DC) | 5500 | | 130 | 271 | |
| port | | | | 124 | 131 | |

## Results

Before is commit e5a7b5b, whose cells, layout, benches and configurations are those of commit
1a1fa0a, so its corners come from the CI run of 1a1fa0a (`.ci/run`, README results). After is
commit e85ee19: `signoff sim signoff/falspur.toml BENCH --corner X` for the model, trim and headroom
benches, and `signoff run signoff/driver.toml` for the driver alone. The model bench runs the middle
code (4), and the trim bench reports the code it selects.

| figure | corner | before | after | run after |
|---|---|---|---|---|
| port rise, fall (10-90%) | tt | 153, 172 ps | 124, 131 ps | model |
| port rise, fall (10-90%) | ss_hot | | 132, 138 ps | model |
| port rise, fall (10-90%) | ff_cold | | 117, 121 ps | model |
| port rise, fall (10-90%) | ss_cold | | 109, 111 ps | model |
| width after trim (code) | tt | 246.2 ps (4) | 252.0 ps (2) | trim |
| width after trim (code) | ss_hot | 253.8 ps (5) | 241.6 ps (4) | trim |
| width after trim (code) | ff_cold | (2) | 244.6 ps (1) | trim |
| width after trim (code) | ss_cold | (4) | 257.8 ps (3) | trim |
| width at the middle code | tt | 246.2 ps | 220.2 ps | trim |
| width at the middle code | ff_cold, ss_hot | 222.3, 268.6 ps | 200.1, 241.6 ps | trim |
| width at the middle code | ss_cold | | 236.9 ps | trim |
| peak after trim | tt | 213.4 mV | 227.8 mV | trim |
| peak after trim | ss_hot | | 241.1 mV | trim |
| peak after trim | ff_cold | 182.8 mV | 199.1 mV | trim |
| peak after trim | ss_cold | | 209.0 mV | trim |
| -10 dB band of 64 model pulses | tt | 2.17 GHz | 2.63 GHz | model |
| -10 dB band of 64 model pulses | ss_hot | 2.01 GHz | 2.48 GHz | model |
| -10 dB band of 64 model pulses | ff_cold | 2.40 GHz | 2.85 GHz | model |
| -10 dB band of 64 model pulses | ss_cold | | 2.67 GHz | model |
| headroom row (least margin) | tt | 50.4 mV | 50.4 mV | headroom |
| headroom row (least margin) | ss_hot | 29.7 mV | 29.8 mV | headroom |
| headroom row (least margin) | ff_cold, ss_cold | | 60.8, 55.4 mV | headroom |
| least driver margin | tt | | 76.2 mV (second pre-stage pair) | headroom |
| least driver margin | ss_hot | | 37.4 mV (output tail) | headroom |
| driver alone, peak | tt | 230.7 mV | 241.8 mV | `signoff/driver.toml` |
| driver alone, peak | ss_cold | 206.5 mV | 206.1 mV | `signoff/driver.toml` |
| driver alone, output tail | tt | 6.77 mA | 5.60 mA | `signoff/driver.toml` |
| model against transistors, width | tt | 0.18% | 0.40% | model |

The port edges at tt come from the model bench at tt on e5a7b5b for before
(`build/before/model`), the same run as the node table. The tt headroom before is the headroom
deck at tt on the schematic leaves of e5a7b5b. Before, the trim bench selected code 4 at tt, 5 at
ss_hot, 2 at ff_cold and 4 at ss_cold, and the widths after trim spanned 246.2 to 253.8 ps. The
blank cells before were not run on this tree and are not in the CI run's tables.

The whole circuit takes 11.7 mW at tt (`signoff sim signoff/falspur.toml train --corner tt` on
commit e85ee19, code 2, 16 pulses, 1.9 mV on the supply) against 13.0 mW before (CI run of
1a1fa0a, code 4). The driver alone draws 7.67 mA from the supply against 8.09 mA before (scratch
driver bench at tt, middle code), and the rest of the drop is the lower trimmed code, which
lowers every VN tail of the core and the pre-stages.

The driver bench of `signoff run signoff/driver.toml` gives 241.8, 239.7, 219.4 and 206.1 mV at
tt, ss_hot, ff_cold and ss_cold, and that run ends `SIGNOFF PASS` (DRC, LVS, extraction, our
own layout rules and the driver's peak row).

## Final cells

Commit 819b79f differs from e85ee19 in the first pre-stage pair alone (12 um for 20 um), which
changes no current. These runs were made on it before the end of the work, and the other corners
of the model, trim and headroom benches were not run again:

| figure | corner | 819b79f | e85ee19 | run |
|---|---|---|---|---|
| port rise, fall (10-90%) | tt | 131, 136 ps | 124, 131 ps | model |
| Y rise, fall (10-90%) | tt | 204, 244 ps | 205, 270 ps | model |
| -10 dB band of 64 model pulses | tt | 2.55 GHz | 2.63 GHz | model |
| transistor width at the middle code | tt | 226.7 ps | 220.2 ps | model |
| width after trim (code) | ff_cold | 250.7 ps (1) | 244.6 ps (1) | trim |
| width at the middle code | ff_cold | 206.4 ps | 200.1 ps | trim |
| peak after trim | ff_cold | 196.9 mV | 199.1 mV | trim |

The node table of 819b79f at tt (`python3 -m falspur.edges build/final2/model_tt/spec/model/tt
D=300 L=200 Y=375 B1=500 B2=1500`):

| node | swing (mV) | I (uA) | R (ohm) | rise (ps) | fall (ps) | C (fF) |
|---|---|---|---|---|---|---|
| D | 321 | 300 | 1071 | 247 | | 105 |
| L | 293 | 200 | 1464 | 382 | | 119 |
| Y | 264 | 375 | 704 | 204 | 244 | 132 to 158 |
| B1 | 359 | 500 | 717 | 192 | 307 | 122 to 195 |
| B2 (output pair gate) | 441 | 1500 | 294 | 185 | 273 | 286 to 423 |
| DP, DN | 276 (DC) | 5500 | | 137 | 315 | |
| port | | | | 131 | 136 | |

The headroom deck with the 12 um pair, run on the schematic leaves in the scratch bench, keeps the
least margin at 50.4 mV at tt and 29.8 mV at ss_hot (the NAND's), with the second pre-stage's tail
next at 33.8 mV at ss_hot. `signoff run signoff/driver.toml` on
819b79f ends `SIGNOFF PASS`, with driver-alone peaks of 239.9, 239.0, 216.7 and 205.7 mV at tt,
ss_hot, ff_cold and ss_cold. The commits after 819b79f change only comments and notes.

## What is met and what is not

Met, on the final cells where they were run and on e85ee19 otherwise: the peak above 170 mV at
every locked corner (196.9 mV at ff_cold), the trimmed width within 250 +- 30 ps with codes 1 to 4,
the headroom row (50.4 mV at tt, 29.8 mV at ss_hot, the NAND's tail in both), power at 11.7 mW,
the load on Y no larger than before (12 um first pair), and the driver's own sign-off.

Not met: the port edges at tt (131 and 136 ps on the final cells against 120 ps) and at ss_hot
(132 and 138 ps on e85ee19 against 135 ps, so more on the final cells). Both follow the NAND's
output, whose 10-90% fall is 244 ps at tt and 311 ps at ss_hot (e85ee19). The first pre-stage
cannot limit more without a wider pair, which would load Y, or a larger swing, which its headroom
does not allow. The ff_cold trim sits at code 1, one code from the end of the range.

## Failures met

- An 80 um output pair of 16 fingers of 5 um, and then of 20 fingers of 4 um, shorted DP to DN
  in LVS. The middle of the A B B A row held DN drains only to 4.6 um right of the middle line,
  so a DP drain strap at 5.6 um crossed the DN pull-up's Metal2 via field, which runs from 0.2 to
  5.8 um. The pair is now 32 fingers of 2.5 um a side, whose DN drains reach 8.2 um.
- A first pre-stage swing of 400 mV put its pair 4.0 mV into triode at ss_hot and code 7, and a
  second pre-stage swing of 450 mV put its pair 58 mV into triode (headroom deck on the schematic
  leaves in the scratch bench). The swings are 375 and 400 mV.
- Pre-stage tracks of 1.0 um failed M2.b (0.21 um) against the load VDD rail at 8 places, and
  0.66 um failed our wide-metal spacing row (M2.e, 0.22 um against 0.24 um) at 2 places. The
  tracks are 0.62 um, and the current they lack is an open item of the driver layout notes.
- Five risers on every pre-stage net left no room in the first pre-stage's column. The count now
  follows each stage's tail, three for the first and five for the second.
- The width at the middle code fell by 26 ps at tt (246.2 to 220.2 ps). The pulse at Y reaches
  only 430 of its 528 mV, so its half-peak level lies 49 mV below the zero crossing. The old driver
  passed Y nearly linearly and kept the half-peak width, while the limiting driver switches at the
  crossing, which Y passes later on the leading edge and earlier on the trailing one. The trim
  takes this out with lower codes. A Y that reaches its full swing would give the width back.
- The first pre-stage kept its 20 um pair at 500 uA and 375 mV, and an AC deck at the end showed
  that Y then saw 26.6 fF idle and 37.4 fF balanced, against 19.4 and 33.5 fF before. The pair
  is now 12 um (Resized driver), at a cost of about 6 ps on each port edge at tt.
- The first sizing runs used the driver bench, whose NAND ends the pulse on the trigger's falling
  edge and not on L. Its trailing edges were 60 to 70 ps faster than in the whole circuit, where L
  takes 382 ps. Later scratch runs kept the whole delay line.
- A parabola fitted to a flat pulse top overshoots it, and this added 0.8 ps to a single-pole
  rise of 110 ps in the tests. `pulse_edges` takes the largest sample as the peak.

## NAND output

With the driver resized, the port follows Y, and the trailing edge of Y follows L, the last delay
stage's output, which drives the NAND's upper pair. We sized the NAND slowest node first, as for the
driver. Each candidate was drawn and extracted as a whole core and run in a scratch copy of the
model bench's reference deck (four triggers at code 4, tt, with the s2d and driver of commit
25dfdb6), and checked with the headroom deck at ss_hot. Neither the scratch decks nor their cells
are kept.

### Where the stack sets the limit

With the trigger high, the tail current runs through the lower pair's D device and one side of the
upper pair. CU then sits one upper pair VGS below VDD and CS one lower pair VGS below D, which the
input gate shifts 0.24 V below VDD. What the upper pair takes in VGS is therefore lost from the VDS
of the lower pair and the tail together, and the shift only moves it from one to the other. The
upper pair's own VDS is its VGS less the Y swing. At ss_hot and code 7 the two lower devices had
66.7 mV over VDSAT between them before this change (37.4 mV for the lower pair, 29.3 mV for the
tail), and every step below was bought out of that.

### Candidates

Every row is a scratch run at tt and code 4, except the last two, which are the model bench's own
reference runs on the commits named (next section). The width is the port pulse's, and the margin is
the least VDS - VDSAT of the NAND at ss_hot and code 7.

| candidate | L (ps) | Y rise, fall (ps) | port rise, fall (ps) | width (ps) | NAND margin at ss_hot |
|---|---|---|---|---|---|
| before (48 um upper pair, 256 mV at Y) | 400 | 185, 222 | 130, 137 | 250.6 | 29.3 mV, tail |
| 24 um upper pair | 265 | 172, 192 | 123, 129 | 233.4 | -11.4 mV, lower pair |
| 32 um upper pair | 310 | 176, 200 | 125, 131 | 239.5 | 10.2 mV, lower pair |
| 32 um upper and lower pairs, D 19 mV higher | 308 | 167, 200 | 127, 132 | 261.4 | 8.8 mV, lower pair |
| 32 um upper pair, 425 uA with loads to match | 310 | 174, 201 | 125, 131 | 243.3 | 6.2 mV, lower pair |
| 32 um upper pair, 193 mV at Y | 290 | 174, 167 | 138, 139 | 247.6 | not run |
| 32 um upper pair, 304 mV at Y | 323 | 177, 230 | 119, 126 | 234.5 | 5.6 mV, lower pair |
| as above, D 12 mV lower | 323 | 177, 229 | 120, 127 | 234.5 | 15.8 mV, lower pair |
| 32 um upper pair, 334 mV at Y, D 12 mV lower | 331 | 177, 252 | 117, 124 | 231.4 | 12.4 mV, lower pair |
| commit 5308757 (D 13 mV lower) | 332 | 177, 253 | 116, 124 | 231.2 | 13.9 mV, lower pair |
| commit 544696a (slower E) | 334 | 184, 256 | 119, 125 | 245.8 | 13.9 mV, lower pair |

The upper pair is most of L's load, and at 24 um L's edge fell from 400 to 265 ps, but the lower
pair then sat in triode at ss_hot. At 32 um it keeps 10 mV, and a shift 13 mV deeper on D splits
what is left between the lower pair and the tail. The lower pair at 32 um made D faster (140 ps) but
switched on more of D's swing, so the port gained nothing and the stack lost 13 mV.

The swing at Y matters more than its edge time. At 193 mV the first pre-stage no longer switches
fully (B1's swing fell to 285 mV), so it passes the slow edge on instead of sharpening it, and the
port is slower although Y is faster. A larger swing works the other way, because the pre-stage then
switches on the steep start of the Y edge. We stopped at loads of 0.85 of the old width (335 mV idle
at tt), where the upper pair keeps 47 mV at ss_hot. Loads at 0.8 of the old width put it 2 mV into
triode.

More current did not help. At 425 uA (17 tail fingers) the loads had to be a seventh wider to hold
the swing, the PMOS loads added as much capacitance as the current gained, and the stack lost 13 mV
to the higher VGS of both pairs.

The lighter L and the larger swing shortened the pulse at code 4 by 19 ps, so the trim chose code 3
at tt, where every VN tail, the driver's pre-stages among them, runs 9% lower. On commit 5308757 the
port edges at the trimmed code were therefore only 122.7 and 129.2 ps at tt, against 116 and 124 ps
at code 4. The input gate's E pair, which starts the delay line, now runs at 120 uA instead of 160
uA into loads of 2.5 kohm, so E keeps its 0.3 V swing but takes 199 ps instead of 144 ps. That adds
15 ps to the pulse and brings the trim back to code 4.

### Sizes

| device | before | after | reason |
|---|---|---|---|
| NAND upper pair (xm1, xm2) | 48/0.13 um, ng=12 | 32/0.13 um, ng=8 | a third less gate on L, lower pair still 14 mV above VDSAT at ss_hot |
| NAND loads (xl1, xl2) | 12.4/0.26 um, ng=5 | 10.5/0.26 um, ng=5 | 0.35 V swing, so that the first pre-stage switches fully, 47 mV left to the upper pair at ss_hot |
| NAND load resistors (xr1, xr2) | rppd 2.5/17 um | rppd 2.12/17 um | the same share of the load as in a delay stage |
| input gate shift resistor (xrs) | rppd 2/5.6 um | rppd 2/5.95 um | D 13 mV lower, 14 mV for the lower pair and 15 mV for the tail at ss_hot |
| input gate E loads (xr3, xr4) | rppd 1/7.6 um | rppd 1/10 um | 0.3 V at 120 uA |
| input gate E tail (xt2) | 16/0.5 um, ng=8 | 12/0.5 um, ng=6 | 15 ps more delay, trim at code 4 at tt |

The NAND's lower pair, tail and CU bleed are unchanged. The E tail's two fewer fingers shorten the
core's tail row, and the core is now 155.5 x 180.4 um. `signoff run signoff/core.toml` on commit
544696a ends `SIGNOFF PASS` (28,064 um2).

### Node table before and after

Before is `signoff sim signoff/falspur.toml model --corner tt --out build/before_model` on commit
25dfdb6, and after is the same command with `--out build/e2_model_tt` on commit 544696a, both read
with `python3 -m falspur.edges RUN D=300 L=200 Y=375 B1=500 B2=1500`. Both run code 4.

| node | swing before (mV) | swing after (mV) | rise before (ps) | rise after (ps) | fall before (ps) | fall after (ps) | C before (fF) | C after (fF) |
|---|---|---|---|---|---|---|---|---|
| D | 314 | 314 | 210 | 223 | | | 91 | 97 |
| L | 293 | 293 | 400 | 334 | | | 124 | 104 |
| Y | 256 | 335 | 185 | 184 | 222 | 256 | 123 to 148 | 93 to 130 |
| B1 | 351 | 395 | 178 | 167 | 280 | 277 | 115 to 181 | 96 to 160 |
| B2 (output pair gate) | 438 | 449 | 176 | 165 | 264 | 238 | 274 to 410 | 250 to 362 |
| DP, DN | 276 (DC) | 277 (DC) | 139 | 129 | 368 | 310 | | |
| port | | | 130 | 119 | 137 | 125 | | |

The currents are those of the table above (D 300, L 200, Y 375, B1 500, B2 1500 uA). Y's edges
hardly changed in time, because its swing grew by a third, but the rise is a third steeper and the
fall a seventh, and Y carries up to 30 fF less. B1 and B2 are faster because the first pre-stage now
limits.

### Results

Every figure is from `signoff sim signoff/falspur.toml BENCH --corner X`. The trim bench gives the
code it selects and the port edges at that code, and the model bench's band is taken at the code
whose model width is nearest 250 ps. Commit 5308757 has the NAND and the shift of this section but
the old E pair.

| figure | corner | 25dfdb6 | 5308757 | 544696a | bench |
|---|---|---|---|---|---|
| port rise, fall at the trimmed code | tt | 129.9, 136.9 ps | 122.7, 129.2 ps | 119.1, 124.7 ps | trim |
| port rise, fall at the trimmed code | ss_hot | | | 122.3, 127.4 ps | trim |
| port rise, fall at the trimmed code | ff_cold | | 127.4, 130.4 ps | 121.7, 125.2 ps | trim |
| port rise, fall at the trimmed code | ss_cold | | 102.6, 105.7 ps | 99.1, 101.8 ps | trim |
| width after trim (code) | tt | 250.7 ps (4) | 247.4 ps (3) | 245.8 ps (4) | trim |
| width after trim (code) | ss_hot | | 256.9 ps (4) | 255.6 ps (5) | trim |
| width after trim (code) | ff_cold | | 256.1 ps (1) | 249.6 ps (2) | trim |
| width after trim (code) | ss_cold | | 254.7 ps (4) | 252.2 ps (5) | trim |
| width at the middle code | tt, ss_hot, ff_cold, ss_cold | 250.7 ps at tt | 231.2, 256.9, 207.3, 254.7 ps | 245.8, 272.6, 220.1, 270.9 ps | trim |
| peak after trim | tt | 237.6 mV | 243.2 mV | 246.6 mV | trim |
| peak after trim | ss_hot, ff_cold, ss_cold | | 258.8, 212.5, 212.4 mV | 261.6, 215.0, 213.2 mV | trim |
| -10 dB band of 64 model pulses (code) | tt | 2.40 GHz (4) | 2.43 GHz (3) | 2.47 GHz (4) | model |
| -10 dB band of 64 model pulses (code) | ss_hot | | 2.40 GHz (4) | 2.43 GHz (5) | model |
| -10 dB band of 64 model pulses (code) | ff_cold, ss_cold | | | 2.42 GHz (2), 2.60 GHz (5) | model |
| burst memory | tt | 0.28 ps | 0.55 ps | 0.51 ps | model |
| burst memory | ss_hot | | 0.88 ps | 0.84 ps | model |
| burst memory | ff_cold, ss_cold | | | 0.28, 0.54 ps | model |
| headroom row (least margin) | ss_hot | 29.3 mV | 13.9 mV | 13.9 mV | headroom |
| headroom row (least margin) | tt, ff_cold, ss_cold | 46.0, 56.9, 55.1 mV | 24.1, 36.8, 42.3 mV | 24.1, 36.8, 42.3 mV | headroom |
| power (code) | tt | 12.52 mW (4) | 12.11 mW (3) | 12.48 mW (4) | train |
| level offset | tt | | | 1.97 mV | levels |

The least margin is the NAND's at every corner, before and after. After the change it is the lower
pair's at every corner, and at ss_hot the tail follows at 15.4 mV and the upper pair keeps 46.6 mV.
The train bench at tt gives 16 pulses on every commit and 2.08 mV on the supply on 544696a.

### What is met and what is not

Met on 544696a: the port edge row of 135 ps at every corner, the headroom of at least 10 mV at every
locked corner, the peak above 170 mV at every corner (213.2 mV at ss_cold), trim codes 2 to 5, the
burst memory (0.51 ps at tt, at most 0.84 ps elsewhere), power (12.48 mW) and the core's sign-off.

Not met: the port fall at tt (124.7 ps against 120 ps, while the rise meets it at 119.1 ps), and the
band of 2.5 GHz at tt, ss_hot and ff_cold. The best band is 2.47 GHz at tt on 544696a, and ss_cold
alone reaches the row (2.60 GHz). The trailing edge is still L's, whose 334 ps is slow next to the
212 ps of N4, a delay stage node that carries a 16 um pair. A narrower upper pair would need stack
headroom that ss_hot does not have, so the next step is a stronger last delay stage or faster driver
pre-stages.

Not run on these cells: the mismatch, ripple, loop, startup and rate benches, the burst bench of the
memory notes, the band and model records, and the s2d and driver sign-offs (neither block changed).
The slower E edge may add jitter to the pulse width, and the jitter record was not run again
on 544696a. The whole sign-off of `signoff/falspur.toml` was not run on it.

### In the CI run

The CI run of commit d05d824 has these cells with the mirrored columns and the moved bias MIMs of
the layout notes. Its trim bench gives port edges of 119.2 and 124.3 ps at tt, 122.3 and 126.9 ps
at ss_hot, 121.7 and 124.8 ps at ff_cold and 99.0 and 101.5 ps at ss_cold (rise and fall), at the
codes of 544696a. The model bench gives a band of 2.47, 2.43, 2.41 and 2.59 GHz, the headroom
bench a least margin of 24.1, 13.9, 36.8 and 42.3 mV, and the train 12.48 mW at tt. The row
`port_edge` holds at every corner, and `port_edge_tt` and the stretch band stay on the pending
list.

### Failures met

- A 24 um upper pair put the lower pair 11.4 mV into triode at ss_hot and code 7, because the
  higher upper pair VGS pulls CU down. The pair is 32 um, and D sits 13 mV lower.
- A smaller Y swing (193 mV) made the port slower (138 and 139 ps), because the first pre-stage
  stopped limiting. The swing went up instead, to 0.35 V.
- NAND loads at 0.8 of the old width put the upper pair 2 mV into triode at ss_hot. They are
  0.85 of it.
- The faster L and the larger swing took 19 ps off the pulse at code 4, and the trim fell to
  code 3 at tt, where the driver runs slower and the port edges were 6 ps longer than at code 4.
  The E pair of the input gate now runs slower, which gives the width back.
