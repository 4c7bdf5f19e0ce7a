* Falspur ripple: the train with 20 mV at 47 MHz ahead of the package
.include benches/fixture.inc

vsup vext 0 dc {vdd} sin({vdd} 20m 47meg)
ibias vext IBIAS 20u
vtrig trigsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

.include benches/grid_10ps.inc
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(trigsrc) v(padp) v(padn)
tran 2p 365n 0 50p
rusage all
let vdiff = v(padp) - v(padn)
set wr_vecnames
set wr_singlescale
option numdgt=7
wrdata ripple.dat v(trigsrc) vdiff
.endc
