# Bench notes

Every bench feeds the trigger through 50 ohm with 100 ps edges, the supply through 1 nH and
0.5 ohm, 20 uA into IBIAS and the trim code through 1 kohm, and loads each pad with 50 ohm and
200 fF to VSS (the common fixture). The train, ripple and trim benches are command benches: each
first runs the trim search (two triggers a code) and then its own deck at the code found, so every
row is judged at the code the trimmed part would use.

The decks that measure pulses include `benches/grid.inc`, an idle PWL source whose corners make
ngspice step at most 2 ps from each trigger edge to 1.5 ns after it, while the run may take 20 ps
steps between pulses (`tran 2p ... 0 20p`). On the schematic at tt a width run gave 210.47 ps
with the grid and 210.52 ps with 2 ps steps throughout, in 14 s against 25 s, and 20 ps steps
without the grid read 215.26 ps. The first pulse of a run is 2 to 8 ps narrower than the ones
after it, and the second and third agree within 0.01 ps, so a width run has two triggers and
measures the second.

## CPU time

### Extracted core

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
