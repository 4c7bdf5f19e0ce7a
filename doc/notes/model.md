# Model notes

The Verilog-A model of Falspur is built from four modules in `model/`, compiled by OpenVAF. Every
module is continuous in time, with no events: each block is a static tanh transfer behind one RC
pole, written as a current into a node that holds the block's output as a voltage. The model deck
`benches/model.sp` wires the blocks as the circuit is wired, with the trigger source, the port
loads (`benches/port.inc`, shared with the fixture) and the driver's coupling capacitors (the
kit's cap_cmim, copied from the driver's netlist) as real elements.

| block | module | equation (output V, input x) | parameters |
|---|---|---|---|
| s2d | `s2d` | swing tanh((x - threshold) / linear) + pass_gain (x - threshold) | swing, pass gain, threshold, linear range, pole, middle level |
| input gate, D pair | `scl_stage` | swing tanh(gain x / swing) | swing, gain, pole, high level |
| input gate, E pair | `scl_stage` | as above | as above |
| stages 1 to 5 | `scl_stage` | as above, each with its own cards | as above |
| NAND | `scl_nand` | swing (2 a b - 1), a and b the tanh steering of the upper and lower pair | swing, both gains, pole, lower-pair pole, high level |
| driver | `driver` | two tanh pre-stages with their poles, then tail_a tanh(B2 / linear) into 2 x (pull-up, drain capacitance) | both pre-stages, linear range, tail, pull-up, drain capacitance |

Two terms go beyond a plain tanh and pole, and each was added after a run showed it was needed
(see Failures below). The s2d has a straight pass term, because its transmission gate hands the
trigger on to A while the inverter makes the step in AB. The NAND's lower-pair steering lags on a
pole of its own before the product, because the lower pair must move the common node of the upper
pair before Y moves.

## Where the parameters come from

The `model` command bench measures every parameter at the corner it runs at, and types none in:

1. The whole circuit (extracted s2d, core and driver) runs at the middle code with four
   triggers (`benches/model_reference.sp`), keeping the nets of every block. The drawn blocks are
   fitted on the core's own nets in the extracted netlist, each at its real load. The width and
   peak of the transistors come from the same run, as the mean of triggers 2 to 4.
2. The s2d alone (`benches/model_s2d.sp`) gives its static transfer by a DC sweep of TRIG.
3. The driver alone (`benches/model_driver.sp`) gives the static transfer of each of its stages
   by a DC sweep of V(Y, YB), with VP, VN, IDRV, VDD and the input common mode held at the levels
   of the transistor run just before its last trigger edge.
4. Fits, on a 1 ps grid over 1.5 ns around trigger edges 2 to 4:
   - stages and input gate pairs: swing, gain and pole by least squares of the waveform, driven
     by the block's own measured input. A finite gain leaves the settled output a little below
     the tanh's swing, so the swing is fitted from 0.8 to 1.5 times the settled level, and the
     fit starts from three gains and keeps the best. The input gate's gain is not identified:
     its rail-to-rail input saturates the tanh at almost any gain;
   - NAND: swing (near the idle level), both gains, the pole and the lower-pair pole;
   - s2d: the pole and the linear range together, with the swing, pass gain, threshold and
     offset from the static transfer of its bench (The s2d's linear range, below);
   - driver pre-stages: both poles together, on B2, because B2 alone steers the output pair and a
     partly switched pulse goes through both;
   - driver drains: capacitance and pull-up by a linear fit of the balance of V(DP) - V(DN),
     C dVd/dt = -(Vd + drain swing x steering) / R - i_pad, with i_pad from the pad voltages and
     the port loads.
   Each zero crossing of a block's output is weighted as 0.2 V a picosecond in the least squares,
   because an offset becomes time through the edge's slope and the width is made of the blocks'
   delays. A fit that misses its waveform by more than a quarter of the block's swing (rms) fails
   the run, and so does a block whose output does not move or never crosses zero.
5. The model runs 65 triggers at 50 MHz (`MODEL_STEP` 5 ps; 2 ps steps changed the width by
   0.05 ps at tt). Its width and peak are the means over triggers 2 to 65, and the spectrum is
   taken over the last 64 periods, resampled on 20,000 points a period. Peaks are measured on
   pulses down to 20 mV, so that a weak driver still reads as a figure, and widths only on
   pulses of 75 mV and more.
6. The bench prints the model's width and peak, their errors against the transistors
   (`width_error_pct` for the specification's row, `peak_error_pct` for the project row
   `model_peak_agreement`, at most 10%), the mean settled swing and pole of the five stages and
   the fitted pull-up.
7. It then runs the model for a few triggers at every code with the middle code's cards carried
   by the trim law, fits the blocks again at the code whose model width is nearest 250 ps (and
   at its neighbour when the neighbour may be nearer), and takes the -10 dB band from 64 model
   pulses at the code it keeps (`band_code`, Bandwidth). At that code it runs a burst of eight
   pulses at 499.2 MHz after 60 ns idle on the transistors and on the model, for the rows
   `burst_memory` and `burst_memory_tt`.

The cards of each run, with the rms error of every fit, are written to `model_blocks.spice` in
the run's folder, and those of the band code to `band_blocks.spice`. The four corners of the
bench took 10.2 CPU minutes of ngspice in the CI run of d05d824 (README), with 0.9 CPU minutes
for its longest run.

## Results

`make model-records` runs the model bench at the four corners in one `signoff sim`, then the
records below. On commit cb2ff6f, whose cells, benches and model bench are those of the CI run of
d05d824, it took 22.5 min of wall time and 46.4 CPU minutes with three jobs, beside other records
on the same 8 cores. Its model bench printed the CI run's figures to the last digit.

| corner | transistor width (ps) | model width (ps) | error | transistor peak (mV) | model peak (mV) | error | band code | -10 dB band (GHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 245.05 | 250.24 | 2.12% | 246.43 | 246.38 | 0.02% | 4 | 0.05 to 2.52 |
| ss_hot | 271.92 | 273.06 | 0.42% | 262.26 | 260.83 | 0.55% | 5 | 0.05 to 2.48 |
| ff_cold | 219.45 | 225.06 | 2.56% | 213.67 | 214.04 | 0.17% | 2 | 0.05 to 2.46 |
| ss_cold | 270.39 | 274.43 | 1.49% | 212.54 | 209.22 | 1.57% | 5 | 0.05 to 2.64 |

The widths and peaks are at the middle code (4). The model now reads 1 to 6 ps wide at every
corner, against 0.1 to 1.7% before the NAND was resized (edge notes, NAND output), which is still
well inside the 10% of the row `model_agreement`. The fitted pull-up moves with the rsil corner
and temperature as expected: 47.9 ohm at tt, 63.6 at ss_hot (wcs, 85 C), 33.4 at ff_cold (bcs,
-40 C) and 43.8 at ss_cold.

### Bandwidth

The stretch row asks for 2.5 GHz at -10 dB. The bench takes the band from 64 model pulses at 50
MHz at the code whose model width is nearest 250 ps (`band_code`), since the band of a pulse
depends on its width and the part is used trimmed. It reads 2.47 GHz at tt, 2.43 GHz at ss_hot,
2.41 GHz at ff_cold and 2.59 GHz at ss_cold (CI run of d05d824), met at ss_cold only.

The width does not set this limit, the edges do. A trapezoid 250 ps wide at half height is 10 dB
down at 2.74 GHz with 100 ps edges, 2.65 GHz with 120 ps and 2.50 GHz with 150 ps, and a Gaussian
of the same width at 2.27 GHz. In the same run the port's 10-90% edges at the trimmed code are
119 and 124 ps at tt and 122 and 127 ps at ss_hot, but the pulse is not a trapezoid: its trailing
edge has a slow tail from L, the last stage of the line (edge notes, NAND output). The figures
before the edge work were 2.17 GHz at tt and 2.01 GHz at ss_hot at the middle code (CI run of
1a1fa0a), with port edges of 153 and 172 ps at tt. The pending list keeps the row with its three
attempts.

The band's lower edge is the first line of the 50 MHz train, because the port is AC coupled and
the DC line is left out. That line is about 5 dB down at tt, so the true -10 dB point lies below
50 MHz. The upper edge is the one that the row judges.

`make band-record` checks the model's band on the transistors. It runs the model bench at tt,
then 64 transistor pulses (`benches/band.sp`, 65 triggers at 50 MHz on the extracted blocks) at
the model bench's band code, and takes their band in the same way. On commit cb2ff6f (cells and
benches of the CI run of d05d824) it took 11 min 21 s of wall time and 11.3 CPU minutes:

| pulses, tt, code 4 | lower edge (GHz) | upper edge (GHz) | band (GHz) |
|---|---|---|---|
| transistors | 0.050 | 2.556 | 2.506 |
| model | 0.050 | 2.521 | 2.471 |

The transistors' band is 1.4% above the model's. Part of that is the model's width error at code
4 (250.2 ps against the transistors' 245.1 ps), so the transistors' pulse at this code is 5 ps
narrower than the 250 ps that the band is meant for, and the record does not show that the
transistors meet 2.5 GHz at 250 ps. The row stays judged on the model, as the specification
asks.

![Spectrum at tt](../figures/spectrum_tt.png)

### Width against trim code

`python3 -m falspur.model codes` runs, for every code and corner, the transistor run and short
benches of the model bench at that code, fits the model there and runs it (32 fits, three at a
time in `make model-records`). Each code gets its own fit because the poles and gains do not
follow the trim law closely enough to carry one code's cards to the others (Failures, item 5).

| code | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| 0 | 334.4, 340.2 | 383.9, 388.8 | 292.6, 298.2 | 394.1, 404.3 |
| 1 | 304.6, 309.6 | 346.2, 349.3 | 268.4, 273.6 | 352.0, 359.6 |
| 2 | 280.8, 285.8 | 316.4, 318.4 | 248.8, 254.3 | 319.1, 324.9 |
| 3 | 261.3, 266.4 | 292.1, 293.6 | 232.8, 238.4 | 292.5, 297.2 |
| 4 | 245.1, 250.2 | 271.9, 273.1 | 219.4, 225.1 | 270.4, 274.4 |
| 5 | 231.4, 236.6 | 255.0, 255.9 | 208.1, 213.6 | 251.7, 255.4 |
| 6 | 219.6, 224.8 | 240.6, 241.4 | 198.3, 203.7 | 235.7, 239.1 |
| 7 | 209.5, 214.6 | 228.2, 229.0 | 189.8, 194.9 | 221.7, 225.0 |

Transistor width, then model width, in ps, four triggers at each code with the first left out.
The model reads wide by 0.8 to 10.2 ps, 2.7% at worst (ff_cold, code 6), and both pick the same
code at every corner: 4 at tt, 5 at ss_hot, 2 at ff_cold and 5 at ss_cold, the trim bench's codes.
The transistor widths at the codes that the trim bench measures equal the trim bench's to 0.1 ps.

![Width against trim code](../figures/width_code.png)

### Width against trigger rate

`make rate-record` runs the model bench at the four corners, then, at each corner's band code,
the transistors (`benches/rate.sp` on the extracted blocks) and the model at 10, 50, 200 and
499.2 MHz, the peak pulse rate of the IEEE 802.15.4 HRP UWB physical layer, and a burst of 32
pulses at 499.2 MHz after 60 ns idle (`benches/burst.sp`). Each rate runs 40 ns and three more
periods, so that the coupling capacitors settle, and the last three pulses are measured from a
baseline taken 0.3 ns before their trigger edge. The model keeps the port's AC coupling and no
other memory, so the transistors' width less the model's is the memory inside the circuit.

On commit cb2ff6f (cells and benches of the CI run of d05d824) it took 25.6 min of wall time and
52.3 CPU minutes with three jobs, beside other records:

| corner | code | 10 MHz (ps) | 50 MHz (ps) | 200 MHz (ps) | 499.2 MHz (ps) | transistors less model (ps) |
|---|---|---|---|---|---|---|
| tt | 4 | 245.08 | 245.06 | 245.56 | 248.01 | -5.16 to -5.72 |
| ss_hot | 5 | 254.96 | 254.96 | 255.55 | 257.61 | -0.95 to -1.79 |
| ff_cold | 2 | 248.87 | 248.84 | 249.32 | 252.50 | -5.41 to -5.77 |
| ss_cold | 5 | 251.72 | 251.70 | 252.27 | 254.07 | -3.53 to -4.07 |

| corner | 32 pulses after 60 ns, transistors first to last (ps) | transistors less model, least to most (ps) | spread of the difference (ps) |
|---|---|---|---|
| tt | 245.08 to 248.00 | -5.75 to -5.16 | 0.59 |
| ss_hot | 254.97 to 257.59 | -1.81 to -0.95 | 0.86 |
| ff_cold | 248.88 to 252.47 | -5.79 to -5.42 | 0.37 |
| ss_cold | 251.72 to 254.04 | -4.15 to -3.63 | 0.52 |

The transistors widen by 2.4 to 3.6 ps from 10 to 499.2 MHz, and the model by as much within
0.84 ps, so what is left inside the circuit is at most 0.84 ps over rate and 0.86 ps over a burst.
The rest is the coupling's pedestal, which the model shares. Before the NAND's bleed (CI run of
1a1fa0a, tt, code 4) the transistors went from 243 ps at 10 MHz to 265 ps at 499.2 MHz. The
model's constant offset of 1 to 6 ps is its width error at the band code (Results).

The plot comes from a second run on commit 3598011, which moved its legend beside the axes and
printed the same tables (49.1 CPU minutes, 17 min 14 s of wall time on six cores).

![Width against trigger rate](../figures/width_rate.png)

## Kit warnings

Most runs print "V(i2,c) voltage is greater than specified by vmax" for a few rppd loads (in
the model bench's transistor run at tt, two loads of the core). In the kit's `r3_cmc` source the
parameter vmax (default 9.9e9 V, which the rppd card leaves as it is) appears in two `$warning`
conditions and in no equation, and every warning in the logs we read comes before "Initial
Transient Solution", that is from an iterate of the operating point. One scratch run settled it:
the tt reference run of the model bench (`benches/model_reference.sp` on the header and netlist of
`build/band_model`, tree of b6236e1) with `vmax=1e30` added to a copy of the rppd card printed no
warning and gave traces identical to the last bit on all 32 saved nets. The warning moves no
figure, and nothing in the design causes it.

## The s2d's linear range

The s2d's static fit left its linear range on the lower bound (half the 2 mV sweep step),
because the cross-coupled pair makes the step sharper than any sweep resolves. The linear range is
now fitted together with the pole on the transistor run's edges, with swing, pass gain, threshold
and offset still from the static sweep. At tt (model bench, tree of b6236e1) it settles at
150.5 mV with the pole at 110.4 ps, far from its 0.1 mV floor, and no figure moved: width error
0.181%, peak error 2.25%, band 2.1719 GHz, against 0.181%, 2.26% and 2.1719 GHz before. The fit
still misses the s2d's output by 110.5 mV rms of its 1.2 V swing. That error is in the form, not
in a bound: A - AB regenerates rail to rail faster than one pole allows after its crossing. The
fit weights the zero crossings, which carry the timing, as it does for every block.

## Failures on the way

1. The first fit (waveform least squares only, one pole a block) read 10.8% at tt. The NAND fit
   ran its upper gain onto its bound, and its output rose 52 ps early and fell 6 ps late: one pole
   cannot give both edges, since the lower pair first moves the upper pair's common node. The
   lower-pair pole and the weighted zero crossings brought tt to 6.9%.
2. The driver then narrowed the pulse: the drains were 239 ps wide at half height against 263 ps
   on the transistors. A fit of each drain alone gave a negative capacitance, because the pair's
   transfer over the B2 range is close to a straight line and a tanh with the measured total drop
   squeezes it. Only V(DP) - V(DN) is modelled now, with its own swing and linear range from the
   driver's DC sweep, and the drain balance is fitted on the difference (0.9 mV rms). tt read 1.7%.
3. The s2d as a tanh alone crossed 30 ps early (its rms error was 237 mV of a 1 V swing), because
   A follows the trigger through the transmission gate. The pass term halved the error and moved
   the crossing to 9 ps early; tt reads 1.5%.
4. The planted pull-up fault first stopped the bench instead of moving its figure, because the
   transistor pulse (51 mV) fell below the 75 mV that the pulse measurement asks by default. The
   model bench measures pulses down to 20 mV, so the fault reads as a figure (50.6 mV) and fails
   the row `model_peak`.
5. The width against trim code first carried the middle code's cards to every code, with poles
   scaled by 11 / (7 + code) and gains by the root of it. Fits at codes 0 and 7 (review runs)
   moved the stage pole as about I^-0.75 with the gain nearly fixed, and the scaled model read
   6.6% wide at tt, code 0, and 3.6% narrow at code 7. The record now fits the model at every
   code from a transistor run at that code.
6. The spectrum was resampled at the smallest step of the trace, which ngspice makes 10 fs near
   breakpoints, so each run took a 1.28e8-point FFT and 6 GB. It now uses a fixed grid of 20,000
   points a period, which gave the same band to 0.1 MHz.
7. A stage's settled output sits below the tanh's swing when its gain is finite, and setting the
   swing to the settled level left the model's levels 1 to 2% low. The swing is now fitted near
   the level, which cut the stage fit errors to 3 to 6 mV rms and tt's width error from 1.5% to
   0.4%.
8. The band at the code nearest 250 ps stopped the bench under the planted pull-up fault (CI run
   of 992b9c2). With 5 ohm pull-ups the model's pulse is about 50 mV at every code, below the
   75 mV that a width needs, so the scan found no code and the bench exited before it printed
   the peak, and `model_peak` read no value instead of failing. The bench now leaves the band and
   the burst unmeasured when no code gives a width and still prints the peak, which reads 43.7 to
   63.4 mV at the four corners under the fault (`signoff run signoff/falspur.toml --only faults`
   on d05d824, stopped once the fault's runs had printed).
