# Falspur datasheet

Falspur is an SCL impulse generator for impulse-radio UWB on IHP SG13G2 at 1.2 V. Every rising
edge at TRIG produces one positive differential pulse of about 250 ps at PADP and PADN, and a
falling edge produces none. The supply current is nearly the same whether or not the generator
pulses, so it can share a die with digital circuits.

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

## Operation

TRIG is split into a complementary pair (A, AB) by a CMOS inverter and an always-on transmission
gate, which a weak cross-coupled pair keeps aligned. The input gate converts the pair to SCL
levels twice: shifted 0.24 V below VDD (D, DB) for the lower pair of an SCL NAND, and
VDD-referred (E, EB) for the first of five SCL delay stages. The line ends on the NAND's upper
pair, read inverted (L). After a rising edge both NAND inputs are high for the delay of the line,
so Y is low for that long. Two SCL buffers (500 uA and 1.5 mA) drive a 5.5 mA NMOS pair with
50 ohm rsil pull-ups, AC coupled through 20 pF a side.

Each stage delays by about 0.69 R C, where R is the load that gives a 300 mV swing at the tail
current. The tail current is Iu (7 + code), and a replica loop sets the gate voltage of the PMOS
triode loads (VP) so that the swing of two replica stages equals a 300 mV reference (20 uA through
rppd). Each load has a fixed rppd beside the PMOS, which keeps the swing linear in the tail
current where the PMOS nears saturation. The width therefore moves roughly as 11 / (7 + code) of
its middle-code value, a little less because the input gate, the NAND and the driver are not
trimmed.

## Ports

| port | direction | level | note |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | decoupled inside by 67 pF of cap_cmim |
| VSS | ground | 0 | |
| TRIG | in | CMOS | rising edge fires a pulse |
| IBIAS | in | about 0.5 V | 20 uA into a diode-connected NMOS |
| TRIM2, TRIM1, TRIM0 | in | CMOS, static | tail code, TRIM2 is the MSB |
| PADP, PADN | out | AC coupled | 100 ohm differential antenna port, 200 fF a pad |

## Operating conditions

| condition | value |
|---|---|
| supply at VDD | 1.08 to 1.32 V, fed through 1 nH and 0.5 ohm in every testbench |
| temperature | -40 to 85 C |
| trigger | CMOS, 100 ps edges, 50 ohm source, 50 MHz in the sign-off benches |
| trigger rate | up to 499.2 MHz (rate record, see Width against trigger rate) |
| bias | 20 uA into IBIAS |
| load | 50 ohm and 200 fF from each pad to VSS |
| corners | tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 85 C, passives wcs), ff_cold (ff, 1.32 V, -40 C, passives bcs), ss_cold (ss, 1.08 V, -40 C, passives wcs) |

## Results

The figures come from the CI run of `.ci/run` on a clean clone of commit d05d824 (`signoff run
signoff/falspur.toml`, its `spec/table.md` and `spec/values.csv`), except where another run is
named. The s2d, the core and the driver are all extracted in these runs ("extracted"). Figures
marked "schematic" come from the schematic leaves, and "model" figures from the Verilog-A model
with its parameters fitted at the same corner. The README gives the same rows with the worst
corner of each.

| figure | tt | worst (corner) | requirement | from |
|---|---|---|---|---|
| width after trim | 245.1 ps (code 4) | 245.1 to 255.0 ps over the corners | 250 +- 30 ps | extracted, trim bench |
| width shift under mismatch, 20 seeds | | 11.7 ps (seed 16) | at most 15 ps at tt | extracted, mismatch bench |
| peak amplitude | 246.4 mV | 213.1 mV (ss_cold) | at least 150 mV | extracted, trim bench |
| port edge, slower of 10-90% rise and fall | 124.3 ps (rise 119.2 ps) | 126.9 ps (ss_hot) | at most 135 ps, and 120 ps at tt (project rows) | extracted, trim bench |
| supply disturbance | 2.08 mV | 2.88 mV (ff_cold) | at most 8 mV | extracted, train bench |
| ripple delay shift, 20 mV at 47 MHz | 2.37 ps | 3.80 ps (ss_hot) | at most 10 ps | extracted, ripple bench |
| power | 12.5 mW | | at most 16 mW at tt | extracted, train bench |
| replica loop phase margin, codes 0, 4, 7 | 85.7 deg | 83.3 deg (ff_cold) | at least 55 deg | schematic, loop bench |
| start-up, from 90% of a 1 us ramp of the supply and IBIAS to the replica swing (VDD - REP) within 5% of its final value, TRIG low | 87.1 ns | 87.1 ns (tt) | at most 1000 ns | extracted, startup bench |
| width at the middle code, before trim | 245.1 ps | 219.4 ps (ff_cold) to 271.9 ps (ss_hot) | 250 ps +- 20% (stretch) | extracted, trim bench |
| model against transistors, width | 2.12% | 2.56% (ff_cold) | at most 10% | model and extracted, model bench |
| model against transistors, peak | 0.02% | 1.57% (ss_cold) | at most 10% (project row) | model and extracted, model bench |
| -10 dB bandwidth of 64 pulses, at the code nearest 250 ps | 2.47 GHz (code 4) | 2.41 GHz (ff_cold), missed at tt, ss_hot and ff_cold | at least 2.5 GHz (stretch) | model, model bench |
| width memory over a 499.2 MHz burst after 60 ns idle, transistors less model | 0.53 ps | 0.84 ps (ss_hot) | at most 10 ps, and 5 ps at tt (project rows) | extracted and model, model bench |
| least VDS - VDSAT, code 7, supply 20 mV low | 24.1 mV | 13.9 mV (ss_hot) | at least 10 mV (project row) | schematic, headroom bench |
| driver alone, peak | 251.2 mV | 211.0 mV (ss_cold) | at least 150 mV (project row) | extracted with wire resistance, `signoff/driver.toml` |
| s2d charge an edge | 51.2 fC | 61.0 fC (ff_cold) | at most 100 fC (project row) | extracted, `signoff/s2d.toml` |
| timing jitter of the delay line | 1.9 ps rms | 4.4 ps rms (ss_cold) | none | estimate from `.noise` at the balanced point, an upper bound (`make jitter` on commit cb2ff6f, jitter notes) |
| area | 71,082 um2 | | reported only | core 28,655, driver 42,349, s2d 78 um2, without the decap |

The jitter figure is the stationary noise of the line held at its balanced point, read through
the slope of its output crossing, because ngspice has no periodic noise analysis. The same runs
give 0.18 to 0.23 ps rms for one stage on its own.

After a supply ramp faster than the start-up bench's 1 us, VP has to slew down from VDD, so the
first pulses are missing or too wide for longer than the start-up figure (replica bias notes,
Start-up).

## Trim procedure

The width falls as the code rises, roughly as the tail current to the power 0.7, that is as
(7 + code)^-0.7. Run the procedure at 1.2 V and 27 C. For each part:

1. Set the middle code (TRIM2 high, TRIM1 and TRIM0 low) and measure the width at half peak.
2. Scale that width by ((7 + 4) / (7 + code))^0.7 for every code, and measure the code whose
   scaled width lies nearest 250 ps (nothing more to measure if that is the middle code).
3. Take the neighbour on the far side of 250 ps: one code up if the width is above 250 ps,
   otherwise one code down. Measure it unless it has been measured, or the code's own error is
   at most 0.3 of the step that the law predicts to the neighbour. Repeat from the neighbour
   while it lies on the same side.
4. Keep the measured code whose width lies nearest 250 ps, the lower code on a tie.

For example, a middle width of 219.4 ps (the trim bench at ff_cold) scales to 252.5 ps at
code 2, and code 2 then measures 248.9 ps. The law puts code 3 17.9 ps lower, so code 3 cannot be
nearer and is not measured.

The code is a static pin, so the width then follows supply and temperature, and a code found at
one end of their ranges fails the 220 to 280 ps range at the other end (too wide at 1.08 V and
85 C after a trim at 1.32 V and -40 C, and too narrow the other way round).

The trim bench runs exactly this search with two triggers a code, at each corner's own supply and
temperature, where the pulse-width row is judged. In the CI run of d05d824 it selects code 4 at
tt, 5 at ss_hot, 2 at ff_cold and 5 at ss_cold. The width at every code and corner below comes
from `make model-records` on commit cb2ff6f, the transistor width from a run at each code, four
triggers with the first left out.

| code | tt (ps) | ss_hot (ps) | ff_cold (ps) | ss_cold (ps) |
|---|---|---|---|---|
| 0 | 334.4 | 383.9 | 292.6 | 394.1 |
| 1 | 304.6 | 346.2 | 268.4 | 352.0 |
| 2 | 280.8 | 316.4 | 248.8 | 319.1 |
| 3 | 261.3 | 292.1 | 232.8 | 292.5 |
| 4 | 245.1 | 271.9 | 219.4 | 270.4 |
| 5 | 231.4 | 255.0 | 208.1 | 251.7 |
| 6 | 219.6 | 240.6 | 198.3 | 235.7 |
| 7 | 209.5 | 228.2 | 189.8 | 221.7 |

Taking each step as the width change over the narrower width, it is 9 to 12% between codes 0
and 1 and 4.5 to 6.3% between codes 6 and 7. Around the selected codes a step is 6 to 8%, so the
best code lies within 3 to 4% of 250 ps, and every corner keeps at least two codes of room on
both sides of its selection.

## Curves

### Pulse at the four corners

![Trimmed pulse at the four corners](figures/pulse_corners.png)

V(PADP) - V(PADN) after the second trigger edge at the selected code, all blocks extracted
(`make pulse-corners` on commit cb2ff6f): 245.1 ps and 246.4 mV at tt (code 4), 255.0 ps and
261.4 mV at ss_hot (code 5), 248.9 ps and 214.8 mV at ff_cold (code 2), 251.7 ps and 213.1 mV at
ss_cold (code 5).

### Spectrum

![Spectrum of 64 model pulses at tt](figures/spectrum_tt.png)

Line spectrum of 64 model pulses at 50 MHz, tt, at the code whose model width is nearest 250 ps
(code 4, 250.2 ps), with the -10 dB points marked (`make model-records` on commit cb2ff6f, whose
cells and benches are those of the CI run of d05d824). The band runs from the first line (the port
is AC coupled) to 2.52 GHz, 2.47 GHz wide. A Gaussian pulse of 250 ps at half peak is 10 dB down
at 2.27 GHz, and a trapezoid of the same width with 120 ps edges at 2.65 GHz.
64 transistor pulses at the same code give 2.51 GHz (`make band-record` on commit cb2ff6f), but
their pulse is 245.1 ps wide, 5 ps narrower than the model's.

### Width against trim code

![Width against trim code](figures/width_code.png)

Model width (lines) and extracted transistor width (squares) at every code, the model fitted at
each code and corner (`make model-records` on commit cb2ff6f). The shaded band is 250 +- 30 ps.
The model reads 0.8 to 10.2 ps wide, at most 2.7%, and picks the trim bench's code at every
corner.

### Untrimmed width against temperature

![Width at code 4 against temperature](figures/width_temperature.png)

Middle code, tt, 1.2 V, all blocks extracted (`make width-temperature` on commit cb2ff6f):
242.3 ps at -40 C to 254.5 ps at 85 C, with the peak from 220.4 to 256.3 mV.

### Width against trigger rate

![Width against trigger rate](figures/width_rate.png)

Width at each corner's trimmed code against trigger rate, extracted transistors (squares) beside
the model (lines), from 10 MHz to 499.2 MHz (`make rate-record` on commit 3598011, which printed
the same table as on cb2ff6f). The
transistors widen by 2.4 to 3.6 ps up to 499.2 MHz, and over a burst of 32 pulses at 499.2 MHz
after 60 ns idle by 2.3 to 3.6 ps. The model, which keeps the port's AC coupling and no other
memory, widens by the same within 0.9 ps, so nearly all of it is the coupling's pedestal. The
model reads 1 to 6 ps wide at every rate, which is its width error at the trimmed code.

## Layout

![Core layout](figures/core_layout.png) ![Driver layout](figures/driver_layout.png)

The core (input gate, delay line, replicas, NAND and replica bias) is 155.5 x 184.2 um, the
driver 149.2 x 283.8 um and the s2d 8.1 x 9.6 um, drawn by `layout/core.py`, `layout/driver.py`
and `layout/s2d.py` (`make layout-figure`). There is no top-level layout, and the supply decap
(8 x 75 um MIM squares) is not drawn.

## Limits of this release

- The wires between the blocks and the supply decap are schematic estimates (no top-level
  layout).
- The port's 10-90% fall at tt is 124.3 ps against the 120 ps aimed at, with the rise at
  119.2 ps. Every corner holds 135 ps (126.9 ps worst, ss_hot).
- The -10 dB bandwidth (stretch) is 2.41 to 2.47 GHz at tt, ss_hot and ff_cold and 2.59 GHz at
  ss_cold, from the model at the code nearest 250 ps. The trailing edge from the last delay stage
  limits it (edge notes, NAND output).
- The width sigma under mismatch is 5.76 ps over 100 seeds (`make mismatch100` on commit
  cb2ff6f), and one seed in 100 shifts the width by 16.3 ps, over the 15 ps that the 20-seed row
  holds. The 20-seed row is met with 11.7 ps.
- At the fast, hot, low-supply crossing (ff, 1.08 V, 85 C) the output pair's conducting device
  was 14.9 mV into triode at code 7, and at the slow, cold, low-supply crossing the peak was
  157.9 mV (driver layout notes). Neither crossing was run again after the driver and the NAND
  were resized.
- The least stack margin is the NAND lower pair's 13.9 mV at ss_hot and code 7, with the supply
  20 mV low.
- The model agrees with the transistors within 2.6% in width and 1.6% in peak at 50 MHz, the
  middle code and every corner (CI run of d05d824), and within 2.7% at every code (`make
  model-records` on commit cb2ff6f). It reads 1 to 6 ps wide, and it follows the transistors'
  width against rate within 0.9 ps.
- The jitter figure is an estimate from `.noise` at the balanced point, not a simulated jitter
  (jitter notes).
