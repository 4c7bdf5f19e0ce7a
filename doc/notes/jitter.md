# Delay line jitter estimate

The pulse ends when the line output L crosses LB, so noise in the line moves the trailing edge of
every pulse. ngspice has no periodic noise analysis and its devices make no noise in a transient,
so we cannot simulate the jitter directly. Instead we hold the line at its balanced point, take the
stationary noise of its output from `.noise`, and divide it by the slope of the same output where
it crosses zero in a normal pulse. Every figure here is such an estimate, not a simulated jitter.

`make jitter` runs the whole estimate on the extracted core at the middle code (4) and at the
four corners, and prints the table below. It writes into `build/jitter/`, one folder per corner.

## How the estimate is made

The noise bench (`benches/noise_line.sp`) places the `core` subcircuit directly, with the supply,
bias, trim and port loads of the common fixture. The driver with its loaded pads sits on Y and YB,
and the supply decap of the top cell is on VDD. A and AB are both held at VDD, so the input gate
gives E = EB and D = DB, and each of the five stages rests at its crossing point. The bench prints
E - EB, D - DB and the differential output of every stage at the operating point, and the run
fails if any of them is more than 2 mV from zero. At all four corners they are below 1 nV.

`.noise` of v(l, lb) then runs from 1 MHz to 100 GHz with 20 points a decade. `falspur/jitter.py`
integrates the power density by trapezoids over that band to give the rms noise, and fails if the
spectrum does not cover the band or if its result differs from ngspice's own integral by more
than 2%. The per-device summary of the same run splits the noise power between the kit's poly
resistors and the MOS devices.

The slope bench (`benches/noise_slope.sp`) is the width deck with two triggers at code 4, on the
same netlist. An idle pulse source puts a breakpoint every 2 ps from just before the second
trigger edge, so the crossing is sampled finely. The slope of V(L) - V(LB) is read at its falling
zero crossing after the second edge, from a parabola through the samples within 5 ps of it. The
estimate is then

    jitter (rms) = v_rms / |slope|

For one stage we take stage 3, because its neighbours are stages like itself. A second `.noise`
run reads v(n3p, n3n), and only the contributions of the stage's own 32 extracted devices are
kept (pair, loads, rppd and tail, found as every device whose channel or resistor body touches
N3P, N3N or the stage's tail node). Their rms is divided by the slope of V(N3P) - V(N3N) at its
rising crossing in the same transient.

The corner headers are written from the tt header of the trim bench and the corner table in
`signoff/falspur.limits.toml`, and they match line for line the headers that signoff writes for
those corners. Each run folder gets a copy of the sign-off run's `.spiceinit`, which loads the kit's OSDI
models, because the rppd and rsil (r3_cmc) do not load without it.

## Resistor check

The jitter figure relies on the kit's poly resistors making thermal noise, so `make jitter` checks
that first with `benches/noise_resistors.sp`. One rppd and one rsil, each 1 um wide and 10 um
long, are fed by a DC current source and nothing else. The source adds no noise and leaves the
node to the resistor, so the node's density must be sqrt(4kTR). R is the node voltage over the
source current at the operating point (10 uA for the rppd, 100 uA for the rsil), and T is the
analysis temperature that ngspice reports (27 C). The target stops if either density is more than
5% from sqrt(4kTR) anywhere from 1 MHz to 100 MHz.

| resistor | R (ohm) | sqrt(4kTR) (nV/rtHz) | worst error, 1 to 100 MHz |
|---|---|---|---|
| rppd 1/10 um | 2639.2 | 6.614 | +0.014% |
| rsil 1/10 um | 77.63 | 1.134 | +0.0005% |

## Results

Code 4, extracted core, as printed by `make jitter` on commit cb2ff6f (cells of the CI run of
d05d824, with the resized NAND and the slower E pair). The slope is that of V(L) - V(LB), and the
noise shares are of the noise power at L.

| corner | line noise (mV rms) | resistors (% of power) | MOS (% of power) | slope (mV/ps) | line jitter estimate (fs rms) | stage 3 jitter estimate (fs rms) |
|---|---|---|---|---|---|---|
| tt | 4.35 | 28 | 72 | -2.28 | 1904 | 211 |
| ss_hot | 6.59 | 29 | 71 | -2.31 | 2859 | 236 |
| ff_cold | 3.14 | 27 | 73 | -2.28 | 1377 | 181 |
| ss_cold | 10.54 | 30 | 70 | -2.39 | 4405 | 183 |

On commit 7228d8f, before the NAND and the E pair were resized, the same target gave 2013, 3033,
1451 and 4789 fs for the line and 209, 234, 179 and 183 fs for stage 3, with slopes near
-1.96 mV/ps. The lighter NAND upper pair makes L faster (a steeper slope), which more than makes
up for its larger noise. The resistor check gave the same figures on both commits.

The stage 3 figures behind the last column were these on commit 7228d8f (not read again on cb2ff6f).

| corner | own noise (mV rms) | slope (mV/ps) |
|---|---|---|
| tt | 0.658 | 3.15 |
| ss_hot | 0.731 | 3.12 |
| ff_cold | 0.571 | 3.19 |
| ss_cold | 0.612 | 3.34 |

The slope at L hardly moves across corners because the tail current comes from the external
20 uA bias and the load capacitance barely changes. Between 13% (ff_cold) and 21% (ss_cold) of the
line's noise power lies below 100 MHz, mostly flicker noise. It is nearly constant over one pulse,
so it moves the width from one pulse to the next.

## Reading the figures

The line figure is an upper bound. At the balanced point every stage amplifies the noise of the
stages before it by its small-signal gain, so the noise at L is mostly that of the input gate and
the first stages, multiplied by the gain of the rest. In the per-device summary at tt on 7228d8f, the E branch
of the input gate gives 69% of the noise power at L, stage 1 gives 12% and stage 5 under 2%. In a
real edge each stage passes through its
linear region in a few tens of picoseconds, and the later stages pass on a timing shift instead of
amplifying a voltage. The corners show this. The line figure grows from 1.38 ps at ff_cold to
4.4 ps at ss_cold (cb2ff6f), where the stages have the most gain (on 7228d8f the noise at L was 3.2
times that at N3, against 1.8 times at ff_cold), while the stage 3 figure stays between 181 and
236 fs and the slope at L hardly changes. Five independent stages like stage 3 would add about
sqrt(5) x 211 fs, or 0.47 ps, at tt. That sum was not simulated, but it is the closer guide to what the line adds.

## What the figure leaves out

- The NAND, the driver, the s2d and the supply. The supply source and the bias and trim sources
  are ideal and silent.
- The start of the pulse. The width jitter is that of the line's crossing against the D edge, so
  the noise of the D branch of the input gate adds to it. Noise of the s2d moves D and E together
  and mostly cancels in the width.
- The state of the NAND at the crossing. At the balanced point D = DB, so the NAND's upper pair
  carries half its tail current, while in a pulse D is high and it carries all of it. Its gate load
  on L and LB differs somewhat between the two.
- Noise below 1 MHz and above 100 GHz, and mismatch, which moves the balanced point of each part.

## Notes on the runs

A `.noise` run on this bench stops with "Too many iterations without convergence" when its input
source has no AC value, so `vina` carries `ac 1`. The input-referred noise is not used.

ngspice 45 prints a total for each OSDI device in the per-device summary that does not match the
sum of that device's own noise sources, while the sources do add up to `onoise_total`. The split
between resistors and MOS, and the stage's own noise, are therefore summed from the sources.

`make jitter` takes about 3 minutes of CPU and 1.5 minutes of wall time on two cores. Most of
it is the slope transient, about 40 s a corner, while the two noise runs take about 3 s.

On commit cb2ff6f `make jitter` first stopped after its own trim run, before any noise run. With
no trim folder of the sign-off output to copy from, it ran the tt trim and copied the netlist
only if `signoff sim` exited 0, and `signoff sim` exits 1 when any row of the bench is missed (here
`port_edge_tt`). The target now ignores that exit code and fails at the copy when the run wrote no
netlist, and `make pulse-corners` and the trim behind `make width-temperature` do the same. The
second run took 3.7 CPU minutes and 2.1 minutes of wall time beside other records.
