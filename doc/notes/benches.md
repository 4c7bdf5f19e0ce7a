# Bench notes

Every bench feeds the trigger through 50 ohm with 100 ps edges, the supply through 1 nH and
0.5 ohm, 20 uA into IBIAS and the trim code through 1 kohm, and loads each pad with 50 ohm and
200 fF to VSS (the common fixture). The train, ripple and trim benches are command benches: each
first runs the trim search (two triggers a code) and then its own deck at the code found, so every
row is judged at the code the trimmed part would use.

The width, train and ripple decks include `benches/grid_10ps.inc`, an idle PWL source with a
corner every 10 ps from 50 ps before each trigger edge to 0.95 ns after it, and let ngspice take
steps of up to 50 ps elsewhere (`tran 2p ... 0 50p`). At every breakpoint ngspice cuts the step
to a tenth of the smaller of the last step and the gap to the next breakpoint, and it can only
double a step from one timepoint to the next. A 10 ps grid therefore holds every step across a
pulse below 5.3 ps, and a 2 ps grid below about 1 ps. The driver bench and the reference run of
the model bench keep the older `benches/grid.inc` (2 ps over 1.5 ns, 20 ps between pulses).

On the schematic at tt a width run gave 210.47 ps with the 2 ps grid and 210.52 ps with 2 ps
steps throughout, and 20 ps steps without the grid read 215.26 ps. The first pulse of a run is
2 to 8 ps narrower than the ones after it, and the second and third agree within 0.01 ps, so a
width run has two triggers and measures the second.

## Time steps of the pulse decks

The counts below come from `python3 -m falspur.steps DATA LOG WINDOW_NS`, which splits the
timepoints of a wrdata file at the trigger edges and reads the `rusage all` lines of the ngspice
log. Runs named "before" are on commit ac5c6f8 (the 2 ps grid and 20 ps between pulses), runs named
"after" on commit 00b3a7f. Each is `signoff sim signoff/falspur.toml BENCH --corner CORNER --out
build/runs/NAME`, pinned to one core of a shared 8-core machine.

### Where the train's timepoints went

| run (train, tt) | accepted | rejected | in the 18 grid windows | between them | step in the windows | step between | ngspice analysis |
|---|---|---|---|---|---|---|---|
| before_train_tt | 76,690 | 58 | 59,425 (1.5 ns each) | 17,264 | 0.08 to 1.02 ps | 20 ps, every step | 634 s (8.3 ms a point) |
| after_train_tt | 15,331 | 166 | 7,952 (1.0 ns each) | 7,378 | below 5.3 ps | 50 ps, nearly every step | 136 s (8.9 ms a point) |

Before the change, 78% of the train's timepoints lay inside the windows, about 3,300 in each
1.5 ns. The step there was set by the grid alone, never by the truncation error: after each
breakpoint ngspice took 0.16, 0.32, 0.64 and 0.88 ps (or 0.128, 0.256, 0.512 and 1.024 ps) to
reach the next one, four steps for every 2 ps. Between pulses every step was exactly the 20 ps
limit. With the limit raised to 1 ns the width deck took a median of 54 ps there (table below),
so neither the supply's 1 nH and 67 pF at 614 MHz, nor trtol and reltol, nor the ripple source (a
sine, which sets no breakpoints) set the step between pulses. The limit did. The ripple deck
counted the same (76,704 accepted, 71 rejected, before_ripple_tt).

Note that the supply's peak-to-peak is set outside the windows. VDD is highest and lowest 10.9 and
10.2 ns after the rising edge (before_train_tt), around the trigger's falling edge, so the step
limit between pulses moves supply_pp_mv. A scratch train at tt with the 10 ps grid and a 100 ps
limit read 1.9163 mV against 1.9057 mV before, and after_train_tt with 50 ps reads 1.9042 mV,
which is why the limit is 50 ps.

### Grid and step limit

Scratch runs of the width deck (two triggers at code 4, the second measured) with the grid and the
tran line swapped, `ngspice -b` on the tt netlist and header of before_train_tt. The first row is
that run's own width run at code 4.

| grid | window | step limit | timepoints | ngspice analysis | width | peak | delay |
|---|---|---|---|---|---|---|---|
| 2 ps | 1.5 ns | 20 ps | 8,049 | 86.0 s | 246.242 ps | 213.423 mV | 527.759 ps |
| 4 ps | 1.5 ns | 20 ps | 4,778 | 64.2 s | 246.277 ps | 213.380 mV | 527.743 ps |
| 10 ps | 1.5 ns | 20 ps | 2,767 | 31.2 s | 246.436 ps | 213.258 mV | 527.727 ps |
| 10 ps | 1.5 ns | 100 ps | 1,663 | 16.7 s | 246.422 ps | 213.265 mV | 527.764 ps |
| 10 ps | 1.5 ns | 1 ns | 1,439 | 11.7 s | 246.324 ps | 213.119 mV | 527.648 ps |
| 10 ps | 1.0 ns | 100 ps | 1,229 | 10.7 s | 246.422 ps | 213.265 mV | 527.763 ps |
| 20 ps | 1.5 ns | 100 ps | 999 | 8.0 s | 246.784 ps | 213.150 mV | 527.887 ps |
| none | | 20 ps | 1,592 | 19.9 s | 252.039 ps | 214.037 mV | 533.658 ps |

The committed 10 ps grid over 1.0 ns with 50 ps between pulses gives 1,511 timepoints and
246.419 ps in the trim run at tt (after_trim_tt). The same width run takes 64 to 96 s of
analysis for the same 8,049 points in the before runs, so CPU time on this machine is good to
about 15% and the counts are the better measure. The pulse lies 0.3 to 0.8 ns after the edge, and
cutting the window from 1.5 to 1.0 ns moved no figure. Without a grid the truncation error lets
ngspice cross the pulse in 20 ps steps and the width reads 5.8 ps wide.

### Before and after

Every figure that the train and ripple benches print, at tt and ff_cold. The search selects the
same code before and after, so each pair is the same deck at the same code with only the step
control changed. before_ripple_tt ran on commit ac5c6f8 with the search of commit c397e67, and
before_ripple_ff_cold on an export of commit c397e67 (both the 2 ps grid).

| bench | figure | resolution | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| train | code | | 4 | 4 | 2 | 2 |
| train | pulses | | 16 | 16 | 16 | 16 |
| train | supply_pp_mv | | 1.9057 | 1.9042 | 2.6561 | 2.6582 |
| train | power_mw | | 13.0354 | 13.0354 | 15.0408 | 15.0409 |
| train | delay_pp_ps | 0.2 ps | 0.0288 | 0.0370 | 0.0196 | 0.0463 |
| train | width_ps | 2 ps | 246.218 | 246.403 | 250.224 | 250.392 |
| train | peak_mv | | 213.382 | 213.216 | 182.742 | 182.616 |
| ripple | code | | 4 | 4 | 2 | 2 |
| ripple | pulses | | 16 | 16 | 16 | 16 |
| ripple | delay_pp_ps | 0.2 ps | 1.3188 | 1.3120 | 1.3987 | 1.3842 |
| ripple | width_pp_ps | 2 ps | 1.0037 | 0.4954 | 1.4720 | 0.9489 |
| train | ngspice analysis of the deck | | 634 s | 136 s | 704 s | 145 s |
| ripple | ngspice analysis of the deck | | 687 s | 153 s | 746 s | 157 s |

Runs: before_train_tt, after_train_tt, before_train_ff_cold, after_train_ff_cold,
before_ripple_tt, after_ripple_tt, before_ripple_ff_cold and after_ripple_ff_cold. The width
moves by 0.17 to 0.19 ps, a tenth of its 2 ps resolution, and the peak by 0.17 mV at most. The
ripple's width spread falls by 0.5 ps, a quarter of the resolution. The
delay spread stays within 0.03 ps of before, far inside the 1 ps of delay_floor and the 10 ps of
ripple_delay. Power moves by 0.0001 mW and the supply's peak-to-peak by 0.002 mV, against limits
of 16 mW and 8 mV. No tolerance was changed (reltol=1e-4, trtol and the rest at ngspice's
defaults). The width runs of the trim search move alike (246.242 to 246.419 ps at tt and code 4,
250.242 to 250.405 ps at ff_cold and code 2, before_train and after_trim runs), and the
worst mismatch shift at tt is 9.31 ps at sample 3 (after_mismatch_tt), as in the CI run of
1a1fa0a.

### The model bench's transistor run

The model bench's transistor run (`benches/model_reference.sp`) and the transistor spectrum record
(`benches/band.sp`) moved to the same 10 ps grid, the reference keeping 20 ps between pulses for
the fit windows that reach 1.4 ns after each edge. The bench now also takes its band at the code
whose model width is nearest 250 ps (model notes, Bandwidth), so its figures at tt before and after
the grid change are from the same code.

| figure | 2 ps grid (band_model2) | 10 ps grid (model_grid10) |
|---|---|---|
| transistor_width_ps | 246.23 | 246.41 |
| width_ps (model) | 245.78 | 245.92 |
| width_error_pct | 0.181 | 0.201 |
| transistor_peak_mv | 213.40 | 213.25 |
| peak_mv (model) | 218.21 | 218.17 |
| bw10_ghz | 2.1719 | 2.1705 |
| band_code | 4 | 4 |
| fit errors | 2.9 to 18.6 mV rms, s2d 110.5 | 2.9 to 18.5 mV rms, s2d 110.3 |
| user and sys of the bench | 3 min 14 s | 1 min 28 s |

Both are `signoff sim signoff/falspur.toml model --corner tt --out build/NAME`, pinned to two
cores of a shared 8-core machine: the first on the tree of b6236e1, the second on that of a8b4bd1
(whose changes touch none of the model bench's decks) with only the grid line of the two decks
changed. The widths move by 0.18 ps, under a tenth of the 2 ps resolution, and
the band by 1.4 MHz.

## Trim search

The trim law I = Iu (7 + code) scales every tail current (re-centring notes, Trim range), and the
width follows it less than inversely because the NAND and the driver add a part that the trim
does not scale. Across the transistor widths against code in the model notes (Width against trim
code) the width goes as (7 + code) to a power of -0.61 (ff_cold) to -0.80 (ss_cold), and the
search uses -0.7. From the middle code's width it measures the code that this law puts nearest
250 ps. It then measures the neighbour across 250 ps only if the code's own error exceeds 0.3 of
the step that the law predicts to it, since the neighbour can only be nearer past half the step.
The datasheet gives the procedure. `tests/test_runner.py` holds it to the nearest code for true
laws from (7 + code)^-0.45 to (7 + code)^-1, with middle widths from 150 to 399 ps in 3 ps
steps.

| corner | width runs before | width runs after | code before | code after | run after |
|---|---|---|---|---|---|
| tt | 4, 2, 3 | 4 | 4 | 4 | after_trim_tt |
| ff_cold | 4, 2, 3 | 4, 2 | 2 | 2 | after_trim_ff_cold |
| ss_hot | 4, 6, 5 | 4, 5 | 5 | 5 | after_trim_ss_hot |
| ss_cold | 4, 2, 3 | 4 | 4 | 4 | after_trim_ss_cold |

The runs before at tt and ff_cold are those of before_train_tt and before_train_ff_cold. At
ss_hot and ss_cold they are the codes that the search by halves visits from the middle width of
the after runs (268.77 and 248.01 ps). The codes after at ss_hot and ss_cold give 253.97 and
248.01 ps, against 253.8 ps and a code of 4 in the CI run of 1a1fa0a. The model bench runs at the
middle code and has no search.

## CPU time

### After the step and search changes

User and sys time of `signoff sim signoff/falspur.toml BENCH --corner CORNER --out
build/runs/after_BENCH_CORNER` on commit 00b3a7f, taken with the shell's `time`, one ngspice run
at a time on each of two cores of a shared machine. It includes signoff's own work, about 2 s (the
whole headroom run takes 2.3 s). The mismatch bench runs at tt only, 20 samples.

| bench | tt | ff_cold | content |
|---|---|---|---|
| trim | 18 s | 36 s | search, one width run at tt and two at ff_cold |
| train | 162 s | 186 s | search, then 18 periods |
| ripple | 174 s | 202 s | search, then 18 periods with ripple |
| mismatch | 707 s, 35 s a sample | | two width runs a sample at the middle code |
| model | 176 s | 162 s | unchanged |
| startup | 32 s | 28 s | unchanged |
| loop | 4.8 s | 4.6 s | unchanged |
| levels | 9.4 s | 9.3 s | unchanged |
| headroom | 2.3 s | 2.3 s | unchanged |

The same benches before the change, on the same machine: train 885 s at tt and 976 s at ff_cold
(before_train_tt and before_train_ff_cold), ripple 761 s at tt and 881 s at ff_cold with the new
search's one and two width runs (before_ripple_tt and before_ripple_ff_cold). The ripple deck
alone took 746 s of analysis at ff_cold, more than the 12 minutes allowed for one simulation.
After the change the longest deck of these benches takes 157 s (ripple at ff_cold), and the
longest bench 202 s. The ss_cold ripple run takes 162 s and reads 4.27 ps against 4.26 ps in the
CI run of 1a1fa0a (after_ripple_ss_cold).

### Estimate of the CI run

CI's own figures before the change were about 9.5 CPU minutes a corner for the train and for the
ripple, 1.6 a mismatch sample, 2.3 a corner for trim and 1.5 a corner for the model bench, in a
run of 143 CPU minutes on 8 cores. This machine ran the train at tt in 14.8 CPU minutes before the
change, so it is about 1.55 times slower, and our figures are scaled by 1 / 1.55. The part of CI
that these benches do not cover (layout, extraction and checks, the core, s2d and driver
configurations, the short benches and faults, tests and installs) is not measured here. It is
taken as what is left of the 143 minutes after the benches, about 20 minutes.

| part | CI before (CPU minutes) | estimate after (CPU minutes) |
|---|---|---|
| train, 4 corners | 38 | 7.5 |
| ripple, 4 corners | 38 | 8.1 |
| mismatch, 20 samples | 32 | 7.6 |
| trim, 4 corners | 9.2 | 1.2 |
| model, 4 corners | 6 | 6 |
| the rest | 20 | 20 |
| `.ci/run` | 143 | about 50 |

The train, ripple and trim estimates take the mean of tt and ff_cold for every corner. CI has
also taken 188 CPU minutes. If that day's machine was slower throughout, the estimate becomes
about 66 minutes, and if only the rest grew (to 65 minutes), about 95. Either leaves room for the
burst and polarity benches within the 150 minute budget. These are estimates, not a run of
`.ci/run`.

The CI run of commit d05d824, which also holds the burst and the band scan in the model bench,
took 74.8 CPU minutes on a clean clone, and its benches took 67.3 CPU minutes of ngspice (README,
table of each bench). The train, ripple and mismatch benches took 12.1, 12.1 and 12.6 CPU
minutes, close to the estimates above, and the model bench 10.2 against the 6 estimated before
the burst and the band scan were added.

### Extracted core, before

A width run (31 ns) takes about 60 to 70 s of CPU on the extracted core against 12 s on the
schematic. `signoff sim signoff/falspur.toml trim` at the four corners took 3 min 56 s of wall
time and 11.8 CPU minutes. The whole `signoff run signoff/falspur.toml` took 18 min 52 s of wall
time and 137 CPU minutes on 8 cores. Its longest single run is the ripple deck at ff_cold (over
9 minutes for 18 periods), which sets the wall time once the other runs are done. CI takes the
time given in the README.

### Model bench

Measured before the bench went into CI: `signoff sim signoff/falspur.toml model --corner tt`
took 2 min 45 s of wall time and 2.6 CPU minutes (the four-trigger transistor run is 106 s of
it, the model's 65 triggers 9 s). The four corners with `-j 4` took 2 min 55 s of wall time and
9.6 CPU minutes. The planted pull-up fault reruns only this bench, 2 min 21 s at tt in a scratch
copy, so the bench and its fault add about 20 CPU minutes to CI.

### First circuit, schematic

CPU time of one run of each bench at ss_cold, taken with the shell's `time` around
`signoff sim signoff/falspur.toml BENCH --corner ss_cold`, one ngspice thread each, seven benches
started together on 8 cores. The mismatch bench runs at tt only. Its figure is the CPU time of the
20-sample run divided by 20.

| bench | CPU time | content |
|---|---|---|
| trim | 93 s | four codes of four triggers |
| train | 209 s | trim search, then 18 periods |
| ripple | 207 s | trim search, then 18 periods with ripple |
| mismatch (tt, one sample) | 64 s | two runs of four triggers |
| startup | 3.6 s | 3 us, trigger held low |
| loop | 1.2 s | operating point and AC |
| headroom | 1.5 s | two operating points |
| levels | 1.5 s | two operating points |

The start-up bench stays far below the train, as the review asked, because the trigger is held
low and the time step grows once the bias has settled. These are the first circuit's figures, with
four triggers a code and 2 ps steps throughout.
