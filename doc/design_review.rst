Design review
=============

The architecture was reviewed before the first circuit by reading and hand calculation, and a second
reading of the architecture added two cases. The first circuit was then read with scratch runs
(R3), the plan for the drawn core was read against the sign-off tool (N), the changes that
re-centred the schematic were reviewed with schematic runs before they were kept (A), the
model bench was read with runs of its own at six corners and with mutants of its code (M), and
the plan to draw the s2d and the driver was read against the architecture, the kit's extraction
tables and the sign-off tool before either was drawn (D). The as-built circuit with its CI run was
read by hand calculation for the edges, the memory and CI's time (R4), and the plan for the
sharper pulse and the polarity mode against the power and CI budgets (P). Each row
below gives the failing case, its severity, the fix in the circuit or the bench, and the test or
run that covers it. Figures quoted here come
from the runs named in the last column, whose records are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - PMOS loads on VP in the input gate lose VS of gate drive, so the gate runs far below
       its tail current, VS collapses and D swings about 1 V with a slow edge.
     - high
     - rppd loads and an rppd shift resistor with a fixed tail. In simulation the first cut
       (150 uA, 2 kohm) still gave D a 10-90% rise near 260 ps, so the gate now runs at
       300 uA with 1 kohm loads (VS 0.23 V, swing 0.3 V).
     - Input gate run at tt and ss_cold, codes 0 and 7 (core notes, Design review runs),
       headroom bench at every corner.
   * - DR2
     - The NAND cannot drive the driver's first stage fast enough, so the pulse shrinks and
       no code reaches the width.
     - high
     - Two buffers of 2.5x and 6x before the output pair. The first train still read 174 ps
       and 129 mV at tt, so the NAND now runs at 2.5x a stage (fan-out of one into the first
       buffer) and the delay stages use 16 um pairs.
     - Pulse-shape runs (core notes, Pulse width and amplitude), trim bench at every corner.
       The NAND output edge into the first buffer is still about 200 ps, not 100 ps (core
       notes, Design review runs), and stays open on the pending list.
   * - DR3
     - At ss_cold with rppd at wcs, code 7 and the ripple trough, the NAND and stage 1 tails
       and the OTA tail run out of VDS.
     - medium
     - VS of 0.23 V, wide NAND lower pair and stage pairs, OTA pair in weak inversion.
     - Project row ``headroom`` (least VDS - VDSAT of every conducting tail and pair, at
       code 7 and 20 mV below each corner supply).
   * - DR4
     - With the loads at the triode edge, a load threshold moves its stage's low level many
       times over, so the replica no longer holds the other stages.
     - high
     - OTA output reaching 0.1 V, loads sized so that the gain from VP to the low level is
       near 3 at tt.
     - ``levels`` bench, run for 20 seeds at tt (``make levels``): the sigma of the worst
       stage offset fell from 9.4 mV to 4.6 mV with longer loads (mismatch notes).
   * - DR5
     - A width sigma of 5 ps makes 20 fixed seeds fail the mismatch row about one time in 19.
     - medium
     - Sigma budget of 4 ps, pairs and loads treated as the matching-critical devices.
     - Row ``width_mismatch`` (20 seeds), ``make mismatch100`` for the sigma. The row reads
       17.4 ps after five attempts, and 100 seeds give a width sigma of 7.5 ps against the
       4 ps budget (mismatch notes). The row stays open.
   * - DR6
     - The flat pulse top lets an argmax move 10 to 17 ps with no ripple at all.
     - high
     - Peak time from a parabola over the points within 5% of the peak, reltol 1e-4.
     - Project row ``delay_floor`` (train.delay_pp_ps below 1 ps), measurement tests.
   * - DR7
     - As first wired the pulse was negative and the script would have measured the coupling
       rebound.
     - medium
     - The driver takes Y and YB crossed. The script takes the signed extremum and fails
       unless it is positive and at least 75 mV.
     - Measurement tests for inverted, flat, small, merged and missing pulses.
   * - DR8
     - 100 ohm across AC-coupled pads leaves both pads without a DC path.
     - low
     - Each pad is loaded with 50 ohm and 200 fF to VSS in every bench.
     - Operating point of every bench, trim.peak_mv.
   * - DR9
     - VP starts at VDD and a weak OTA slews it too slowly for the start-up row.
     - medium
     - OTA tail over the VP decap of 3.4 V/us.
     - Row ``startup`` at every corner, planted fault ``ota_tail_short``.
   * - DR10
     - A start-up run with the trigger running would be the longest bench of all.
     - medium
     - The start-up bench holds the trigger low and runs 3 us.
     - CPU time of each bench at ss_cold (bench notes, CPU time).
   * - R2.1
     - The ripple and supply rows were judged at the middle code, while the trimmed part may
       use code 0 (wider pulse, larger ripple shift) or code 7 (least headroom).
     - medium
     - The train and ripple benches run the trim search first and are judged at the code
       it selects.
     - Rows ``ripple_delay``, ``supply_disturbance``, ``function`` (each bench prints its
       code). With the trimmed codes the ripple row reads 11.3 ps at ss_cold (code 4), above
       the 10 ps, and stays open on the pending list.
   * - R2.2
     - The headroom operating point with the trigger low leaves the stacked NAND path without
       current, so its margin says nothing about the lower pair or the upper pair.
     - medium
     - The headroom bench takes one operating point with the trigger low and one with it
       high, and the row is the lesser.
     - Row ``headroom``. In the first cut at ss_cold the trigger-high point was the lower
       (11 mV against 44 mV), and at ss_hot and tt it put the NAND lower pair in triode, which
       led to equal NAND pairs (core notes, Headroom).
   * - R3.1
     - Width mismatch spread over the line and the driver. With one block's mismatch on at a
       time (20 seeds): delay stages 3.8 ps, driver 3.7 ps, NAND 2.2 ps, replica bias 1.4 ps,
       replicas 0.8 ps, input gate 0.2 ps. Full run 6.8 ps, worst of 20 17.4 ps.
     - high
     - rppd beside the PMOS loads (the stage levels no longer hang on a saturated load),
       16 um stage pairs, faster pre-stages.
     - ``make mismatch-blocks`` (per-block table) and ``make mismatch100``, recorded in the
       mismatch notes. Row ``width_mismatch`` on the extracted core.
   * - R3.2
     - At ss_cold the loads sit at the edge of saturation, so the swing follows the tail
       current under 47 MHz ripple and the line delay moves 13 ps.
     - high
     - rppd beside each PMOS load (a fixed share of the current), 5.4 pF on VN.
     - Row ``ripple_delay`` at every corner. Swing and delay before and after in the
       re-centring notes.
   * - R3.3
     - Stage 1 and the NAND sit on the shifted levels of D, so stage 1's tail carries 8% less
       and its low level is 42.7 mV (tt) to 79 mV (ss_cold) off the replica's.
     - medium
     - A second, unshifted pair in the input gate drives stage 1 (E, EB).
     - Project row ``level_offset`` at every corner.
   * - R3.4
     - Slow edges after the line turn offsets into time.
     - medium
     - Rppd loads in the NAND and pre-stages, 6 mA output pair.
     - Pending row ``nand_edge`` with its figure, per-block table.
   * - R3.5
     - The peak margin at ff_cold was 9%.
     - medium
     - Output tail 6 mA.
     - Row ``peak_amplitude``, crossing runs (corners notes).
   * - R3.6
     - The schematic corners already used codes 1 to 6, and extraction adds width.
     - high
     - Trim law I = Iu (7 + code) with 2, 4 and 8 switched units; stage tails a third above
       the VN diode to re-centre the extracted line.
     - Row ``pulse_width`` on the extracted core, which prints the code of each corner.
   * - R3.7
     - The OTA output mirror devices run at different VDS, so the swing sits a few mV above its
       reference at ss_cold.
     - low
     - Kept. The offset is systematic and the trim takes it out with the rest of the corner
       spread.
     - Loop bench prints swing and reference at codes 0, 4 and 7.
   * - R3.8
     - The kit draws each MOS instance's w and l once, and resistors with mm_ok=0 sit at
       +1 sigma.
     - low
     - Mismatch rows are measured on the extracted core (one device a finger). The per-block
       table patches only a copy of the netlist.
     - Kit notes, ``make mismatch-blocks``.
   * - N1
     - The extracted core cannot be read as planned: core.sp used its leaves without
       including them, and the headroom and loop benches probe devices by name.
     - medium
     - core.sp includes its leaves. Headroom and loop run on the schematic leaves, with the
       wire loads kept in the loop bench.
     - LVS of ``signoff/core.toml``, rows ``headroom`` and ``phase_margin``.
   * - N2
     - A planted fault in a core cell never reaches the extracted netlist, and a slip that
       moves the model moves the transistors with it, so model_agreement cannot catch it.
     - high
     - The OTA tail fault is rebuilt with ``build = "make layout"``, since the layout reads
       its sizes from the cells. The model fault (driver pull-ups a tenth as long) is aimed
       at the project row ``model_peak``, an absolute limit on the model's peak.
     - Faults check in CI (both circuit faults caught in the CI run of dbb6be9). In a scratch
       copy with the patch the bench read model_peak 50.6 mV at tt while model_agreement stayed
       at 0.55% (model notes, Failures on the way).
   * - N3
     - A stripped schematic leaf lacks the wire capacitance, so a model fitted on it runs the
       line 11 to 24% fast.
     - high
     - The drawn blocks are fitted on the core's own nets in a whole-circuit run of the
       extracted core at the middle code, each at its real load. Only the s2d and the driver
       get benches of their own, for their static transfers.
     - Row ``model_agreement`` at every corner: 0.14 to 1.74% in the CI run of dbb6be9, and
       within 2.2% at every code in ``make model-records``.
   * - N4
     - After extraction the CI run would take more than 30 minutes, and the model bench and
       its fault add runs at every corner.
     - high
     - Fewer fingers, tied poly instead of dummy devices, width runs of two triggers, a
       10 ps breakpoint grid over the first nanosecond after each edge with 50 ps steps
       between pulses, and a trim search that starts from the code that the width law
       predicts. The model bench runs the middle code only, with no trim search (about 2.6
       CPU minutes a corner), and its fault reruns only that bench.
     - CI time in the README (27 min 17 s, 196 CPU minutes, with the model bench and its
       fault, before the grid and search changes), CPU times and the estimate after those
       changes in the bench notes, CPU of the model bench in the model notes.
   * - N5
     - The trim range cannot hold the extracted corners.
     - medium
     - As R3.6.
     - Row ``pulse_width`` on the extracted core.
   * - A1
     - With rppd loads the PMOS must cover 5.4 times as much current between code 0 at ss_cold
       and code 7 at ss_hot, and at ss_hot, code 7 VP fell to 30 mV, the OTA output device
       left saturation and the loop lost its gain (swing 17% above its reference).
     - high
     - PMOS loads of 6.6 um beside the rppd (a stage at 200 uA).
     - Loop bench at codes 0, 4 and 7, headroom bench probes the OTA output device.
   * - A2
     - Wider pairs that bring the schematic to 250 ps would leave the extracted ss_hot corner
       at code 7.
     - medium
     - The extracted widths set the centre, not the schematic's.
     - Row ``pulse_width`` on the extracted core.
   * - A3
     - The rppd does not take the PMOS out of saturation. At low codes the PMOS carries little
       current and sits further into saturation.
     - low
     - Described as it is in the notes. Ripple at code 0 is in the crossing runs.
     - Ripple run at ss_cold, code 0 (re-centring notes).
   * - A4
     - With 1:5.5 the turn-round diode carries up to 35 uA and the trim units leave saturation
       at ss_hot, code 7.
     - low
     - Turn-round diode 24 um, mirror 132 um.
     - Headroom bench probes the trim units.
   * - A5
     - The headroom bench did not probe the new input gate tail, the OTA output device or the
       trim units, and the loop bench ran at code 4 only.
     - low
     - Both benches extended.
     - Rows ``headroom`` and ``phase_margin``.
   * - A6
     - The rppd loads add 11 to 14% of CPU time a run.
     - low
     - Accepted, with the savings of N4.
     - CPU times in the bench notes.
   * - A7
     - Stale comments and figures after the change.
     - low
     - Comments and notes updated.
     - Cells and notes as committed.
   * - M1
     - The spectrum was resampled at the trace's smallest step (10 fs), a 1.28e8-point FFT
       that took 6 GB a run, 24 GB with four corners at once.
     - medium
     - A fixed grid of 20,000 points a period (1 ps at 50 MHz).
     - Test with a 10 fs step in the trace; row ``bandwidth``.
   * - M2
     - The width against trim code scaled the middle code's poles by 11 / (7 + code) and its
       gains by the root. Fits at codes 0 and 7 moved the stage pole as about I^-0.75 with the
       gain nearly fixed, and the scaled model read 6.6% wide at tt, code 0.
     - medium
     - The record fits the model at every code and corner from its own transistor run, which
       also gives the transistor width at every code.
     - ``make model-records`` (model notes, Width against trim code).
   * - M3
     - Nothing compared the model's amplitude with the transistors: with the tail current
       doubled the model peak read 442 mV against 220 mV and every row held.
     - medium
     - Project row ``model_peak_agreement`` (model against transistor peak, at most 10%).
     - Row ``model_peak_agreement`` at every corner.
   * - M4
     - Mutants that halve the width error, double the tail or the stage swing, or keep the
       first trigger edge passed the tests, and the block fits had none.
     - medium
     - Tests that fit the line, the NAND and the driver on traces written from known cards, and
       test the figures with unequal values in both orders.
     - ``tests/test_model.py``.
   * - M5
     - Width figures were judged on pulses down to 20 mV, so the fault run read a width
       agreement of 0.55% on a 51 mV pulse.
     - low
     - Peaks are measured down to 20 mV, widths only on pulses of 75 mV and more; a smaller
       pulse leaves the width rows unmeasured.
     - Test of the small-pulse case; faults check.
   * - M6
     - The s2d fit had an offset that the module lacked, and its linear range ran to the
       fit's bound at ss_cold because the latch steps within one sweep point.
     - low
     - ``offset_v`` in the s2d module; the linear range stops at half the sweep step, which
       the notes state.
     - s2d fit error in each run's ``model_blocks.spice``.
   * - M7
     - The input gate's gain is not identified, since its rail-to-rail input saturates the
       tanh for any gain, and the fit stopped at a worse point than another start.
     - low
     - Three starting gains, the best fit kept. The gain of these pairs is stated as
       unidentified in the notes.
     - Model notes.
   * - M8
     - ``bw10_low_ghz`` reads the first line of the 50 MHz train, not a -10 dB point.
     - low
     - The convention is stated beside the figure in the notes and the datasheet.
     - Row ``bandwidth``.
   * - M9
     - The fault's text said the pull-ups come from the driver's own bench; the pull-up comes
       from the drains of the whole-circuit run.
     - low
     - Patch header and configuration comment reworded.
     - ``tests/faults/driver_pullup_short.patch``.
   * - D1
     - Drawn one device a finger, the driver adds 320 MOS fingers to the 26 instances of its
       schematic, about 1.6 times the devices of the whole circuit. On the core, run time grew
       with the device count, so CI would pass 30 minutes.
     - high
     - The driver's extraction is simulated with its wire pieces joined and its parallel
       fingers written as m copies of one finger (``layout/merge.py``), 14 instances. On the
       extracted core the merged netlist gave the same operating point and a Y width within
       0.001 ps in under a third of the run time. The output tail keeps its 5 um fingers: 24 fingers
       of 25 um would carry 8.8 mA instead of 5.9 mA from the same diode.
     - ``tests/test_merge.py``; CPU of the trim bench at tt before and after (driver notes).
   * - D2
     - A capacitance-only extraction hides the series resistance of the 6 mA path, where a
       single via in the drain to MIM path would cost 8 to 17% of the peak.
     - high
     - Via fields at every layer change, Metal3 and Metal4 drain buses, a stacked VDD bar.
       The drain to MIM path reads 0.65 ohm a side in the wire-resistance extraction. The
       driver's own configuration extracts with wire resistance and holds its peak.
     - Row ``driver_peak`` in ``signoff/driver.toml`` (extracted with wire resistance) at every
       corner; path resistances in the driver notes.
   * - D3
     - A driver row fed from fixed bias sources has the wrong pre-stage swing at most corners,
       and an s2d row on the A/AB skew measures what the width cancels.
     - medium
     - The driver bench takes VP, VN and IDRV from the schematic replica bias and its Y/YB
       from the trigger through the s2d, the input gate and the NAND. The s2d row is its
       charge an edge, the budget that the supply disturbance row rests on.
     - Rows ``driver_peak`` and ``s2d_charge`` at every corner.
   * - D4
     - A new device list reshuffles the mismatch seeds of the locked row, and after the
       driver's split into leaves the per-block table would zero the driver's share.
     - medium
     - The merged copies of a device share one mismatch draw, as the schematic's multi-finger
       device does. ``block_netlist`` keeps the leaves of a block.
     - Row ``width_mismatch`` (20 seeds); test of a block with leaves in
       ``tests/test_runner.py``.
   * - D5
     - The wires between the blocks had no floorplan behind their estimates, and VP, VN and
       IDRV none at all.
     - medium
     - Estimates in ``cells/falspur.sp`` from the three outlines placed side by side: 5 fF on
       A and AB, 10 fF on Y and YB, 5 and 6 fF on VP and VN, 20 fF on IDRV.
     - Driver notes (Floorplan).
   * - D6
     - The MIM's bottom plate on DP and DN is about 117 fF a drain against the 20 fF estimate,
       and the plate order must match the schematic.
     - low
     - Top plates on the pads, first in the schematic line. The extraction carries about 208 fF
       on each drain, and the peak is judged with it. With the driver drawn, the slow, cold,
       low-supply crossing at bcs read 148.9 mV, so the output tail is now 6.5 mA.
     - LVS of the driver; row ``peak_amplitude``.
   * - D7
     - LVS does not compare resistor bodies, so a layout that drew other pull-ups than the
       schematic would pass, and the pull-up fault patched only the schematic.
     - low
     - ``layout/driver.py`` takes every size from the schematic, and the pull-up fault rebuilds
       the layout (``build = "make layout"``).
     - Fault ``driver_pullup_short`` on ``model_peak``.
   * - D8
     - Odd finger counts in the first pre-stage loads and a tail unit unlike the diode's.
     - low
     - Four fingers a load in the first pre-stage, the output tail at the diode's 5 um unit
       with the diode in the middle of the row.
     - LVS of the driver.
   * - D9
     - The headroom bench probed the driver's devices by name, the model bench reads B1 to DN,
       and the coupling reader had not met an extracted line.
     - low
     - The headroom bench wires the driver's leaves; B1, B1B, B2, B2B, DP and DN are labelled in
       the driver's top cell. The reader compared the plates in upper case only after sorting,
       so an extracted ``dp`` failed; mended.
     - Row ``headroom``; extracted-line test in ``tests/test_model.py``.
   * - D10
     - Current density of the 6 mA path and of the pre-stages, and latch-up ties.
     - low
     - Wires sized to the kit's limits at 105 C (table in the driver notes). Every N+ area is
       within 20 um of a tie. The pre-stage ptap frame still lacks its top side, which would fit
       below the output ring, and the PMOS loads keep the ntap strip along their VDD rail only,
       as the core's columns do.
     - ``layout_rules`` row of ``signoff/driver.toml``; open items in the driver notes.
   * - R4.1
     - The band is set by the edges, not by the width. The port pulse's 10-90% edges were 153 and
       172 ps at tt, slower than a Gaussian's, and the model bench took its band at the middle
       code (222 to 265 ps wide), not at 250 ps.
     - high
     - The driver and then the NAND were resized for port edges of 120 ps at tt and 135 ps at
       every corner (edge notes). The model bench now runs the model at every code and takes the band from 64 model
       pulses at the code whose model width is nearest 250 ps (``band_code``). The pending row
       ``bandwidth`` and the model notes (Bandwidth) carry the figures of the CI run of d05d824.
     - Stretch row ``bandwidth`` at every corner; project rows ``port_edge`` and
       ``port_edge_tt``; ``make band-record`` at tt, 64 transistor pulses beside the model
       (on cb2ff6f at tt and code 4, 2.506 GHz from the transistors against 2.471 GHz from the
       model, whose pulse is 5 ps wider there).
   * - R4.2
     - The width grew with the trigger rate, from 243 ps at 10 MHz to 265 ps at 499.2 MHz at tt,
       and a burst after an idle gap widened over five pulses. The NAND's upper common source
       floated while D was low.
     - high
     - A 20 uA bleed from VN holds that node (``xb`` in ``cells/scl_nand.sp``). The burst's
       spread fell from 21.7 ps on e5a7b5b to 7.0 ps on b5a9783, and what is left is the port's AC coupling, which the
       model shares (memory notes).
     - Project rows ``burst_memory`` and ``burst_memory_tt`` (model bench, transistors less
       model over eight pulses at 499.2 MHz after 60 ns idle); ``make rate-record`` at every
       corner (on cb2ff6f the transistors less the model move by at most 0.84 ps from 10 to
       499.2 MHz and 0.86 ps over 32 pulses after 60 ns idle, model notes).
   * - R4.3
     - The VN diode that every tail copies and the 1:5.5 turn-round sit in the bias block, 101 um
       from the common-centroid tail array.
     - high
     - Not drawn yet. The diode's six fingers fit the tail row's mirror plan (77 fingers, one
       centroid for every tail and the diode, the core 9.5 um wider), but the VN line would then
       carry the diode's current (up to 193 uA at code 7, 6 to 8 mV over 41 ohm), so it must be
       fed at the row's centre. The turn-round needs an n-well row of about 31 x 18 um under the
       tail row (replica bias notes, VN diode in the tail row).
     - Pending row ``layout_review``.
   * - R4.4
     - The VN MIM covers the IBIAS unit row unevenly (xu2 100%, xu4 54%).
     - medium
     - Each MIM of the bias block has a fixed corner, and the VN MIM moved east of the rows. The
       IBIAS unit row, the trim switches, the OTA's cross-quad and the VN diode are clear of every
       MIM, and the other matched rows are covered whole. The VNF diode stays under the VP MIM
       while its copies in the core are clear. The core grew from 180.4 to 184.2 um in height
       (replica bias notes, Layout).
     - Core DRC and LVS (``signoff/core.toml``); trim at tt and start-up at ss_cold on 25dfdb6
       and 4879c04, unchanged to 0.03 ps and 0.1 ns.
   * - R4.5
     - VNF ran unshielded beside AB for 112 um and coupled about 10 fF.
     - medium
     - A VSS line between VNF and AB, which cut the coupling from 9.9 fF on b5a9783 to 0.16 fF on
       9533353 (layout notes).
     - Rows ``burst_memory`` and ``burst_memory_tt``; the burst before and after in the memory
       notes.
   * - R4.6
     - Every column of the core was drawn in one orientation, so the output that feeds the next
       column took the longer track, YB carried 6.2 fF more than Y, and the NAND loads were
       AAABBBBBAA.
     - medium
     - Stages 2 and 4 are mirrored, so the output that feeds the next pair's outer fingers is
       an outer drain in every stage, and the load tracks alternate with it. Each output pair of
       the line carries the same wire within 0.25 fF (L and LB 11.24 and 11.00 fF, against 12.44
       and 9.85 fF). Y and YB take equal wire to the rails and bias lines, and YB keeps 4.5 fF
       more in all, from the NAND lower pair's drain columns. The NAND loads are drawn
       ABBAABBAAB, with centroids 0.13 um apart, the least that two odd finger counts allow
       (layout notes, Column orientation).
     - Core DRC and LVS; the wiring capacitance of each pair in the layout notes; trim and model
       benches at tt on 25dfdb6 and 30a2db4 (width 250.66 and 249.91 ps, port edge 136.9 and
       136.5 ps).
   * - R4.7
     - The bias block's drawing script is a netlist-driven placer and router, and the other
       scripts import row generators from the core's.
     - medium
     - Not changed. No script was extended in this work, and each is to be rewritten as a short
       hand-written script with the drawn macro.
     - Pending row ``layout_review``.
   * - R4.8
     - The kit's rppd model warns of vmax in nearly every run.
     - medium
     - vmax enters only the two warning conditions of the kit's ``r3_cmc`` source, and a scratch
       run with vmax raised gave bit-identical traces (model notes, Kit warnings).
     - Pending row ``rppd_vmax`` with its evidence.
   * - R4.9
     - Figures and tests that rested on nothing: nand_edge quoted from no record, no
       known-answer tests for mismatch shift, the trim selection, the train figures and the
       headroom and levels arithmetic, and the s2d fit pinned at a bound.
     - medium
     - The Y edges come from the model bench's reference run (``python3 -m falspur.edges``, edge
       notes). The s2d's linear range is fitted with its pole on the transistor run's edges
       (model notes).
     - ``tests/test_command_benches.py``, ``tests/test_runner.py``, ``tests/test_cli.py`` (train
       figures), ``tests/test_level_deck.py``, ``tests/test_headroom_deck.py``,
       ``tests/test_edges.py``; model bench.
   * - R4.10
     - CI had little room left, 143 CPU minutes on 8 cores and 73 min 29 s of wall time on two.
     - high
     - A 10 ps breakpoint grid with 50 ps steps between pulses, and a trim search that starts from
       the code the width law predicts (bench notes). The CI run of d05d824, with the burst and the
       band scan added to the model bench, took 74.8 CPU minutes and 15 min 1 s on 8 cores, and
       its longest simulation 3.1 CPU minutes. On two cores the CI run of d9c0f52 took 39 min
       3 s.
     - CPU minutes of each bench and of the whole run in the README.
   * - P1
     - 100 ps edges do not fit the power.
     - high
     - Port edges of 120 ps at tt and 135 ps at every corner, reached with less capacitance and
       larger swings in the driver as well as current, then a lighter NAND upper pair with a larger
       Y swing (edge notes). In the CI run of d05d824 the port edge is met at every corner
       (126.9 ps worst, ss_hot) and missed at tt by 4.3 ps against 120 ps, at 12.48 mW.
     - Rows ``port_edge``, ``port_edge_tt``, ``power`` and ``headroom``.
   * - P2
     - The rate budget counted the port's own pedestal.
     - medium
     - The burst rows judge the transistors' width less the model's at the same pulse index, and
       the rate record gives both absolute widths.
     - Rows ``burst_memory`` and ``burst_memory_tt``; ``make rate-record``.
   * - P5
     - The later phases overrun the CI budget.
     - high
     - Room was made first (step control and the trim search), the rate sweep and the long burst
       are make targets, and CI holds one eight-pulse burst a corner in the model bench.
     - CPU minutes of each bench in the README (CI run of d05d824, 74.8 CPU minutes).
