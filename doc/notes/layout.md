# Core layout

The core (input gate, five delay stages, two replicas, NAND and replica bias) is drawn by
`layout/core.py`, which places the kit's PCells one at a time and reads every device's w, l and ng
from the cells, so a size change in `cells/` needs no coordinate edit. `make layout` writes
`build/gds/core.gds`, and `signoff/core.toml` judges it (DRC, LVS, extraction, the `y_width` row of
the core alone and our own `layout_rules` row).

![Core layout](../figures/core_layout.png)

The picture comes from `make layout-figure` (the GDS of `make layout`, drawn by `layout/figure.py`
with the kit's layer colours). The core is 155.5 x 180.4 um (28,064 um2, `core.area_um2` of
`signoff run signoff/core.toml` on commit 544696a).

## Floorplan

The line runs in one row from left to right: the two replicas, the unshifted half of the input
gate, stages 1 to 5, the NAND's two pairs side by side, and the shifted half of the input gate, so
that D and DB are only a few um long. In each column the PMOS loads sit directly above the pair,
with the rppd beside them, and the two outputs take separate Metal3 risers. Every pair, pair of
loads and pair of rppd loads is an ABBA row, and its ends are poly stripes tied to the rail, not
dummy transistors, because Magic extracts every dummy finger as a device that the simulator must
evaluate. The tails of the stages, replicas and NAND form one mirror-symmetric row under the
line, with VN on Metal2 between VSS lines below it, and VP keeps its VSS shields. The replica bias
block is turned 180 degrees and placed under the tail row, with its ports facing a short channel
at the left end of the line. In it the IBIAS mirror units form one row of two-unit fingers, spread
so that every device's centroid falls at the row's centre, and the OTA input pair is a cross-quad.

The NAND's CU bleed (two 3 um fingers of 1 um length) stands between the NAND's two pairs, where
its drain reaches the CU track under the upper pair and its sources drop straight onto the VSS
rail. It is not in the tail row, because the row's mirror plan allows one odd finger count and
its fingers are all 7.5 um tall. VN comes up to its gate bar on a Metal3 line from the VN track
under the tail row.

Note that the CMOS inputs A and AB now run the length of the core under the tail row, which is
the price of short D and DB wires, and that the outer gate bar of each pair is contacted only at
the row ends (about 175 ohm end to end), which saves about 1 fF of poly on each output.

VNF runs on Metal2 between the VN line's lower VSS shield and a VSS line of its own, which keeps
AB away from it. Without that line AB coupled 9.9 fF onto VNF (0.16 fF with it), and VNF rose
3 mV over a burst (memory notes).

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

- Wider tail fingers (15 um in the VN diode and the stage tails) made `layout/replica_bias.py` stop
  with "row reaches 20.1 um from its ties": its rows have ties along one edge only, so a finger
  that tall leaves N+ beyond the 18 um the script allows under LU.b's 20 um. The tails went back to
  7.5 um fingers.
- The planted fault `ota_tail_short` rebuilds the layout, and under a rebuilt layout only nets
  labelled in the top cell can be probed. The start-up bench read the replica output inside the
  core (v(xdut.xcore.rep)), so the faulted run ended with "no such vector rep" and the fault was
  not caught. REP is now a port of the core, labelled on its Metal2 track, and the start-up and
  levels benches probe v(xdut.rep); the fault is caught on the startup row.
