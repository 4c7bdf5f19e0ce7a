# Driver and s2d layout

The driver and the s2d are drawn like the core, each by one short script that places the kit's
PCells one at a time and reads every size from its cells: `layout/driver.py` from
`cells/driver.sp` and its leaves `driver_pre1`, `driver_pre2` and `driver_out`, and
`layout/s2d.py` from `cells/s2d.sp`. `make layout` writes `build/gds/driver.gds` and
`build/gds/s2d.gds` beside the core. `signoff/driver.toml` and `signoff/s2d.toml` judge each one
(DRC, LVS, extraction, our own `layout_rules` row and a row on the block alone), and
`signoff/falspur.toml` simulates all three blocks extracted, so its rows read "met" and no longer
"met on the schematic".

![Driver layout](../figures/driver_layout.png)

The picture comes from `make layout-figure`. The driver is 149.2 x 283.8 um (42,349 um2, of which
the six MIMs take about 27,600 um2), the s2d 8.1 x 9.6 um (78 um2).

## Driver floorplan

The two pre-stages sit in a bottom band and reuse the core's column code, so each pair, each pair
of PMOS loads and each pair of rppd loads is an ABBA row with tied poly stripes at its ends, and
each tail is one row under a VSS rail with its ptap. The first pre-stage loads have four fingers a
side instead of five, so that they interleave as A B B A.

The output stage is centred on the driver's middle line. Its tail is one row of 111 fingers of
5 um with the IDRV diode as the 56th finger, because the diode and the tail must share one
finger width: 24 fingers of 25 um would carry 8.8 mA from the same diode instead of 5.9 mA
(operating point at tt, 50 uA into the diode). The output pair is one ABBA row of 64 fingers of
2.5 um. The middle of that row must hold DN drains only across the DN pull-up's via field (0.2 to
5.8 um right of the middle line), which 32 fingers a side give and 16 or 20 do not (driver edge
notes, Failures met).
Above it the DN and DP buses (Metal3 with Metal4 along their length, 3.5 um) rise through via
fields into the Metal5 bottom plates of two columns of three MIMs, mirrored about the middle line.
The top plates sit on the pads, as the schematic's first terminal, and are joined on TopMetal1.
The two rsil pull-ups stand side by side on the middle line under a stacked VDD bar. Nothing is
wired under the MIMs.

B1, B1B, B2, B2B, DP and DN are labelled in the top cell beside the ports, because the model bench
reads them and a rebuilt layout keeps only top-cell labels.

## Resistance and current density

The path resistances, read from the wire-resistance extraction of `signoff/driver.toml` with all
drain terminals joined into one node and all bottom plate terminals into another. This and the
current-density table below were taken on the layout as drawn before the tail change (120 tail
fingers, not committed), whose pair, buses and MIMs are those of the committed layout:

| path | DP side (ohm) | DN side (ohm) |
|---|---|---|
| pair drains to MIM bottom plates | 0.650 | 0.645 |
| pair drains to pull-up | 1.890 | 1.767 |

The aim was 0.5 ohm to the MIMs, and 0.65 ohm in series with a 50 ohm pad costs about 1% of the
peak. Wire widths follow the kit's current limits, which are given at 105 C (Metal1 1 mA/um,
Metal2 to Metal5 2 mA/um, 0.6 mA for lines of 0.3 um or less, 0.4 mA a via). The worst currents
are those of ff_cold (6.9 mA in the output stage at the 6 mA tail of the drawing's check).

| wire | drawn | holds | worst current |
|---|---|---|---|
| VDD bar over the pull-ups | Metal2, 3 and 4, 2 um each | 12 mA | 6.9 mA |
| DP and DN buses | Metal3 and Metal4, 3.5 um | 14 mA | 6.9 mA |
| pair drain straps in the row | Metal2, 0.29 um | 0.6 mA | 0.40 mA (5.5 mA tail, 16 straps a side) |
| tail drain bus (CS) | Metal3, 4 um | 8 mA | 6.9 mA |
| output VSS rail | Metal1, 2 and 3, 2.4 um | 12 mA | 8.4 mA |
| pre-stage tracks | Metal2, 0.62 um | 1.24 mA | 1.5 mA (second pre-stage, middle code) |
| pre-stage VDD and VSS rails | Metal1 and Metal2 | 2.3 mA | 2.0 mA (middle code) |

The core's column helpers take a track width for this, whose default keeps the core's own
drawing unchanged (an XOR of every layer of the core before and after is empty).

The resized driver (driver edge notes) puts 1.5 mA into the second pre-stage. Its tracks are
0.62 um, the widest that keeps the wide-metal spacing (M2.e, 0.24 um) to the load VDD rail, so
they hold 1.24 mA and not the 1.5 mA of the middle code (1.9 mA at code 7). Each pre-stage has one
riser and one source jog per 0.4 mA of its tail at code 7 (25 uA a VN unit times 14/11, rounded
up to 32 uA), with at least two: two for the first pre-stage and five for the second. The
current-density rows above the pair straps were taken at 6 mA, and those of the pre-stages are
the cells' currents at the middle code.

## Extracted driver

Wiring capacitance from the same extraction (120 tail fingers):

| net | wiring capacitance (fF) | schematic estimate (fF) |
|---|---|---|
| DP, DN | 208.0, 207.1 | 20 |
| B2, B2B | 38.9, 36.5 | 20 |
| B1, B1B | 16.4, 14.6 | 5 |

The drains carry ten times the old estimate, nearly all of it the bottom plates of the MIMs to
the substrate, and this is what lowers the peak against the schematic driver.

Magic extracts every finger as a device, 320 of them, where the schematic has 14 MOS instances.
`layout/merge.py` joins the wire pieces of each net (a wire-resistance extraction names them
NET__*) and writes the parallel fingers of each device as m copies of one finger. A copy keeps
its finger's w and ng, because the kit divides the outer gate fringe (cfrw) by ng, so one
instance with w and ng summed has 1/ng of the fringe of its fingers apart (two 1.75 um fingers
gave 4.39 fF of gate capacitance, one ng=2 instance 3.69 fF). It also drops postsim=1 from the
resistors, which subtracts head resistance that only a wire extraction draws. On an older
extraction of the core (428 fingers, made before the core had its REP port) the merged netlist gave the same operating point (53 currents identical), a Y width of
194.316 ps against 194.315 ps, and 0.46 s and 2.5 s against 1.6 s and 9.1 s for the operating
point and the transient. The m copies of a device share one mismatch draw, as the schematic's
multi-finger device does, so the mismatch row sees the driver as before.

`signoff/falspur.toml` simulates this merged netlist (`extracted = "build/merged/driver.spice"`).
`signoff sim signoff/falspur.toml trim --corner tt` took 154 CPU s with all three blocks
extracted (working tree before commit 1a1fa0a, 6 mA tail), against 163 CPU s with the s2d and
the driver on the schematic (commit 7228d8f with the driver split into leaves). The CI run of
1a1fa0a took 188 CPU minutes in all, against 168 for 7228d8f, most of the difference in the two
new configurations and the layout builds of the faults.

## Floorplan of the blocks

There is no top-level layout. With the driver to the right of the core, its bottom level with the
core's NAND, and the s2d beside the core's A/AB inputs, the wires between the blocks run about
20 um (A, AB), 70 um (Y, YB), 50 and 60 um (VP, VN) and 230 um (IDRV, which leaves the core at its
left end). `cells/falspur.sp` carries them as 5 fF on A and AB, 10 fF on Y and YB, 5 and 6 fF on
VP and VN, and 20 fF on IDRV. The supply grid between the blocks is not estimated.

## Peak with the drawn driver

With the driver drawn, the peak fell by about 20 mV at tt (223.9 mV at code 3 with the driver on
the schematic, 203.9 mV at code 4 with the merged extracted driver, trim bench at tt on the
working tree before commit 1a1fa0a, 6 mA tail). The crossing of the specification's ranges that
gives the lowest peak (ss, 1.08 V, -40 C with the passives at bcs) then read 148.93 mV, under the
150 mV limit (trim bench at that corner, same tree). We measured which term carries it with
scratch copies of that tree, each drawn and extracted again (the ff_cold peak of the first line
comes from a whole `signoff run` of the same tree):

| change | peak at ss, 1.08 V, -40 C, bcs | peak at ff_cold | least headroom at ff, 1.08 V, 85 C, wcs |
|---|---|---|---|
| none (6 mA tail) | 148.9 mV | 172.7 mV | 7.8 mV |
| second pre-stage at 1.2 mA, loads scaled | 151.3 mV | 174.3 mV | |
| output tail 6.5 mA | 157.9 mV | 182.8 mV | -14.9 mV |
| output tail 6.5 mA, pair 150 um | 158.9 mV | 185.1 mV | -32.4 mV |

The peak follows the tail current, and faster pre-stage edges add little. The output tail is now
6.5 mA (130 fingers of the IDRV diode). The cost is the output pair's headroom at the fast, hot,
low-supply crossing, where its conducting device sits 14.9 mV into triode at code 7 and 20 mV
below the supply. The tail stays 81 mV above saturation there, so the current and the peak hold
(248.5 mV). A wider pair lowers its gate-source voltage more than its saturation voltage, so it
makes the headroom worse. At the locked corners the headroom row is unchanged (29.7 mV at
ss_hot, set by the NAND tail).

Crossings on the cells of commit 1a1fa0a (trim and headroom benches, a scratch configuration that
adds the six corners to `signoff/falspur.toml`):

| corner | width after trim (code) | peak | headroom |
|---|---|---|---|
| ff, 1.08 V, 85 C, wcs | 255.2 ps (5) | 248.5 mV | -14.9 mV (output pair) |
| ss, 1.08 V, -40 C, bcs | 247.6 ps (3) | 157.9 mV | 34.1 mV |
| ss, 1.32 V, -40 C, bcs | 250.5 ps (2) | 178.2 mV | 56.9 mV |
| ff, 1.08 V, -40 C, wcs | 245.5 ps (4) | 232.8 mV | 71.6 mV |
| ff, 1.32 V, -40 C, wcs | 246.1 ps (3) | 258.8 mV | 99.1 mV |
| ss, 1.32 V, 85 C, bcs | 250.6 ps (4) | 176.2 mV | 26.9 mV |

The current-density table above was taken at 6 mA. At 6.5 mA the in-row drain straps carry
0.63 mA at ff_cold, over the 0.6 mA that the kit gives for narrow lines at 105 C, and 0.51 mA at
ss_hot. The limit is an electromigration limit, which the hot corners set. The resized driver's
5.5 mA pair spreads its drains over 16 straps a side, 0.40 mA each at ff_cold (6.36 mA, driver
bench of `signoff run signoff/driver.toml` on commit e85ee19).

## s2d

The s2d is four columns, each an NMOS under its PMOS: the inverter, the weak device driving AB,
the weak device driving A, and the transmission gate. AB, TRIG and A run on three Metal2 tracks,
mirrored about the middle so that A and AB see the same wire (2.85 fF and 2.63 fF, from
`signoff extract signoff/s2d.toml` of the committed layout).

## Failures met while drawing

- A first finger plan for the output tail used 24 fingers of 25 um. An operating point at tt
  with 50 uA into the 5 um diode gave 8.8 mA instead of 5.9 mA, because the kit's narrow-width
  effect differs between the two finger widths. The tail keeps the diode's 5 um fingers, and
  `layout/merge.py` removes their run-time cost.
- One instance with w and ng summed did not simulate like its fingers: the Y width of the core
  read 154.1 ps against 194.3 ps, because the kit divides the gate fringe by ng. The merge
  writes m copies of one finger instead.
- The model bench's coupling reader sorted the plate names before upper-casing them, so an
  extracted `dp` read as a missing drain. It now upper-cases first, with a test of the extracted
  form.
- With two faults rebuilding the layout, the first whole run ended in a build error for the OTA
  tail fault. The kit's PCell library writes a preprocessed copy of each module into the
  temporary folder under a fixed name and deletes it after loading, so two builds at once
  removed each other's copy. `make layout` gives the library a temporary folder inside the
  project's build folder, and both faults are caught in CI.
- The first drawn driver cut the peak at the slow, cold, low-supply crossing below 150 mV (Peak
  with the drawn driver).

## Open items

- At the fast, hot, low-supply crossing the output pair's conducting device is 14.9 mV into
  triode (Peak with the drawn driver).
- The drain to MIM path is 0.65 ohm a side against the 0.5 ohm aim.
- DP and DN are mirror images from the buses up, but not inside the pair row, where the ABBA
  order puts DP drains at both ends. Their resistance agrees within 5 mohm and their
  capacitance within 1 fF.
- The pre-stage ptap frame has no top side yet (it fits between the resistor tops and the output
  ring), and the PMOS loads have their ntap strip along the VDD rail only. LU.b holds everywhere.
- The core's own columns keep single-cut risers and resistor ties, whose currents (200 uA a
  stage) are within the limits.
- The second pre-stage's output and source tracks hold 1.24 mA against its 1.5 mA at the middle
  code, and the pre-stage VDD and VSS rails hold 2.3 mA against 2.0 mA (2.6 mA at code 7). A
  wider track needs the load VDD rail moved, which the core's column helpers place.
