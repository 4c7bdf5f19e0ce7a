* Falspur start-up: supply and bias ramp from zero with the trigger held low
.include benches/fixture.inc
.param code=4

vsup vext 0 pwl(0 0 1u {vdd})
ibias vext IBIAS pwl(0 0 1u 20u)
vtrig trigsrc 0 0

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vext) v(vdd) v(xdut.rep) v(xdut.vp)
tran 1n 3u uic
let rep = v(xdut.rep)
set wr_vecnames
set wr_singlescale
option numdgt=7
wrdata startup.dat v(vext) v(vdd) v(rep) v(xdut.vp)
.endc
.end
