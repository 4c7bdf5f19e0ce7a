* SCL NAND with stacked pairs
.subckt scl_nand L LB D DB Y YB VP VN VDD VSS

* loads for 375 uA and 0.35 V
* 1.6 times the delay stage load at 1.9 times its current. The larger swing lets the first driver
* pre-stage switch fully on the middle of the Y edge, and the smaller loads take 25 fF off Y.
* It stops where the upper pair keeps 49 mV of VDS above VDSAT at ss, 85 C and code 7.
xl1 Y VP VDD VDD sg13_lv_pmos w=10.5u l=0.26u ng=5
xl2 YB VP VDD VDD sg13_lv_pmos w=10.5u l=0.26u ng=5
xr1 VDD Y VSS rppd w=2.12u l=17u b=0
xr2 VDD YB VSS rppd w=2.12u l=17u b=0

* upper pair on the delayed inverse
* 32 um, so that L, the slowest node, carries a third less gate. Its VGS sets CU, and a narrower
* pair leaves the lower pair too little VDS (10 mV above VDSAT at ss, 85 C for 32 um, -11 mV for
* 24 um), which the input gate's deeper shift gives back.
xm1 Y L CU VSS sg13_lv_nmos w=32u l=0.13u ng=8
xm2 YB LB CU VSS sg13_lv_nmos w=32u l=0.13u ng=8

* lower pair on the shifted direct signal
* Kept at 48 um: a 32 um pair makes D faster but switches on more of its swing, so the port
* edge gains nothing, and its higher VDSAT costs the stack 13 mV at ss, 85 C.
xm3 CU D CS VSS sg13_lv_nmos w=48u l=0.13u ng=12
xm4 YB DB CS VSS sg13_lv_nmos w=48u l=0.13u ng=12

* tail, 2.5 VN diodes, 375 uA
* The NAND runs at the first driver buffer's current, so that Y sees a fan-out of one.
xt CS VN VSS VSS sg13_lv_nmos w=112.5u l=1u ng=15

* bleed on CU, 20 uA
* With D low nothing draws current from CU, so it drifts up the longer the trigger idles, and the
* lower pair must pull it down before Y can fall. A 6 um copy of the tail holds it one upper pair
* VGS below L or LB whatever the trigger history, settles it within a nanosecond and costs 24 uW.
xb CU VN VSS VSS sg13_lv_nmos w=6u l=1u ng=2

.ends scl_nand
