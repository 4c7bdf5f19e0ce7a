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
   - stages and input gate pairs: swing from the settled levels, gain and pole by least squares
     of the waveform, driven by the block's own measured input;
   - NAND: swing from the idle level, both gains, the pole and the lower-pair pole;
   - s2d: the pole, with the static transfer from its bench;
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
   taken over the last 64 periods.

The cards of each run, with the rms error of every fit, are written to `model_blocks.spice` in
the run's folder. One run of the bench takes about 2 min 40 s of wall time at tt (the transistor
run is 106 s of it, the model 9 s and the fits a few seconds).

## Results

`make model-records` (the model bench at the four corners in one `signoff sim`, then the
records below), on the working tree after commit e6b3148 with the model added.

| corner | transistor width (ps) | model width (ps) | error | transistor peak (mV) | model peak (mV) | -10 dB band (GHz) |
|---|---|---|---|---|---|---|
| tt | 240.28 | 236.63 | 1.52% | 220.0 | 221.1 | 0.05 to 2.37 |
| ss_hot | 263.29 | 258.92 | 1.66% | 247.3 | 248.4 | 0.05 to 2.20 |
| ff_cold | 217.08 | 218.03 | 0.44% | 183.2 | 186.3 | 0.05 to 2.57 |
| ss_cold | 251.07 | 251.76 | 0.27% | 218.2 | 217.3 | 0.05 to 2.42 |

The fitted pull-up moves with the rsil corner and temperature as expected: 46.3 ohm at tt, 61.2 at
ss_hot (wcs, 85 C), 32.5 at ff_cold (bcs, -40 C) and 43.2 at ss_cold.

### Bandwidth

The stretch row asks for 2.5 GHz at -10 dB and the model gives 2.15 to 2.52 GHz, met at ff_cold
only. The port pulse is close to a Gaussian, and a Gaussian pulse of 250 ps at half peak is 10 dB
down at 2.27 GHz (its spectrum falls as exp(-2 pi^2 sigma^2 f^2), with sigma = 106 ps), so at the
specified width the stretch figure needs edges sharper than a Gaussian's. The widest corner
(ss_hot, 259 ps at the middle code) gives the lowest figure. The band's lower edge is the first
line of the 50 MHz train, because the port is AC coupled and the DC line is left out.

![Spectrum at tt](../figures/spectrum_tt.png)

### Width against trim code

`python3 -m falspur.model codes` reruns the model at every code from each corner's cards. The
trimmed blocks (stages, NAND, driver pre-stages) have their poles scaled by 11 / (7 + code) and
their gains by the root of it, because the loop holds the swing while the tail current is
Iu (7 + code). The input gate, the s2d and the driver output pair keep their cards. The
transistor widths are those of the trim bench's search in `make pulse-corners` (curves notes).

| code | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| 0 | 340.5 | 376.3 | 310.8 | 375.5 |
| 1 | 304.9 | 336.2 | 279.2 (transistors 263.3) | 333.6 |
| 2 | 277.2 (272.96) | 304.7 | 254.4 (245.5) | 300.6 |
| 3 | 254.9 (255.41) | 279.6 | 234.4 | 273.9 |
| 4 | 236.6 (240.30) | 258.9 (263.32) | 218.0 (217.09) | 251.8 (251.10) |
| 5 | 221.5 | 241.8 (247.98) | 204.2 | 233.3 (234.62) |
| 6 | 208.7 | 227.3 (234.58) | 192.5 | 217.6 (220.40) |
| 7 | 197.7 | 215.1 | 182.4 | 204.0 |

Widths in ps, transistor widths in brackets. The model picks the same code as the transistors at
every corner (3, 5, 2 and 4). Its error stays within 3.1% except at ff_cold below the middle code,
where it reads 3.6% and 6.0% wide at codes 2 and 1, because the scaling law takes the whole line as
trimmed while the input gate, the s2d and the driver output are not.

![Width against trim code](../figures/width_code.png)

### Width against trigger rate

RATES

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
