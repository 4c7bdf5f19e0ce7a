* SCL NAND with stacked pairs
.subckt scl_nand L LB D DB Y YB VP VN VDD VSS

* loads on VP, 2.5x a delay stage
xl1 Y VP VDD VDD sg13_lv_pmos w=7u l=0.13u ng=5
xl2 YB VP VDD VDD sg13_lv_pmos w=7u l=0.13u ng=5

* upper pair on the delayed inverse
xm1 Y L CU VSS sg13_lv_nmos w=20u l=0.13u ng=10
xm2 YB LB CU VSS sg13_lv_nmos w=20u l=0.13u ng=10

* lower pair on the shifted direct signal
* Twice the upper pair: its gates sit VS lower and it must keep VGS near 0.6 V at ss_cold.
xm3 CU D CS VSS sg13_lv_nmos w=40u l=0.13u ng=20
xm4 YB DB CS VSS sg13_lv_nmos w=40u l=0.13u ng=20

* tail, 37 units of the VN reference
* The NAND runs at the first driver buffer's current, so that Y sees a fan-out of one.
xt CS VN VSS VSS sg13_lv_nmos w=37.5u l=0.5u ng=37

* estimated wire load
cw1 Y VSS 5f
cw2 YB VSS 5f
cw3 CU VSS 5f
.ends scl_nand
