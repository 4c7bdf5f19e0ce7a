* Falspur driver alone: static transfer of each stage for the model
* Its bias lines and input common mode are held at the levels of the transistor run.
.include benches/port.inc
vsupply VDD 0 {supply}
vvp VP 0 {vp}
vvn VN 0 {vn}
vidrv IDRV 0 {idrv}

* Y and YB about their common mode, V(Y, YB) = V(XD)
vxd XD 0 0
ey Y 0 vol='{common} + v(XD) / 2'
eyb YB 0 vol='{common} - v(XD) / 2'
xdrv Y YB PADP PADN VP VN IDRV VDD 0 driver

.dc vxd -0.5 0.5 1m
.control
set num_threads=1
run
set wr_vecnames
set wr_singlescale
option numdgt=7
wrdata driver.dat v(xd) v(xdrv.b1) v(xdrv.b1b) v(xdrv.b2) v(xdrv.b2b) v(xdrv.dp) v(xdrv.dn)
.endc
