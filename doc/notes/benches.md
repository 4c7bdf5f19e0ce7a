# Bench notes

Every bench feeds the trigger through 50 ohm with 100 ps edges, the supply through 1 nH and
0.5 ohm, 20 uA into IBIAS and the trim code through 1 kohm, and loads each pad with 50 ohm and
200 fF to VSS (the common fixture). The train, ripple and trim benches are command benches: each
first runs the trim search (four triggers a code) and then its own deck at the code found, so every
row is judged at the code the trimmed part would use.

## CPU time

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
low and the time step grows once the bias has settled. The whole sign-off run takes about
8 minutes on 8 cores.
