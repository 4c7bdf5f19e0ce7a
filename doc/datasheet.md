# Falspur datasheet

Falspur is an SCL impulse generator for impulse-radio UWB on IHP SG13G2 at 1.2 V. Every rising
edge at TRIG produces one positive differential pulse of about 250 ps at PADP and PADN, and a
falling edge produces none. The supply current is nearly the same whether or not the generator
pulses, so it can share a die with digital circuits.

## Operation

TRIG is split into a complementary pair (A, AB) by a CMOS inverter and an always-on transmission
gate, which a weak cross-coupled pair keeps aligned. The input gate converts the pair to SCL
levels twice: shifted 0.23 V below VDD (D, DB) for the lower pair of an SCL NAND, and
VDD-referred (E, EB) for the first of five SCL delay stages. The line ends on the NAND's upper
pair, read inverted (L). After a rising edge both NAND inputs are high for the delay of the line,
so Y is low for that long. Two SCL buffers (375 and 900 uA) drive a 6 mA NMOS pair with 50 ohm
rsil pull-ups, AC coupled through 20 pF a side.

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

## Trim procedure

The width falls as the code rises. For each part:

1. Set the middle code (TRIM2 high, TRIM1 and TRIM0 low) and measure the width at half peak.
2. If the width is above 250 ps, try code 6, otherwise code 2.
3. If that width is above 250 ps, go one code up, otherwise one code down, and measure again.
4. Keep the code whose width lies nearest 250 ps. If code 1 is still narrower than 250 ps, try
   code 0 as well.

The trim bench runs exactly this search with two triggers a code, measuring the second pulse.
On the extracted core the search ends at code 3 at tt, 5 at ss_hot, 2 at ff_cold and 4 at ss_cold
(CI run of commit c71abe2, `trim` bench). The middle code gives 240.3, 263.3, 217.1 and 251.1 ps
there.

## Results

Extracted core with the s2d and the driver on schematic transistors, from the CI run of commit
c71abe2. The README gives the table of every row with its worst corner.

| figure | tt | worst corner | requirement |
|---|---|---|---|
| width after trim | 255.4 ps (code 3) | 245.5 ps (ff_cold, code 2) | 250 +- 30 ps |
| peak amplitude | 221.4 mV | 185.9 mV (ff_cold, code 2) | at least 150 mV |
| power | 12.1 mW | | at most 16 mW at tt |
| supply disturbance | 1.94 mV | 2.71 mV (ff_cold) | at most 8 mV |
| ripple delay shift | 1.42 ps | 3.82 ps (ss_cold) | at most 10 ps |

The core is 157.3 x 180.0 um (28,319 um2).

## Limits of this release

The core is drawn and every binding row that the specification holds on extracted transistors is
judged on the extracted core, with the s2d and the driver on schematic transistors. The Verilog-A
model is not built yet, so the model_agreement and bandwidth rows are not measured. The pending
list names what is open.
