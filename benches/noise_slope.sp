* Falspur line crossing slope: two triggers at one code
.include benches/fixture.inc

vsup vext 0 {vdd}
ibias vext IBIAS 20u
vtrig trigsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

* step grid
* An idle pulse source puts a breakpoint every 2 ps from just before the second trigger edge
* to the end of the run, so the line crossing after it is sampled finely.
vgrid grid 0 pulse(0 0 24.9n 2p 2p 2p 8p)
rgrid grid 0 1meg

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(trigsrc) v(xdut.xcore.l) v(xdut.xcore.lb) v(xdut.xcore.n3p) v(xdut.xcore.n3n)
tran 2p 26.5n 0 20p
set wr_vecnames
set wr_singlescale
option numdgt=7
wrdata slope.dat v(trigsrc) v(xdut.xcore.l) v(xdut.xcore.lb) v(xdut.xcore.n3p) v(xdut.xcore.n3n)
.endc
