# Core layout

The core (input gate, five delay stages, two replicas, NAND and replica bias) is drawn by
`layout/core.py`, which places the kit's PCells one at a time and reads every device's w, l and ng
from the cells, so a size change in `cells/` needs no coordinate edit. `make layout` writes
`build/gds/core.gds`, and `signoff/core.toml` judges it (DRC, LVS, extraction, the `y_width` row of
the core alone and our own `layout_rules` row).

![Core layout](../figures/core_layout.png)

The picture comes from `make layout-figure` (the GDS of `make layout`, drawn by `layout/figure.py`
with the kit's layer colours) on commit faebbbe. The core is 155.5 x 184.2 um (28,655 um2,
`core.area_um2` of `signoff run signoff/core.toml` on the same tree).

## Floorplan

The line runs in one row from left to right: the two replicas, the unshifted half of the input
gate, stages 1 to 5, the NAND's two pairs side by side, and the shifted half of the input gate, so
that D and DB are only a few um long. In each column the PMOS loads sit directly above the pair,
with the rppd beside them, and the two outputs take separate Metal3 risers. Every pair, pair of
loads and pair of rppd loads is an ABBA-type row, and its ends are poly stripes tied to the rail, not
dummy transistors, because Magic extracts every dummy finger as a device that the simulator must
evaluate. The tails of the stages, replicas and NAND form one mirror-symmetric row under the
line, with VN on Metal2 between VSS lines below it, and VP keeps its VSS shields. The replica bias
block is turned 180 degrees and placed under the tail row, with its ports facing a short channel
at the left end of the line. In it the IBIAS mirror units form one row of two-unit fingers, spread
so that every device's centroid falls at the row's centre, and the OTA input pair is a cross-quad.
The block's MIMs leave the unit row, the trim switches, the cross-quad and the VN diode clear and
cover the other matched rows whole (replica bias notes, Layout).

The NAND's CU bleed (two 3 um fingers of 1 um length) stands between the NAND's two pairs, where
its drain reaches the CU track under the upper pair and its sources drop straight onto the VSS
rail. It is not in the tail row, because the row's mirror plan allows one odd finger count and
its fingers are all 7.5 um tall. VN comes up to its gate bar on a Metal3 line from the VN track
under the tail row.

Note that the CMOS inputs A and AB now run the length of the core under the tail row, which is
the price of short D and DB wires, and that the outer gate bar of each pair is contacted only at
the row ends (about 175 ohm end to end), which saves about 1 fF of poly on each output.

VNF runs on Metal2 between the VN line's lower VSS shield and a VSS line of its own, which keeps
AB away from it. Without that line AB coupled 9.9 fF onto VNF (0.16 fF with it, extracted cores
of b5a9783 and 9533353), and VNF rose 3 mV over a burst (memory notes).

## Wiring capacitance

The first drawing made the line 55% slower than the schematic. Wiring capacitance per node, from
the extracted netlists of `signoff run signoff/core.toml`, for the first drawing and for the
second drawing on the cells of commit db571a1 (14 um stage pairs; the 16 um pairs of the cells as
committed widen the columns slightly and were not measured node by node):

| node | first drawing, total (fF) | coupling to its complement | as committed, total (fF) | coupling |
|---|---|---|---|---|
| E, EB | 9.3, 8.4 | 2.47 | 5.9, 4.9 | 0.67 |
| N1P to N4P | 13.1 | 3.98 | 9.1 | 1.06 |
| N1N to N4N | 12.2 | 3.98 | 8.5 | 1.06 |
| L, LB | 14.8, 12.5 | 4.15 | 12.2, 9.7 | 1.21 |
| D, DB | 19.4, 17.6 | 7.44 | 7.7, 6.4 | 0.67 |
| Y, YB | 14.3, 21.2 | 3.71 | 11.9, 17.9 | 0.68 |
| REP | 90.9 | | 84.2 | |

About 1.7 to 1.9 fF of each stage output couples to the stage's own tail node and 1 fF to VDD,
through the contact columns inside the pair and load fingers, which Magic counts as wiring. REP
runs about 100 um beside SREF in the OTA input rows. It is a DC node held by the loop, so it was
left as it is.

## Column orientation

A column's two outputs leave it unequally. The drain of the outer device spans the whole pair
row, the output that feeds the next pair's outer fingers must come down past that row to its lower
gate bar, and the outer device of a PMOS load row (two fingers each, one diffusion) owns both end
columns. When every column was drawn alike, with xm1 outermost and the output for the next outer
gate on the upper load track, these differences fell the same way in every stage. The P outputs of
stages 1 to 4 carried 0.7 fF more wire than the N outputs, L 2.6 fF more than LB, and every N
output had the extra PMOS drain area.

Stages 2 and 4 are now mirrored, with xm2 outermost, so that in stages 1 to 5 the output that
feeds the next pair's outer fingers is always an outer drain. That output takes the lower load
track (under the load actives) and the rppd end heads, and the other output takes the PMOS end
columns. Stage 5 gives LB its rppd end heads as well as its PMOS end columns, because the NAND's
upper pair is wide and its outer gate bar adds wire to L. The input gate's two halves keep their
orientation and only have their load tracks swapped, which balanced E, EB, D and DB best of the
arrangements tried.

| column | outermost pair device | PMOS end columns | rppd end heads | lower load track |
|---|---|---|---|---|
| input gate, plain half | xm3 (EB) | none | xr3 (EB) | E |
| stage 1 | xm1 (N1N) | xl2 (N1P) | xr1 (N1N) | N1N |
| stage 2, mirrored | xm2 (N2P) | xl1 (N2N) | xr2 (N2P) | N2P |
| stage 3 | xm1 (N3N) | xl2 (N3P) | xr1 (N3N) | N3N |
| stage 4, mirrored | xm2 (N4P) | xl1 (N4N) | xr2 (N4P) | N4P |
| stage 5 | xm1 (L) | xl2 (LB) | xr2 (LB) | L |
| NAND | xm1 (Y) and xm3 (CU) | xl1 and xl2, one end each | xr1 (Y) | YB |
| input gate, shifted half | xm1 (DB) | none | xr1 (DB) | D |

The extra PMOS drain area of an end column (about 1 um2, some 0.9 fF at zero bias) now moves from
P to N and back from stage to stage, instead of sitting on N in every stage.

The NAND's loads have five fingers each. They were drawn AAABBBBBAA, whose centroids are one finger
pitch (0.64 um) apart, and are now interleaved as ABBAABBAAB in the same single diffusion. Two odd
counts on one pitch can never have equal centroids, because twice the sum of A's positions would
have to be the odd total of all positions. This pattern leaves them 1/5 of a pitch (0.13 um) apart,
the least possible, and with an even count the same drawing gives equal centroids. The NAND's pairs
stay A6 B12 A6, whose centroids are equal.

Y now rises at the left end of the NAND's upper pair and YB at its right end, where YB's track
reaches the lower pair. YB used to rise at the lower pair, 18.3 um from Y, and its load track ran
on past the bleed to get there. Y takes the upper load track and its longer riser, because YB
already carries the lower pair. Y and YB now leave the core 12.0 um apart.

Wiring capacitance of each pair before and after, summed over every extracted capacitor on the
net, with the part to the supply and bias nets (VSS, VDD, VP, VN and VNF) beside it. Before is
`signoff run signoff/core.toml` on commit 25dfdb6, after is the same run on commit 30a2db4, and the
figures were read from the extracted netlist of each run. N3 and N4 repeat N1 and N2 within
0.02 fF.

| pair | before, P and N (fF) | to supply and bias | after, P and N (fF) | to supply and bias |
|---|---|---|---|---|
| E, EB | 6.02, 4.90 | 3.20, 2.80 | 5.47, 5.48 | 2.93, 3.01 |
| N1P, N1N | 9.47, 8.77 | 4.47, 4.40 | 9.28, 9.21 | 4.47, 4.37 |
| N2P, N2N | 9.47, 8.77 | 4.46, 4.40 | 9.21, 9.30 | 4.37, 4.51 |
| L, LB | 12.44, 9.85 | 6.28, 4.78 | 11.24, 11.00 | 5.50, 5.53 |
| D, DB | 7.73, 6.44 | 4.40, 3.59 | 7.21, 7.08 | 4.15, 3.83 |
| Y, YB | 11.97, 18.98 | 4.13, 5.59 | 12.92, 17.46 | 4.58, 4.65 |
| CU, CS of the NAND (no pair) | 23.13, 49.25 | 3.54, 18.23 | 23.13, 49.25 | 3.54, 18.23 |

YB still carries 4.5 fF more than Y. Its wire to the supply and bias nets now matches Y's, and
what remains is the lower pair's own drain columns beside its source columns (5.2 fF to CS), which
Magic counts as wire. Like YB's drain area (21.0 um2 against 11.9 um2 for Y), it belongs to the
NAND's topology, and balancing it would mean adding capacitance to Y. The core's area is unchanged.

The same commits at tt (`signoff sim signoff/falspur.toml trim --corner tt` and `signoff sim
signoff/falspur.toml model --corner tt`) give these figures. Other corners were not run.

| figure | before (25dfdb6) | after (30a2db4) |
|---|---|---|
| trim code | 4 | 4 |
| trimmed width | 250.66 ps | 249.91 ps |
| peak | 237.62 mV | 237.34 mV |
| port edge (slower of rise and fall) | 136.86 ps | 136.45 ps |
| model band (bw10) | 2.405 GHz | 2.405 GHz |
| burst memory | 0.28 ps | 0.27 ps |
| burst spread | 3.98 ps | 3.94 ps |
| `y_width` of the core alone | 228.0 ps | 227.4 ps |

## Device count and run time

| netlist | MOS | rppd | capacitors | `benches/core.sp` at tt, CPU |
|---|---|---|---|---|
| first drawing | 759 (62 dummies) | 62 | 684 | 17.7 s |
| second drawing, cells of db571a1 | 428 | 42 | 653 | 8.4 s |
| as committed (CI run of 578866c) | 415 | 42 | 656 | not timed alone |
| schematic | 75 | | | 1.4 s |

The CPU times are single ngspice runs of `benches/core.sp` through `signoff sim signoff/core.toml
core --corner tt`, with and without `--schematic`, on a shared machine (they varied by up to 40%
between repeats). The whole circuit's width run takes 60 to 70 s on the extracted core against
12 s on the schematic (bench notes).

## Planted fault

`tests/faults/core_missing_tie.patch` leaves out the substrate tie strip under the line's VSS rail
while keeping its Metal1 rail, a slip that DRC-clean metal can hide. Our own LU.b measurement
(`layout/rules.py`) then finds N+ areas beyond 20 um of a tie, and the fault check of
`signoff run signoff/core.toml` catches it on the `layout_rules` row.

## Failures met while drawing

- Mirroring stages 2 and 4 alone, with the load rows and load tracks drawn as before, put the outer
  drain, the PMOS end columns and the long riser on the same output of every pair, and the
  imbalance in stages 1 to 4 grew from 0.7 to 2.0 fF. The load rows and tracks are now set per
  column against the pair's orientation (Column orientation).

- Wider tail fingers (15 um in the VN diode and the stage tails) made `layout/replica_bias.py` stop
  with "row reaches 20.1 um from its ties": its rows have ties along one edge only, so a finger
  that tall leaves N+ beyond the 18 um the script allows under LU.b's 20 um. The tails went back to
  7.5 um fingers.
- The planted fault `ota_tail_short` rebuilds the layout, and under a rebuilt layout only nets
  labelled in the top cell can be probed. The start-up bench read the replica output inside the
  core (v(xdut.xcore.rep)), so the faulted run ended with "no such vector rep" and the fault was
  not caught. REP is now a port of the core, labelled on its Metal2 track, and the start-up and
  levels benches probe v(xdut.rep); the fault is caught on the startup row.
