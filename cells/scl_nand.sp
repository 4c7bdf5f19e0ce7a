* SCL NAND with stacked pairs
.subckt scl_nand L LB D DB Y YB VP VN VDD VSS

* loads for 375 uA and 0.3 V
xl1 Y VP VDD VDD sg13_lv_pmos w=12.4u l=0.26u ng=5
xl2 YB VP VDD VDD sg13_lv_pmos w=12.4u l=0.26u ng=5
xr1 VDD Y VSS rppd w=2.5u l=17u b=0
xr2 VDD YB VSS rppd w=2.5u l=17u b=0

* upper pair on the delayed inverse
xm1 Y L CU VSS sg13_lv_nmos w=48u l=0.13u ng=12
xm2 YB LB CU VSS sg13_lv_nmos w=48u l=0.13u ng=12

* lower pair on the shifted direct signal
* As wide as the upper pair: the upper pair VGS sets how much of VS the lower pair keeps as VDS.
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
