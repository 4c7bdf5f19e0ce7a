# Output driver

The driver (`cells/driver.sp`) turns the NAND pulse into a positive differential pulse at the 100 ohm antenna port. Two SCL pre-stages of 2.5x and 6x a delay stage steer a 5 mA NMOS pair. The pair drains are pulled up by 50 ohm rsil resistors and are AC coupled to the pads through 20 pF a side. Because the pads are loaded with 50 ohm each, a fully switched pair gives 5 mA into 25 ohm on each side, or 250 mV differential at most.

The Y side of the chain drives the PADP side of the pair. While Y is low the PADP device is off, so v(PADP) - v(PADN) rises during the pulse. The sign was checked by simulation.

## Changes after these runs

The figures below come from the scratch testbench with the first delay stage (2.8/0.13 um loads,
15/0.5 um tail). The driver has since followed the delay stage: its loads are 2.5 and 6 times the
4.4/0.26 um stage load and its tails 2.5 and 6 times the 45/1 um stage tail. The whole sign-off
run covers the driver as it is now, through the trim, train and ripple benches.

The pre-stages then ran at 375 and 900 uA (2.5 and 6 VN diodes) with an rppd beside each PMOS load,
and the output tail was 6.5 mA (re-centring notes, Driver amplitude, and the driver layout notes,
Peak with the drawn driver). They have since been resized for sharper edges: 500 uA at 375 mV and
1.5 mA at 400 mV, a 12 um first pair, an 80 um output pair and a 5.5 mA tail (driver edge notes). The size table below
is kept as the record of these runs, and the cells give every size with its reason. The driver is drawn by `layout/driver.py` and split into the leaves
`driver_pre1`, `driver_pre2` and `driver_out`, whose devices the headroom bench probes.

## Ports

| Port | Direction | Description |
|------|-----------|-------------|
| Y, YB | in | NAND output, SCL levels (VDD and VDD - 0.3 V), Y low during the pulse |
| PADP, PADN | out | AC-coupled pad nodes |
| VP | in | load gate line from the replica loop |
| VN | in | tail gate line, 15 units make 150 uA |
| IDRV | in | 50 uA sourced into the mirror diode |
| VDD, VSS | supply | |

## Sizes

| Part | Devices | Reason |
|------|---------|--------|
| First pre-stage | pair 20u/0.13u ng=10, loads 7u/0.13u ng=5, tail 37.5u/0.5u ng=37 | 2.5x a delay stage, 375 uA |
| Second pre-stage | pair 48u/0.13u ng=24, loads 16.8u/0.13u ng=12, tail 90u/0.5u ng=90 | 6x a delay stage, 900 uA |
| Output pair | 120u/0.13u ng=24 each | fan-out 2.5 from the second pre-stage |
| Tail mirror | diode 5u/0.5u ng=1, tail 500u/0.5u ng=100 | 100 x 50 uA |
| Pull-ups | rsil w=5u l=34.55u | 50.0 ohm at 27 C, typ |
| Coupling | 3 x cap_cmim 66.6u x 66.6u a side | 20.0 pF a side, typ |

The loads are scaled from the load in `cells/scl_buf.sp` (2.8 um, 2 fingers), so they must follow it if the delay stage changes. The tail of the first stage cannot be 37.5 unit fingers. 37 fingers of 1.01 um give 373 uA against 149 uA for the 15-finger stage tail (2.50x), while 38 unit fingers give 1.3% too much.

Estimated wire loads are 5 fF on the first stage outputs and 20 fF on the pair gates and on the pair drains.

## Testbench

The scratch testbench feeds the supply through 1 nH and 0.5 ohm with 67 pF of cap_cmim decap on the internal VDD. An scl_buf instance stands in for the NAND. Its inputs come from ideal PWL sources at SCL levels with 60 ps edges, which make a 250 ps pulse every 20 ns. VN comes from a 2u/0.5u ng=2 diode fed with 20 uA, and IDRV from a 50 uA source. Each pad is loaded with 50 ohm and 200 fF. The run is `.tran 1p 48n 0 2p` with gear integration and reltol=1e-4.

VP is an ideal source in this testbench. It was set at each corner by a DC sweep, to the value that gives 300 mV on a 150 uA scl_buf.

| Corner | VP (V) |
|--------|--------|
| tt | 0.326 |
| ss_hot | 0.147 |
| ff_cold | 0.507 |
| ss_cold | 0.152 |

Widths are full widths at half peak of the differential signal, with the baseline taken as the median of the 2 ns before the pulse. The input width is that of v(YB) - v(Y) with the driver as load. The supply current is the mean current into the driver VDD pin (the 50 uA of IDRV is not included).

## Results

| Corner | Peak (mV) | Width in (ps) | Width out (ps) | Change | Supply (mA) | Output tail (mA) |
|--------|-----------|---------------|----------------|--------|-------------|------------------|
| tt | 211 | 260 | 234 | -10.0% | 6.40 | 5.09 |
| ss_hot | 223 | 260 | 239 | -8.3% | 5.95 | 4.73 |
| ff_cold | 185 | 261 | 228 | -12.7% | 6.87 | 5.47 |
| ss_cold | 187 | 264 | 223 | -15.7% | 5.71 | 4.54 |

Every corner meets the 150 mV requirement. The internal supply moves by less than 0.8 mV peak-to-peak, and the three pulses of a run agree within 0.02 mV.

The tail has 0.147 V more VDS than VDSAT at ss, -40 C and 1.06 V (0.301 V against 0.154 V). The narrowest margin at nominal supply is 0.133 V at ss_hot.

The signal loses amplitude at every stage, because the pulse is only about three stage time constants long. At tt the differential peak is 544 mV at Y, 517 mV at the first stage, 499 mV at the pair gates (full swing is 618 mV), 240 mV at the drains and 211 mV at the pads.

## Problems met

The first transient gave only 162 mV at tt, with 200 mV and 180 mV swings on the pre-stages. The loads had been scaled from a 3.5 um delay-stage load, while `scl_buf` has 2.8 um loads, so the pre-stage loads were too strong for the VP that sets 300 mV on a delay stage. Scaling from 2.8 um (7 um and 16.8 um) restored the 300 mV swing and raised the peak to 211 mV.

A `meas ... when` on the DC sweep of VP returned a wrong value (0.381 V, which is the swing at VP = 0.35 V, the source's own value). The cause was not pinned down, and VP is now found by interpolating the sweep data written with `wrdata`.

The output width shrinks by more than 10% at the cold corners. The gates of the pair reach only about 80% of the full differential swing within 250 ps, and the pair compresses the part of the pulse near its rest level. The drains therefore cross half peak on the leading edge when the gate difference is near 0 V, about 50 mV later than the gates cross their own half peak. This costs 18 ps at tt and 29 ps at ss_cold, where the pair switches more sharply. The coupling droop costs a further 6 to 8 ps, as shown by a run with ten times the coupling capacitance (242 ps at tt, 229 ps at ss_cold). Pair widths of 80 um and 100 um changed the width by less than 2 ps and lowered the peak, so 120 um was kept. This is still open.

The Y edge is slower than 100 ps when the first pre-stage is the load. With a 1.5 ns pulse at tt, the Y fall (10% to 90%) takes 336 ps and the rise 122 ps. For reference, the same stand-in gives 176/88 ps into one delay stage and 70/52 ps unloaded. The fall is slow because the 150 uA stage must charge the 2.5x pair input, whose source rises with YB, and because the PMOS load is close to saturation near the low level. At ss_cold the fall is 396 ps. No size within the driver can meet 100 ps while the first stage is 2.5x a delay stage. This is open and needs either a stronger NAND output or a relaxed limit.

The tail current moves with the tail VDS, from 4.49 mA at ss_cold and 1.06 V to 5.47 mA at ff_cold, while the diode VDS stays near 0.44 V. A 1 um long mirror (diode 10u/1u ng=2, tail 1000u/1u ng=200) changed this by less than 0.2 mA, so L = 0.5 um was kept. Note that the ff_cold peak depends on this excess. With exactly 5 mA it would be about 170 mV, below the 180 mV aimed for at that corner.
