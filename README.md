# Falspur

Falspur is a source-coupled-logic (SCL) impulse generator for an impulse-radio UWB transmitter on
IHP SG13G2 (sg13_lv MOS, 1.2 V). Each rising edge of a CMOS trigger becomes one positive
differential pulse of about 250 ps at a 100 ohm antenna port, and a falling edge gives none.
Every stage runs on a constant tail current, so the supply current stays nearly flat while the
generator pulses. The pulse width is set by a 3-bit trimmed tail current, and a replica loop holds
the SCL swing at 300 mV through the gate line of the PMOS triode loads, each of which has a fixed
rppd beside it.

```
               VDD (internal, after 1 nH and 0.5 ohm)             cap_cmim decap VDD-VSS
TRIG --[s2d]--A,AB--[ingate]--D,DB (0.24 V lower)-------------------+ lower pair
                       |                                            |
                       +--E,EB--[scl_buf x5]--L,LB------------------+ upper pair [scl_nand]--Y,YB--[driver]--PADP,PADN
                                                                                             500 uA, 1.5 mA buffers, 5.5 mA pair,
                                                                                             rsil pull-ups, cap_cmim coupling
IBIAS 20 uA --[replica_bias]--VN (tails), VNF (input gate), VP (loads), IDRV (driver)
TRIM[2:0] ----^      ^--- replica scl_buf x2 on REP, OTA
```

The input gate, the delay line, the replicas, the NAND and the replica bias form the drawn core
(`layout/core.py`, 155.5 x 184.2 um). The s2d (`layout/s2d.py`, 8.1 x 9.6 um) and the driver
(`layout/driver.py`, 149.2 x 283.8 um) are drawn as blocks of their own. There is no top-level
layout: the wires between the blocks are estimated in `cells/falspur.sp`, and the supply decap
(8 x 8.4 pF of MIM, about 0.045 mm2) stays schematic. The three blocks take 0.071 mm2.

![Core layout](doc/figures/core_layout.png) ![Driver layout](doc/figures/driver_layout.png)

## Results

From the CI run of `.ci/run` on a clean clone of commit d05d824 (`signoff run signoff/falspur.toml`,
its `spec/table.md` and `spec/values.csv`). Every row simulates the extracted s2d, core and driver.
The headroom and loop rows run on the schematic leaves, because they probe devices by name. The
worst corner is given for each row.

| row | requirement | worst | at | status |
|---|---|---|---|---|
| pulse_width (after trim) | 220 to 280 ps | 254.97 ps (code 5) | ss_hot | met, 245.07 to 254.97 ps over the corners |
| width_mismatch (20 seeds) | at most 15 ps | 11.68 ps | tt, sample 16 | met |
| peak_amplitude | at least 150 mV | 213.1 mV | ss_cold | met |
| supply_disturbance | at most 8 mV | 2.88 mV | ff_cold | met |
| ripple_delay | at most 10 ps | 3.80 ps | ss_hot | met |
| power | at most 16 mW at tt | 12.48 mW | tt | met |
| phase_margin (codes 0, 4, 7) | at least 55 deg | 83.3 deg | ff_cold | met |
| function_typical | 16 pulses at tt | 16 | tt | met |
| function | 16 pulses | 16 | every corner | met |
| startup | at most 1000 ns | 87.1 ns | tt | met, from 90% of a 1 us ramp of the supply and IBIAS to the replica swing (VDD - REP) within 5% of its final value, TRIG low |
| model_agreement | at most 10% | 2.56% | ff_cold | met, model against the extracted blocks |
| width_untrimmed (stretch) | 200 to 300 ps | 219.4 to 271.9 ps | ff_cold, ss_hot | met |
| bandwidth (stretch) | at least 2.5 GHz | 2.41 GHz | ff_cold | missed at tt (2.47), ss_hot (2.43) and ff_cold, met at ss_cold (2.59), from the model at the code nearest 250 ps, pending |
| delay_floor (project) | at most 1 ps | 0.33 ps | ss_cold | met |
| level_offset (project) | at most 10 mV | 2.15 mV | ff_cold | met |
| headroom (project, schematic) | at least 10 mV | 13.9 mV | ss_hot | met |
| model_peak (project) | at least 150 mV | 209.2 mV | ss_cold | met, the model's peak at the middle code |
| model_peak_agreement (project) | at most 10% | 1.57% | ss_cold | met |
| port_edge (project) | at most 135 ps | 126.9 ps | ss_hot | met, the slower port edge at the trimmed code |
| port_edge_tt (project) | at most 120 ps at tt | 124.3 ps | tt | missed (fall 124.3 ps, rise 119.2 ps), pending |
| burst_memory (project) | at most 10 ps | 0.84 ps | ss_hot | met, transistors less model over a 499.2 MHz burst |
| burst_memory_tt (project) | at most 5 ps at tt | 0.53 ps | tt | met |
| driver_peak (project, `driver.toml`) | at least 150 mV | 211.0 mV | ss_cold | met, the driver alone, extracted with wire resistance |
| s2d_charge (project, `s2d.toml`) | at most 100 fC | 61.0 fC | ff_cold | met |

The trim search selects code 4 at tt, 5 at ss_hot, 2 at ff_cold and 5 at ss_cold. The core, the
s2d and the driver end `SIGNOFF PASS`, each with zero DRC errors, an LVS match and our own LU.b
and wide-metal spacing row (`layout_rules`, 0 violations), with the core's `y_width` row and its
planted layout fault caught. The whole circuit (`signoff/falspur.toml`) ends `SIGNOFF OPEN`,
because the row `port_edge_tt` is missed and on the pending list, and it catches both planted
circuit faults: the OTA tail slip on `startup` and the driver pull-up slip on `model_peak`, the
model's own peak. The stretch row `bandwidth` is printed as missed and gates nothing, and the
pending list keeps it with the other open items.

The Verilog-A model (`model/`, built by OpenVAF) takes every parameter from the transistors at
the corner it runs at: the drawn blocks from their own nets in a whole-circuit run of the
extracted core, the s2d and the driver also from benches of their own (model notes). The
datasheet gives the trim procedure, the curves and the limits of this release.

![Pulse at tt](doc/figures/pulse_tt.png)

The last of 16 pulses of the train bench at tt and the trimmed code (4), from `make run` on a
fresh clone of commit d05d824 (`signoff sim` of the train bench, plotted by `python3 -m
falspur.plot`), whose figures equal the CI run's.

## Commands

| command | what it does |
|---|---|
| `make layout` | draws the core, the s2d and the driver into `build/gds` (never committed), extracts the driver and merges its fingers into `build/merged/driver.spice` |
| `make test` | draws the blocks, runs the measurement tests (pytest), prints `signoff/pending`, then runs `signoff run` on `signoff/core.toml`, `s2d.toml`, `driver.toml` and `falspur.toml` |
| `make run` | draws the blocks and builds the model if needed, then simulates the whole circuit at tt (the trim search, then 18 trigger periods at the code found), printing a line with the elapsed time as each width run and the train start and end, and writes `doc/figures/pulse_tt.png` |
| `make layout-figure` | writes `doc/figures/core_layout.png` and `driver_layout.png` from the GDS |
| `make mismatch100` | the mismatch bench for 100 seeds at tt, on the extracted core |
| `make mismatch-blocks` | the width sigma with one block's mismatch on at a time, 20 seeds each, on the schematic |
| `make levels`, `make startup` | the levels bench for 20 seeds, and start-up at ss_cold with a plot of VP |
| `make model` | builds the Verilog-A blocks with OpenVAF into `build/model` |
| `make model-records` | the model bench at the four corners, then the model's width against trim code beside the transistors, and its spectrum at tt, with plots |
| `make band-record` | the model bench at tt, then the -10 dB band of 64 transistor pulses at the model's band code beside the model's |
| `make rate-record` | the model bench at the four corners, then the width at 10, 50, 200 and 499.2 MHz and over 32 pulses at 499.2 MHz after 60 ns idle, transistors beside the model, with `doc/figures/width_rate.png` |
| `make pulse-corners`, `make width-temperature` | the trimmed pulse at the four corners, and the untrimmed width from -40 to 85 C, on the extracted core, with plots |
| `make jitter` | the timing jitter estimate of the delay line from `.noise`, with the check that the poly resistors make noise |

On a fresh clone of commit d05d824 with an empty HOME, `make run` took 3 min 18 s of wall time.
It installed the Python packages, drew the three blocks (printing the via count of each strap),
extracted and merged the driver and built the four model blocks. It then printed these lines
while the bench ran, and after them the train's rows and the plot command:

```
[    5.1 s] width at code 4: started
[   21.7 s] width at code 4: 245.1 ps
[   21.7 s] train at code 4: started
[  178.6 s] train at code 4: ended
train tt: code=4, pulses=16, supply_pp_mv=2.0813, power_mw=12.479, delay_pp_ps=0.028379, width_ps=245.06, peak_mv=246.41
```

The records were run on commit cb2ff6f, whose cells and benches are those of d05d824, in a
working tree with three or four of them at a time on 8 cores, so their wall times overlap:

| command | wall time | CPU minutes | what it printed at the end |
|---|---|---|---|
| `make model-records` | 22 min 30 s | 46.4 | the model bench's figures at each corner, the width table against code, the band at tt |
| `make rate-record` | 25 min 36 s | 52.3 | the width table against rate and the 32-pulse burst table |
| `make band-record` | 11 min 21 s | 11.3 | the band of 64 transistor and model pulses at tt, code 4 |
| `make mismatch100` | 17 min 4 s | 74.4 | the mismatch rows, with one of 100 samples missed (exit 1) |
| `make mismatch-blocks` | 1 min 16 s | 6.6 | the width sigma of each block, schematic |
| `make jitter` | 2 min 4 s | 3.7 | the resistor check and the jitter table |
| `make pulse-corners`, `make width-temperature` | 1 min 22 s, 55 s | 2.2, 1.7 | the trim rows of each corner and the width tables |

`make test` is what CI runs (`.ci/run`, which also installs the system and Python packages).
The CI run of commit d05d824 on a clean clone with an empty HOME took 15 min 1 s of wall time and
74.8 CPU minutes (user 73.3, sys 1.4) on 8 cores, against 143 to 188 CPU minutes for commit
1a1fa0a before the step and search changes (bench notes, CPU time). The table gives the ngspice
CPU time of each bench in that run, summed over its corners and samples. It was read from
`/proc` once a second while CI ran, so runs shorter than a second are left out, and the Python
fits, layout, extraction and checks make up most of the remaining 7.5 minutes. No single
simulation took more than 3.1 CPU minutes. Restricted to two cores (`taskset -c 0,1`), the CI run of commit
d9c0f52 on a clean clone took 39 min 3 s of wall time and 72.0 CPU minutes, with the same
figures. The last CI run, of commit afec8c0 in a fresh clone with an empty HOME and nothing
beside it, took 15 min 48 s of wall time and 77.4 CPU minutes (user 75.8, sys 1.5) on 8 cores,
against the 150 allowed, and printed the same figures. With no lock beside that clone, signoff
marked its lock check not applicable, and `signoff lock` in the project's own tree reads
`LOCK PASS`.

| bench | ngspice runs | CPU minutes | longest run (CPU minutes) |
|---|---|---|---|
| train, 4 corners | 12 | 12.1 | 2.6 |
| ripple, 4 corners | 12 | 12.1 | 2.7 |
| mismatch, 20 samples at tt | 40 | 12.6 | 0.6 |
| model, 4 corners | 59 | 10.2 | 0.9 |
| driver alone (`signoff/driver.toml`), 4 corners | 4 | 9.5 | 3.1 |
| model under the pull-up fault, 4 corners | 41 | 4.0 | 1.0 |
| trim, 4 corners | 8 | 2.5 | 0.4 |
| startup, and under the OTA tail fault | 8 | 2.8 | 0.5 |
| core alone, s2d alone, levels, loop, headroom | 20 | 1.6 | 0.2 |
| all benches | 204 | 67.3 | 3.1 |

The project needs the sign-off tool `signoff` on the PATH, with ngspice, OpenVAF, KLayout's Python
module, Magic and Netgen, the IHP SG13G2 kit under `PDK_ROOT` and Python 3 with the packages in
`requirements.txt`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every item that failed is on the pending list.

## Ports

| port | direction | level | note |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | internal node, the package is in the testbench |
| VSS | ground | 0 | |
| TRIG | in | CMOS | 50 ohm source, 100 ps edges, 50 MHz in the testbenches |
| IBIAS | in | about 0.5 V | 20 uA into a diode-connected NMOS |
| TRIM2, TRIM1, TRIM0 | in | CMOS, static | tail code, TRIM2 is the MSB, 3'b100 is the middle code |
| PADP, PADN | out | AC coupled | each pad loaded with 50 ohm and 200 fF to VSS in the testbenches |

## Repository

| folder | contents |
|---|---|
| `cells` | one subcircuit a file: `s2d`, `ingate`, `scl_buf`, `scl_nand`, `replica_bias`, `driver_pre1`, `driver_pre2`, `driver_out`, and the levels above, `core`, `driver` and `falspur` |
| `model` | the Verilog-A model, one module a block: `s2d`, `scl_stage`, `scl_nand`, `driver` |
| `layout` | the drawing scripts of the core (with the replica bias block it places), the s2d and the driver, the finger merge of an extracted netlist, our own LU.b and wide-metal spacing check, and the figure script |
| `benches` | ngspice testbenches, the common fixture and the breakpoint grid with its generator |
| `falspur` | the measurement package (waveform reader, pulse figures, command benches, model fits, records, plots) |
| `signoff` | the sign-off configurations of the core, the s2d, the driver and the whole circuit, the locked limits and the pending list |
| `tests` | pytest tests, their inputs in `tests/cases`, planted faults in `tests/faults` |
| `doc` | design review, datasheet, design notes and figures |

## Trim

The tail current is Iu (7 + code), 0.64 to 1.27 times its middle-code value, and the width falls
as the code rises. The trim bench measures the middle code, predicts the best code from that width
with the trim law and measures it, and then measures the neighbour across 250 ps only when it
could be nearer. Each code runs two triggers with the first pulse left out. The datasheet gives
the procedure.
