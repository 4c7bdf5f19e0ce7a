# Re-centring the schematic

The first circuit missed two rows (ripple_delay 11.25 ps at ss_cold, width_mismatch 17.4 ps) and
left little room for extraction. This note keeps each change, its cause and the runs that showed
it. Unless a row says otherwise, the figures come from single runs of the project's decks
(`benches/pulses.sp`, `ripple.sp`, `levels.sp`, `headroom.sp`) on schematic copies of the cells at
the middle code, with the kit's models at the named corner, one ngspice thread each. Those
copies were scratch files, so each row names the change it measured.

## Ripple at ss_cold

At ss_cold the PMOS loads sat at the edge of saturation (VSD 19 to 25 mV below VDSAT), so their
output conductance was half of tt's. The tail current follows VDD through its VDS and through
VN, and a saturated load turns that into swing: 47 MHz on the supply moved the replica swing by
53 mV peak-to-peak and the line delay with it. The loop gain at 47 MHz is well below one, so
the loop cannot hold it.

We put an rppd beside each PMOS load. Its current is the swing over its resistance, which the
loop holds, so about 85 uA of every stage's current no longer depends on the PMOS, and the
output resistance at the low level is at most the rppd's. Longer tails alone did less.

| ss_cold, code 4, 20 mV at 47 MHz | replica swing p-p | VP - VDD p-p | VN p-p | ripple delay p-p |
|---|---|---|---|---|
| first circuit | 53.4 mV | 5.3 mV | 3.1 mV | 11.25 ps |
| tails 2 um long, VN decap 5.4 pF | | | | 6.3 ps |
| rppd beside 2.4 um PMOS loads | 22.2 mV | 2.1 mV | 2.3 mV | 0.89 to 1.09 ps |
| rppd and 2 um tails | | | | 1.39 ps |
| as committed (6 um PMOS, 200 uA tails) | | | | 2.23 ps (code 0: 1.67, ss_hot code 7: 0.72) |

Note that the rppd does not move the PMOS out of saturation. At low codes the PMOS carries
little current and sits further into saturation, and the resistor holds the swing there.

The first rppd loads left the PMOS so narrow that at ss_hot and code 7 VP fell to 30 mV, the
OTA output device went into triode and the loop had no gain left (a swing 17% above its
reference). The PMOS loads are now 6 um (a stage at 200 uA), so the headroom bench, which now
probes that device, gives it 11 mV of margin at ss_hot, code 7 and 1.06 V.

## Stage 1 level

Stage 1 took the shifted levels of D, so its tail ran at 0.21 V of VDS against 0.38 V in the other
stages. The kit's NMOS has a poor output resistance even with long channels:

| VDS (V), ss, -40 C, VGS 0.403 V | 0.15 | 0.20 | 0.25 | 0.30 | 0.40 | 0.60 |
|---|---|---|---|---|---|---|
| 45/1 um, uA | 61.0 | 63.7 | 66.3 | 68.9 | 73.8 | 82.7 |
| 90/2 um, uA | 129.6 | 133.7 | 137.5 | 141.0 | 147.6 | 159.3 |
| 180/4 um, uA | 178.7 | 183.4 | 187.3 | 190.9 | 197.7 | 209.2 |

So stage 1 carried 8% less current than the replica and its low level sat 42.7 mV (tt) and 79 mV
(ss_cold) off the replica's. A second CMOS-driven pair in the input gate now gives stage 1
VDD-referred levels (E, EB), and D drives only the NAND lower pair. The levels bench then reads
1.35 mV at tt and 0.24 mV at ss_cold, and the project row `level_offset` holds it at every
corner.

## Trim range

The first law, I = Iu (12 + code), spent codes 1 to 6 on the schematic corners alone. The law is
now I = Iu (7 + code): 14 units always on and 2, 4 and 8 switched units, which gives 0.64 to
1.27 times the middle-code current. The turn-round into the VN diode is 1:5.5, and its diode is
24 um wide, because a 16 um diode at 35 uA left the trim units out of saturation at ss_hot and
code 7 (-12 mV).

## Extraction

The first drawing of the core made the line 55% slower than the schematic (five stages D to L
at ss_cold, 229.9 ps schematic and 357.5 ps extracted). The wiring added about 12 fF to every
stage output, 3.8 fF of it coupling to the complementary output, and the finger split another
7%. A full pulse run at tt read 314 ps at code 4 and 261 ps at code 7 on that core, and ss_hot
read 325 ps at code 7, beyond the 280 ps limit. The stage tails now run a third above the VN
diode (200 uA at the middle code) with loads to match, and the core was drawn again for less
wiring (see the layout notes).

## Driver amplitude

At ff_cold the cold rsil is lowest and the peak fell to 165 mV on the schematic at code 4. The
output tail is now 6 mA (120 fingers of the IDRV diode), which gave 188 mV there, for 1.2 mW more.

## Headroom after the finger change

Fewer, wider fingers on the input gate tails (5 um against the 1 um VNF diode fingers) raised
their VDSAT, and the headroom bench read -46.7 mV at ss_hot. The tails are on 2 um fingers now,
matched to the VNF diode, and the input gate pair is 6 um, which gave 8.6 mV and then more.

## Crossings

Each block's shortest bench was run once, outside CI, at the crossings that the specification's
ranges allow, on the drawn core as committed: `signoff sim` with a scratch configuration that
includes `signoff/falspur.toml` and adds six corners, for the trim (input gate, line, NAND, s2d and
driver on the whole circuit), loop and start-up (replica bias), headroom and levels benches. The
four locked corners ran in the same call.

| corner | process, supply, temperature, passives | width after trim (code) | peak | phase margin | start-up | headroom | level offset |
|---|---|---|---|---|---|---|---|
| tt | tt, 1.20 V, 27 C, typ | 255.4 ps (3) | 221.4 mV | 85.8 deg | 86.5 ns | 50.4 mV | 1.97 mV |
| ss_hot | ss, 1.08 V, 85 C, wcs | 248.0 ps (5) | 245.7 mV | 87.1 deg | 58.0 ns | 29.8 mV | 1.29 mV |
| ff_cold | ff, 1.32 V, -40 C, bcs | 245.5 ps (2) | 186.0 mV | 83.4 deg | 83.6 ns | 60.8 mV | 2.15 mV |
| ss_cold | ss, 1.08 V, -40 C, wcs | 251.1 ps (4) | 218.2 mV | 84.5 deg | 63.3 ns | 55.5 mV | 0.15 mV |
| ff_hot_low | ff, 1.08 V, 85 C, wcs | 248.7 ps (5) | 255.6 mV | 86.0 deg | 113.6 ns | 8.3 mV | 3.09 mV |
| ss_cold_bcs_low | ss, 1.08 V, -40 C, bcs | 245.4 ps (3) | 162.9 mV | 85.6 deg | 11.5 ns | 34.1 mV | 0.81 mV |
| ss_cold_bcs_high | ss, 1.32 V, -40 C, bcs | 247.7 ps (2) | 183.0 mV | 84.9 deg | 76.2 ns | 56.9 mV | 0.71 mV |
| ff_cold_wcs_low | ff, 1.08 V, -40 C, wcs | 245.3 ps (4) | 233.8 mV | 83.2 deg | 87.9 ns | 71.6 mV | 0.35 mV |
| ff_cold_wcs_high | ff, 1.32 V, -40 C, wcs | 245.3 ps (3) | 260.2 mV | 82.6 deg | 90.3 ns | 99.1 mV | 0.44 mV |
| ss_hot_bcs_high | ss, 1.32 V, 85 C, bcs | 254.0 ps (3) | 185.5 mV | 87.6 deg | 73.8 ns | 26.9 mV | 5.28 mV |

Every block works at every crossing and every row holds. The trimmed codes run from 2 to 5, so
one code is left at each end for mismatch. The peak is lowest where the cold rsil at bcs meets a
slow, low supply (162.9 mV at ss_cold_bcs_low). That is 8.6% above the specification's 150 mV but
below the 180 mV that we aimed at for room, so it is the next figure to raise. Each mA more of
output tail gave about 24 mV at ff_cold on the schematic and costs 1.2 mW. The least headroom is
the driver's output pair at ff_hot_low (8.3 mV), where the hot rsil at wcs drops the most.
