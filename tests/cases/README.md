# Test cases

`tran_pulse.dat` and `ac_loopgain.dat` are generated files, written by ngspice from the decks
beside them (`ngspice -b tran_pulse.sp`, `ngspice -b ac_loopgain.sp`). They keep the exact
wrdata layout of a transient and of an AC run for the reader's tests. `ac_single_name.dat`
is `ac_loopgain.dat` with the complex vector named once, and the other files are small garbled
inputs written for the tests that must fail.

The GDS cases of the layout rule tests are not stored here. `make_rules_cases.py` writes them
(`python3 tests/cases/make_rules_cases.py FOLDER`), and `test_rules.py` runs it into a temporary folder.

The `merge_*.spice` files are small extracted netlists for `test_merge.py`: fingers to merge, the
same with wire resistance, and a garbled one that must fail.

`rusage.log` holds the lines that ngspice's `rusage all` printed after a width run on the
extracted blocks at tt, and `rusage_no_rejected.log` the same without its rejected count.

`burst_no_vdiff.dat` and `burst_cut.dat` are written by `make_burst_cases.py`
(`python3 tests/cases/make_burst_cases.py`): a two-pulse burst at 499.2 MHz without its pulse
column, and the same cut at the top of its second pulse. Both must fail in `test_burst.py`.

`edge_trapezoid.dat` is a written trapezoid in the wrdata layout for `test_edges.py`: 300 mV on a
20 mV baseline, ramps of 125 ps up and 200 ps down (100 and 160 ps from 10 to 90%).
