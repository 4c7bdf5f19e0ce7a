* Falspur transistors at one code: four triggers, with the nets of every block kept for the model fits
.include benches/fixture.inc

vsup vext 0 {vdd}
ibias vext IBIAS 20u
vtrig trigsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

.include benches/grid_10ps.inc
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(trigsrc) v(trig) v(vdd) v(padp) v(padn)
+ v(xdut.a) v(xdut.ab) v(xdut.y) v(xdut.yb) v(xdut.vp) v(xdut.vn) v(xdut.idrv)
+ v(xdut.xcore.d) v(xdut.xcore.db) v(xdut.xcore.e) v(xdut.xcore.eb)
+ v(xdut.xcore.n1p) v(xdut.xcore.n1n) v(xdut.xcore.n2p) v(xdut.xcore.n2n)
+ v(xdut.xcore.n3p) v(xdut.xcore.n3n) v(xdut.xcore.n4p) v(xdut.xcore.n4n)
+ v(xdut.xcore.l) v(xdut.xcore.lb)
+ v(xdut.xdrv.b1) v(xdut.xdrv.b1b) v(xdut.xdrv.b2) v(xdut.xdrv.b2b)
+ v(xdut.xdrv.dp) v(xdut.xdrv.dn)
tran 2p 71n 0 20p
let vdiff = v(padp) - v(padn)
set wr_vecnames
set wr_singlescale
option numdgt=7
wrdata reference.dat v(trigsrc) v(trig) v(vdd) vdiff v(padp) v(padn)
+ v(xdut.a) v(xdut.ab) v(xdut.y) v(xdut.yb) v(xdut.vp) v(xdut.vn) v(xdut.idrv)
+ v(xdut.xcore.d) v(xdut.xcore.db) v(xdut.xcore.e) v(xdut.xcore.eb)
+ v(xdut.xcore.n1p) v(xdut.xcore.n1n) v(xdut.xcore.n2p) v(xdut.xcore.n2n)
+ v(xdut.xcore.n3p) v(xdut.xcore.n3n) v(xdut.xcore.n4p) v(xdut.xcore.n4n)
+ v(xdut.xcore.l) v(xdut.xcore.lb)
+ v(xdut.xdrv.b1) v(xdut.xdrv.b1b) v(xdut.xdrv.b2) v(xdut.xdrv.b2b)
+ v(xdut.xdrv.dp) v(xdut.xdrv.dn)
.endc
