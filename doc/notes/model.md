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

1. The whole circuit (extracted core, schematic s2d and driver) runs at the middle code with four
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
   - s2d: the pole, with the static transfer from its bench. The cross-coupled pair makes the
     inverter's step sharper than the 2 mV sweep resolves, so the linear range stops at half
     the sweep step and the pole carries the edge;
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
   `model_peak_agreement`, at most 10%), the -10 dB band, the mean settled swing and pole of
   the five stages and the fitted pull-up.

The cards of each run, with the rms error of every fit, are written to `model_blocks.spice` in
the run's folder. One run of the bench takes about 2 min 40 s of wall time at tt (the transistor
run is 106 s of it, the model 9 s and the fits a few seconds).

## Results

`make model-records` (the model bench at the four corners in one `signoff sim`, then the
records below, which took 19 min of wall time and 78 CPU minutes with six jobs), on the working
tree that was then committed as dbb6be9. The CI run of dbb6be9 printed the same figures for the
model bench.

| corner | transistor width (ps) | model width (ps) | error | transistor peak (mV) | model peak (mV) | error | -10 dB band (GHz) |
|---|---|---|---|---|---|---|---|
| tt | 240.28 | 239.25 | 0.43% | 220.03 | 222.09 | 0.94% | 0.05 to 2.35 |
| ss_hot | 263.29 | 258.71 | 1.74% | 247.32 | 247.59 | 0.11% | 0.05 to 2.20 |
| ff_cold | 217.08 | 216.60 | 0.22% | 183.16 | 184.46 | 0.71% | 0.05 to 2.58 |
| ss_cold | 251.07 | 251.41 | 0.14% | 218.24 | 216.96 | 0.58% | 0.05 to 2.42 |

The fitted pull-up moves with the rsil corner and temperature as expected: 46.3 ohm at tt, 61.2 at
ss_hot (wcs, 85 C), 32.5 at ff_cold (bcs, -40 C) and 43.2 at ss_cold. A review run of an earlier
version of the fits at two crossings of the specification's ranges gave width errors of 0.59% at
ss, -40 C, 1.08 V with the passives at bcs and 2.11% at ff, 85 C, 1.08 V with the passives at bcs.

### Bandwidth

The stretch row asks for 2.5 GHz at -10 dB and the model gives 2.15 to 2.53 GHz, met at ff_cold
only. The port pulse is close to a Gaussian, and a Gaussian pulse of 250 ps at half peak is 10 dB
down at 2.27 GHz (its spectrum falls as exp(-2 pi^2 sigma^2 f^2), with sigma = 106 ps), so at the
specified width the stretch figure needs edges sharper than a Gaussian's. The widest corner
(ss_hot, 259 ps at the middle code) gives the lowest figure. The band's lower edge is the first
line of the 50 MHz train, because the port is AC coupled and the DC line is left out. That line
is about 5 dB down at tt, so the true -10 dB point lies below 50 MHz and the figure understates
the band by up to 0.05 GHz; a 50 MHz train cannot resolve it.

![Spectrum at tt](../figures/spectrum_tt.png)

### Width against trim code

`python3 -m falspur.model codes` runs, for every code and corner, the transistor run and short
benches of the model bench at that code, fits the model there and runs it (32 fits, six at a
time in `make model-records`). Each code gets its own fit because the poles and gains do not
follow the trim law closely enough to carry one code's cards to the others (Failures, item 5).

| code | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| 0 | 319.3, 318.5 | 359.8, 359.0 | 284.6, 284.2 | 362.9, 370.8 |
| 1 | 293.8, 292.5 | 327.6, 324.8 | 263.3, 262.5 | 324.0, 329.6 |
| 2 | 272.9, 271.6 | 302.1, 298.2 | 245.5, 244.6 | 294.3, 297.4 |
| 3 | 255.4, 254.1 | 281.1, 276.7 | 230.3, 229.6 | 270.6, 272.0 |
| 4 | 240.3, 239.2 | 263.3, 258.7 | 217.1, 216.6 | 251.1, 251.4 |
| 5 | 227.1, 226.4 | 248.0, 243.4 | 205.5, 205.3 | 234.6, 234.3 |
| 6 | 215.5, 215.1 | 234.5, 230.2 | 195.2, 195.2 | 220.4, 219.7 |
| 7 | 205.2, 205.0 | 222.7, 218.5 | 186.0, 186.3 | 207.9, 207.1 |

Transistor width, then model width, in ps, four triggers at each code with the first left out.
The model agrees within 2.2% at every code and corner (worst at ss_cold, code 0), and both pick
the same code at each corner: 3 at tt, 5 at ss_hot, 2 at ff_cold and 4 at ss_cold. The transistor
widths at the codes that the trim bench measures are those of the trim bench to 0.1 ps.

![Width against trim code](../figures/width_code.png)

### Width against trigger rate

`python3 -m falspur.model rates` reruns the model at tt and the middle code from 1 MHz to
499.2 MHz, the peak pulse rate of the IEEE 802.15.4 HRP UWB physical layer. Each rate runs enough
periods (40 ns and three more) for the coupling capacitors to settle, and the last three pulses
are measured from a baseline taken 0.3 ns before their trigger edge. Two rates are checked on
the extracted transistors: 50 MHz is the bench's own transistor run, and 499.2 MHz is a train of
24 triggers (`benches/rate.sp`, 2 ps steps), measured in the same way.

| rate (MHz) | model width (ps) | model peak (mV) | transistor width (ps) |
|---|---|---|---|
| 1 to 100 | 239.2 to 239.3 | 222.1 to 222.2 | 240.3 at 50 MHz |
| 200 | 240.0 | 223.2 | |
| 300 | 241.2 | 225.0 | |
| 400 | 242.7 | 227.2 | |
| 499.2 | 244.2 | 229.5 | 259.5 |

The model holds its width within 5 ps up to 499.2 MHz, where the coupling capacitors pull the
baseline down by 26 mV between pulses. The transistors widen by 19 ps there, so the model reads
5.9% narrow at 499.2 MHz against 0.4% at 50 MHz. Half-peak crossings of the transistor pulse at
499.2 MHz come 15.5 ps earlier on the rise and 3.8 ps later on the fall than at 50 MHz, and the
model's 1.6 ps earlier and 3.3 ps later. The difference is in the start of the pulse, which the
D edge sets through the NAND's lower pair. The model's blocks settle within a nanosecond and keep
no memory of the previous trigger, while on the transistors that path still carries the previous
edge 2 ns later. Which node keeps it was not run down. The 50 MHz row `model_agreement` is not
affected, and the datasheet gives the trigger rate limit with this figure.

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
