* Falspur pulses: two triggers at one code, for the trim search and mismatch
* The first pulse, 2 to 8 ps narrower than those that follow it, is left out, so the run ends
* one measurement window after the second edge.
.include benches/fixture.inc

vsup vext 0 {vdd}
ibias vext IBIAS 20u
vtrig trigsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

.include benches/grid_10ps.inc
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(trigsrc) v(padp) v(padn)
tran 2p 31n 0 50p
rusage all
let vdiff = v(padp) - v(padn)
set wr_vecnames
set wr_singlescale
option numdgt=7
wrdata width.dat v(trigsrc) vdiff
.endc
