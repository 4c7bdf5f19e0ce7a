# Trigger-history memory

A pulse should not depend on what the trigger did before its edge. On the extracted core at tt
it did: after a long idle gap the first pulse of a 499.2 MHz burst was 19 ps narrower than the
second, and most of that came from the NAND. The net between the NAND's two pairs (CU, the upper
pair's common source) carried no current while D was low, so it drifted up between triggers, and
at the next rising edge the lower pair had to pull it down before Y could fall. The NAND now has a
bleed (`xb` in `cells/scl_nand.sp`, 6/1 um in two fingers, about 20 uA from VN) that holds CU one
upper-pair VGS below L or LB whatever the trigger history. What is left of the burst's spread is
almost all the port's AC coupling, which the model shares.

Every run below is at tt (1.2 V, 27 C) and the middle code 4, on the extracted s2d, core and
driver, unless the text says otherwise.

## Burst bench

`benches/burst.sp` holds the trigger low for `idle` after the operating point, then gives `pulses`
rising edges at `period`, and ends one period after the last edge. It uses the fixture, trigger
source and 2 ps step limit of `benches/rate.sp`. `falspur.benches.burst_pulses` measures every
pulse in trigger order, each from a baseline taken 0.3 ns before its own edge and within 0.75 of a
period after it, as the model's rate record does.

| command | what it does |
|---|---|
| `python3 -m falspur.burst` | under signoff, as a command bench: 8 pulses at 499.2 MHz after 60 ns (`FALSPUR_BURST_PULSES` sets the count) |
| `python3 -m falspur.burst burst RUN [PULSES]` | the same on the header and netlist of a sign-off run folder, in `build/records` |
| `python3 -m falspur.burst rates RUN [MHZ ...]` | `benches/rate.sp` at 10, 50, 200 and 499.2 MHz, 40 ns of settling and three more periods, the last three pulses averaged (`FALSPUR_JOBS` runs rates side by side) |

| figure | meaning |
|---|---|
| `width_K_ps`, `peak_K_mv` | width and peak of pulse K, from 1 |
| `width_spread_ps` | largest less smallest width of the burst |
| `width_step_ps` | second width less the first |
| `peak_spread_mv` | largest less smallest peak |

The burst runs came from `signoff sim build/burst.toml burst --corner tt`, where `build/burst.toml`
is a configuration kept out of the repository that includes `signoff/falspur.toml` and adds the
command bench `python3 -m falspur.burst` on the three cells. An 8-pulse burst takes about 6 CPU
minutes, and the rate run at 10 MHz (405 ns at 2 ps steps) takes 31 CPU minutes.

## Burst before and after

| pulse | width, e5a7b5b (ps) | peak (mV) | width, b5a9783 with the bleed (ps) | peak (mV) | width, 9533353 with the VNF shield (ps) | peak (mV) |
|---|---|---|---|---|---|---|
| 1 | 243.05 | 209.06 | 264.89 | 234.27 | 265.02 | 234.15 |
| 2 | 261.96 | 231.17 | 269.48 | 240.57 | 269.56 | 240.37 |
| 3 | 263.81 | 233.70 | 271.06 | 242.83 | 271.08 | 242.57 |
| 4 | 264.39 | 234.68 | 271.56 | 243.71 | 271.52 | 243.43 |
| 8 | 264.72 | 235.56 | 271.87 | 244.52 | 271.73 | 244.19 |
| spread | 21.67 | 26.50 | 6.97 | 10.25 | 6.71 | 10.04 |
| second less first | 18.91 | | 4.59 | | 4.54 | |

The 32-pulse burst on 9533353 (`python3 -m falspur.burst burst RUN 32` on the netlist of the
8-pulse run, 11 CPU minutes) settles by the seventh pulse (271.73 ps) and ends at 271.69 ps, with
the same spread of 6.71 ps.

The bleed removes the slow first pulse rather than speeding up the later ones. Every pulse now
starts as the later pulses did, so the width at code 4 rose by 7 ps in a burst and by 22 ps after
a long idle. The trim takes that up, at the cost of its range (next section).

## Trim after the bleed

`signoff sim signoff/falspur.toml trim` at each corner on 9533353, against the codes of the CI run
of 1a1fa0a:

| corner | code, 1a1fa0a | code, 9533353 | width (ps) | peak (mV) | middle code width (ps) |
|---|---|---|---|---|---|
| tt | 4 | 5 | 250.70 | 233.5 | 264.96 |
| ss_hot | 5 | 7 | 248.03 | 257.6 | 292.05 |
| ff_cold | 2 | 3 | 251.47 | 197.3 | 237.34 |
| ss_cold | 4 | 5 | 257.37 | 229.3 | 274.42 |

The width row holds at every corner, but ss_hot now needs the last code, and its untrimmed width
is 8 ps inside the 300 ps limit of the stretch row. The cause is the NAND's faster start, which
the trim table was not centred for. The fix is to recentre the width at the middle code (a
shorter line, or a larger unit current) so that ss_hot returns to code 5 or 6. The train,
mismatch, ripple and model benches were not run on 9533353.

The resized NAND and the slower E pair that came later (Driver edge notes, NAND output) moved the
trim back. In the CI run of commit d05d824 the trim selects code 4 at tt, 5 at ss_hot, 2 at ff_cold
and 5 at ss_cold, with 245.1, 271.9, 219.4 and 270.4 ps at the middle code.

## Width against rate

`python3 -m falspur.burst rates RUN 10` and `rates RUN 50 200 499.2` on the extracted netlist of
the b5a9783 burst run, code 4:

| rate (MHz) | width (ps) | peak (mV) |
|---|---|---|
| 10 | 264.89 | 234.25 |
| 50 | 265.00 | 234.48 |
| 200 | 266.10 | 236.38 |
| 499.2 | 271.88 | 244.64 |

The width moves 7.0 ps from 10 to 499.2 MHz. The same measurement was not run on the tree
before the bleed.

## Where the rest comes from

A scratch copy of the burst deck saved the inner nodes of one run (its port widths equal the
bench's to 0.01 ps). Crossing times are taken from
the 50% point of the trigger edge, for the differential pairs at zero and for the port at half its
peak above the baseline. The table gives each one's largest less smallest value over the 8 pulses.

| node | e5a7b5b (ps) | b5a9783 (ps) |
|---|---|---|
| D - DB rise | 0.2 | 0.1 |
| L - LB fall | 0.4 | 0.3 |
| YB - Y rise | 23.9 | 0.9 |
| YB - Y fall | 2.5 | 0.1 |
| B1 pulse start, end | 22.6, 6.6 | 0.9, 0.1 |
| B2 pulse start, end | 23.3, 11.1 | 1.0, 0.4 |
| port half-peak rise, fall | 17.5, 4.2 | 2.5, 4.5 |
| port width | 21.7 | 7.0 |

Before the bleed, YB - Y rose 292.4 ps after the first edge and 268.6 ps after every later one,
with CU at 895.9 mV at the first edge and 786.1 to 786.4 mV at the others. With the bleed, CU sits
at 757.7 mV at the first edge and 752.5 to 752.8 mV at the others, and YB - Y rises between 258.7
and 259.6 ps. The driver's inner nodes then hold within 1 ps from pulse to pulse, so the driver
keeps no memory of its own. Before the bleed it had carried the NAND's step through and added part
of it to the trailing edge (B2's end moved 11.1 ps against 2.5 ps at Y).

Each remaining suspect was then removed alone in a scratch copy of the b5a9783 run:

| change | width spread (ps) | second less first (ps) | note |
|---|---|---|---|
| none | 6.97 | 4.59 | VNF rises 3.2 mV and VDD 1.0 mV over the burst |
| VNF held by an ideal 1 nF to VSS | 6.58 | 4.46 | |
| the 9.9 fF from AB to VNF left out | 6.55 | 4.42 | VNF then rises 0.4 mV |
| supply ideal (1 fH, 1 mohm package) | 6.47 | 4.16 | VDD at 1.200 V, so every pulse is 0.4 to 0.9 ps narrower |
| port coupling held by an ideal 20 nF beside each side's coupling | 0.98 | 0.77 | the drain baseline holds at -303.5 mV |

VNF is a term of about 0.4 ps, and all of it comes through AB, so the layout now keeps a VSS line
between the two (layout notes). The burst on 9533353 reads 6.71 ps. The supply is a term of
about 0.5 ps (VDD at the edges moves 1.0 mV over the burst). It was left as it is, because the
package is the bench's and the decap is schematic.

About 6 ps is the port. The coupling capacitors (three 66.6 um squares of MIM a side) with the
rsil pull-ups and 50 ohm loads around them recover over a time of the order of the period, so
each pulse leaves the drains' baseline higher for the next. The drain differential's baseline moves from -302.8 to
-274.5 mV over the burst, and the port pulse widens as it rides on the recovering pedestal. The
model's driver has the same coupling, so this part is not inside the circuit's memory. In these
runs the model was not run on a burst, so the internal part was estimated from the inner nodes at
about 1 ps.

The model bench now runs the same burst (eight pulses at 499.2 MHz after 60 ns idle) on the
transistors and on the model at the code whose model width is nearest 250 ps, and the rows
`burst_memory` and `burst_memory_tt` judge the spread of the transistors' width less the model's,
pulse by pulse. In the CI run of commit d05d824, with the resized NAND, that spread is 0.53 ps at
tt, 0.84 ps at ss_hot, 0.29 ps at ff_cold and 0.52 ps at ss_cold, while the transistors' own
spread is 2.97, 2.63, 3.70 and 2.46 ps and the model's 3.48 ps at tt.

## Cost of the bleed

| item | e5a7b5b | b5a9783 | run |
|---|---|---|---|
| headroom at tt (mV) | 50.4 | 46.0 | `signoff sim signoff/falspur.toml headroom --corner tt,ss_hot` |
| headroom at ss_hot (mV) | 29.7 | 29.2 | same |
| supply current at the operating point (mA) | 10.8627 | 10.8803 | the burst runs' logs at tt, 1.2 V |

The least margin is still the NAND's lower D device with the trigger high, which lost 4.4 mV at
tt because the upper pair now carries the bleed current as well. The bleed itself keeps 0.25 V
or more (ss_hot, trigger high). The 17.6 uA more at the operating point is 21 uW. The power row
(train bench) was not run again.

## Failures met

- The first headroom run after the change printed no margin for the bleed. The bench names every
  device it checks, and `xnand.xb` was not yet in the list. It is listed now.
- `python3 -m falspur.burst rates` on a copy of a run folder stopped with "no spice/.spiceinit
  above it", because the record setup takes the kit's `.spiceinit` from the sign-off output
  above the run. The copies now keep the output's `spice` folder beside them.
