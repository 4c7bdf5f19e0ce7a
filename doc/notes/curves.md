# Datasheet curves

Both curves are transistor runs of the drawn core, extracted by signoff, with the s2d and the
driver on their schematics. Every run is the two-trigger width deck (`benches/pulses.sp`), and the
figures are those of the pulse that follows the second trigger edge. Width is the differential full
width at half peak of v(PADP) - v(PADN), and peak is its height above the baseline, both from
`falspur.pulses.measure_pulse`.

The figures below come from commit e6b3148. The working tree had no changes in `cells/` or
`layout/`, and `build/gds/core.gds` had been drawn from them. It did hold an uncommitted
`benches/fixture.inc` that moves the trigger resistor and the port loads into `benches/port.inc`
with the same values, and the tt trim gives the same figures with either fixture.

## Trimmed pulse at the corners

`make pulse-corners` runs the trim search at the four corners in one
`signoff sim signoff/falspur.toml trim` call, two corners at a time, into `build/curves/trim`.
The search keeps a width file for every code it tried, and `python3 -m falspur.curves
pulse-corners` plots the one of the code that the corner's `command.log` gives. It stops with an
error when that width differs from the one in `command.log` by more than 0.05 ps, because the file
would then be from another run.

A single `signoff sim` call is used because each call empties its `--out` folder first, and with
it the folders of corners run before.

| corner | code | width (ps) | peak (mV) |
|---|---|---|---|
| tt | 3 | 255.4 | 221.4 |
| ss_hot | 5 | 248.0 | 245.7 |
| ff_cold | 2 | 245.5 | 185.9 |
| ss_cold | 4 | 251.1 | 218.2 |

![Trimmed pulse at each corner](../figures/pulse_corners.png)

The four widths sit within 10 ps of each other after trim. The ff_cold pulse is the lowest and
the earliest, with its peak 481 ps after the trigger edge against 583 ps at ss_hot and 608 ps at
ss_cold.

## Width against temperature

`make width-temperature` runs the width deck at the middle code (code 4), tt and 1.2 V, at six
temperatures. Each deck is built by `falspur.runner.simulate` from the tt header of the trim run
with its `.temp` line replaced, and from the extracted netlist of the same folder
(`build/curves/trim/spec/trim/tt/cells.spice`). Each temperature runs in its own folder under
`build/curves/temperature`, two at a time. The decks read a copy of the sign-off run's
`.spiceinit`, since ngspice needs it for the kit's PSP models and for the bench include paths.

The target takes the tt folder that `make pulse-corners` leaves, so run that first after a change
to the core. When the folder is missing, the target runs the tt trim alone.

| temperature (C) | width (ps) | peak (mV) |
|---|---|---|
| -40 | 233.6 | 206.0 |
| -15 | 234.9 | 213.2 |
| 10 | 237.6 | 218.0 |
| 35 | 241.8 | 220.6 |
| 60 | 247.2 | 221.1 |
| 85 | 253.8 | 219.6 |

![Untrimmed width and peak against temperature](../figures/width_temperature.png)

The untrimmed width rises by 20 ps from -40 to 85 C, faster at the hot end. The trim search at
tt and 27 C gives 240.3 ps at code 4, which lies between the 10 and 35 C rows as expected.

## Run times

On two cores, `make pulse-corners` took 372 s of wall time and 715 s of CPU, and
`make width-temperature` took 206 s of wall time and 389 s of CPU.
