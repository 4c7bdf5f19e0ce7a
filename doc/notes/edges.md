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
