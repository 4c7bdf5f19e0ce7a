# Falspur datasheet

Falspur is an SCL impulse generator for impulse-radio UWB on IHP SG13G2 at 1.2 V. Every rising
edge at TRIG produces one positive differential pulse of about 250 ps at PADP and PADN, and a
falling edge produces none. The supply current is nearly the same whether or not the generator
pulses, so it can share a die with digital circuits.

## Operation

TRIG is split into a complementary pair (A, AB) by a CMOS inverter and an always-on transmission
gate, which a weak cross-coupled pair keeps aligned. The input gate converts the pair to SCL
levels shifted 0.23 V below VDD (D, DB). D goes straight to the lower pair of an SCL NAND and
through five SCL stages to its upper pair, read inverted (L). After a rising edge both NAND inputs
are high for the delay of the line, so Y is low for that long. Two SCL buffers (2.5 and 6 times
a stage) drive a 5 mA NMOS pair with 50 ohm rsil pull-ups, AC coupled through 20 pF a side.

Each stage delays by about 0.69 R C, where R is the load that gives a 300 mV swing at the tail
current. The tail current is 7.5 uA times (12 + code), and a replica loop sets the gate voltage of
the PMOS triode loads (VP) so that the swing of two replica stages equals a 300 mV reference
(20 uA through rppd). The width therefore moves as 16 / (12 + code) of its middle-code value.

## Ports

| port | direction | level | note |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | decoupled inside by 67 pF of cap_cmim |
| VSS | ground | 0 | |
| TRIG | in | CMOS | rising edge fires a pulse |
| IBIAS | in | about 0.5 V | 20 uA into a diode-connected NMOS |
| TRIM2, TRIM1, TRIM0 | in | CMOS, static | tail code, TRIM2 is the MSB |
| PADP, PADN | out | AC coupled | 100 ohm differential antenna port, 200 fF a pad |

## Trim procedure

The width falls as the code rises, by 5 to 8% a step. For each part:

1. Set the middle code (TRIM2 high, TRIM1 and TRIM0 low) and measure the width at half peak.
2. If the width is above 250 ps, try code 6, otherwise code 2.
3. If that width is above 250 ps, go one code up, otherwise one code down, and measure again.
4. Keep the code whose width lies nearest 250 ps. If code 1 is still narrower than 250 ps, try
   code 0 as well.

The trim bench runs exactly this search with four triggers a code. At tt the search ends at
code 3, at ss_hot at code 6, at ss_cold at code 4 and at ff_cold at code 1 (whole sign-off run, `trim` bench).

## Results

Schematic transistors with estimated wire loads, from the whole sign-off run. The README gives
the table of every row with its worst corner.

| figure | tt | worst corner | requirement |
|---|---|---|---|
| width after trim | 253 ps (code 3) | 255 ps (ss_cold, code 4) | 250 +- 30 ps |
| peak amplitude | 195 mV | 163 mV (ff_cold, code 1) | at least 150 mV |
| power | 10.3 mW | 12.0 mW (ff_cold) | at most 16 mW at tt |

## Limits of this release

The core is not drawn yet, so no figure comes from an extracted layout, and the Verilog-A model is
not built. The pending list names what is open.
