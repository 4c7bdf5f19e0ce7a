* Falspur train: 18 trigger periods at 50 MHz
.include benches/fixture.inc

vsup vext 0 {vdd}
ibias vext IBIAS 20u
vtrig trigsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

.include benches/grid_10ps.inc
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(trigsrc) v(padp) v(padn) v(vdd) v(vext) i(vsup)
tran 2p 365n 0 50p
rusage all
let vdiff = v(padp) - v(padn)
let pext = -v(vext) * i(vsup)
set wr_vecnames
set wr_singlescale
option numdgt=7
wrdata train.dat v(trigsrc) vdiff v(vdd) pext
.endc
