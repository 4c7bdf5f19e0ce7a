* Falspur transistors at one code: 65 triggers at 50 MHz for the spectrum record
* The first pulse is settling and is left out by the measurement, as in the model's spectrum.
.include benches/fixture.inc

vsup vext 0 {vdd}
ibias vext IBIAS 20u
vtrig trigsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

.include benches/grid_10ps.inc
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(trigsrc) v(padp) v(padn)
tran 2p 1305n 0 50p
let vdiff = v(padp) - v(padn)
set wr_vecnames
set wr_singlescale
* Ten digits, since steps taken just after a breakpoint late in a long run differ in the
* eighth digit of their time.
option numdgt=10
wrdata band.dat v(trigsrc) vdiff
.endc
