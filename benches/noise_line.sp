* Falspur line noise: the core held at its balanced point
* Both inputs sit at the supply, so E = EB and D = DB, and every line stage rests at its
* crossing point. The supply, bias, trim and port loads are those of the common fixture.

* supply, bias and trim
vsup vext 0 {vdd}
ibias vext IBIAS 20u
.include benches/supply.inc

* supply decap of the top cell
xd1 VDD 0 cap_cmim w=75u l=75u
xd2 VDD 0 cap_cmim w=75u l=75u
xd3 VDD 0 cap_cmim w=75u l=75u
xd4 VDD 0 cap_cmim w=75u l=75u
xd5 VDD 0 cap_cmim w=75u l=75u
xd6 VDD 0 cap_cmim w=75u l=75u
xd7 VDD 0 cap_cmim w=75u l=75u
xd8 VDD 0 cap_cmim w=75u l=75u

* inputs
* The noise run gives up on the operating point when its input source has no AC value, so
* vina carries one. The input noise it reports is not used.
vina A 0 {vdd} ac 1
vinb AB 0 {vdd}

xcore A AB IBIAS TRIM2 TRIM1 TRIM0 Y YB VP VN IDRV REP VDD 0 core
xdrv Y YB PADP PADN VP VN IDRV VDD 0 driver

.include benches/port.inc

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let balance_e = v(xcore.e) - v(xcore.eb)
let balance_d = v(xcore.d) - v(xcore.db)
let balance_n1 = v(xcore.n1p) - v(xcore.n1n)
let balance_n2 = v(xcore.n2p) - v(xcore.n2n)
let balance_n3 = v(xcore.n3p) - v(xcore.n3n)
let balance_n4 = v(xcore.n4p) - v(xcore.n4n)
let balance_l = v(xcore.l) - v(xcore.lb)
print balance_e balance_d balance_n1 balance_n2 balance_n3 balance_n4 balance_l > balance.txt

* line output
set wr_vecnames
set wr_singlescale
option numdgt=7
noise v(xcore.l, xcore.lb) vina dec 20 1meg 100g 1
print all > devices_l.txt
setplot previous
wrdata noise_l.dat onoise_spectrum

* third stage output
noise v(xcore.n3p, xcore.n3n) vina dec 20 1meg 100g 1
print all > devices_n3.txt
.endc
