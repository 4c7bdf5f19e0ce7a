# Falspur

Falspur is a source-coupled-logic (SCL) impulse generator for an impulse-radio UWB transmitter on
IHP SG13G2 (sg13_lv MOS, 1.2 V). Each rising edge of a CMOS trigger becomes one positive
differential pulse of about 250 ps at a 100 ohm antenna port, and a falling edge gives none.
Every stage runs on a constant tail current, so the supply current stays nearly flat while the
generator pulses. The pulse width is set by a 3-bit trimmed tail current, and a replica loop holds
the SCL swing at 300 mV through the gate line of the PMOS triode loads.

```
               VDD (internal, after 1 nH and 0.5 ohm)         cap_cmim decap VDD-VSS
TRIG --[s2d]--A,AB--[ingate]--D,DB (0.23 V lower)----------------+ lower pair
                                |                                |
                                +--[scl_buf x5]--L,LB------------+ upper pair [scl_nand]--Y,YB--[driver]--PADP,PADN
                                                                                          2.5x, 6x buffers, 5 mA pair,
                                                                                          rsil pull-ups, cap_cmim coupling
IBIAS 20 uA --[replica_bias]--VN (tails), VNF (input gate), VP (loads), IDRV (driver)
TRIM[2:0] ----^      ^--- replica scl_buf, OTA
```

## Results

Schematic transistors with estimated wire loads, from the whole sign-off run
(`signoff run signoff/falspur.toml`, its `spec/table.md`), on the cells as committed. The worst corner is given for each
row. Rows not met stand in `signoff/pending` with their reason.

| row | requirement | worst | at | status |
|---|---|---|---|---|
| pulse_width (after trim) | 220 to 280 ps | 254.9 ps | ss_cold | met |
| width_mismatch (20 seeds) | at most 15 ps | 17.4 ps | tt, sample 9 | missed, pending |
| peak_amplitude | at least 150 mV | 163.3 mV | ff_cold | met |
| supply_disturbance | at most 8 mV | 1.14 mV | ff_cold | met |
| ripple_delay | at most 10 ps | 11.3 ps | ss_cold | missed, pending |
| power | at most 16 mW at tt | 10.3 mW | tt | met |
| phase_margin | at least 55 deg | 76.3 deg | ss_cold | met |
| function_typical | 16 pulses at tt | 16 | tt | met |
| function | 16 pulses | 16 | every corner | met |
| startup | at most 1000 ns | 74.4 ns | ff_cold | met |
| model_agreement | at most 10% | not measured | | model not built, pending |
| width_untrimmed (stretch) | 200 to 300 ps | 222.6 ps | ff_cold | met |
| bandwidth (stretch) | at least 2.5 GHz | not measured | | model not built |
| delay_floor (project) | at most 1 ps | 0.013 ps | ss_hot | met |
| headroom (project) | at least 0 mV | 8.3 mV | ss_hot | met |

![Pulse at tt](doc/figures/pulse_tt.png)

The last of 16 pulses of the train bench at tt and the trimmed code (3), from `make run`
(`signoff sim signoff/falspur.toml train --corner tt` on schematic transistors, then
`python3 -m falspur.plot`).

## Commands

| command | what it does |
|---|---|
| `make run` | installs the Python packages, simulates the whole circuit at tt (18 trigger periods at the trimmed code), prints width, peak and power, and writes `doc/figures/pulse_tt.png` |
| `make test` | installs the Python packages, runs the measurement tests (pytest), prints `signoff/pending` and runs `signoff run signoff/falspur.toml` |

`make test` is what CI runs (`.ci/run`, which also installs the system packages). A whole run
took about 8 minutes of wall time (58 CPU minutes) on 8 cores, of which the sign-off run is nearly all.

The project needs the sign-off tool `signoff` on the PATH, with ngspice, the IHP SG13G2 kit under
`PDK_ROOT` and Python 3 with the packages in `requirements.txt`. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is on the
pending list.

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
| `cells` | one subcircuit a file: `s2d`, `ingate`, `scl_buf`, `scl_nand`, `replica_bias`, `driver`, and the levels above, `core` and `falspur` |
| `benches` | ngspice testbenches and the common fixture |
| `falspur` | the measurement package (waveform reader, pulse figures, command benches, plot) |
| `signoff` | the sign-off configuration, the locked limits and the pending list |
| `tests` | pytest tests, their inputs in `tests/cases`, planted faults in `tests/faults` |
| `doc` | design review, datasheet, design notes and figures |

## Trim

The width falls as the code rises, by 5 to 8% a step (the tail current is 12 + code units). The
trim bench measures the middle code and then searches the codes by halves for the width nearest
250 ps, four triggers a code. The datasheet gives the procedure.
