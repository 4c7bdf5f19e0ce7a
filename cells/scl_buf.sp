* SCL buffer stage: delay line, replica and driver pre-stages
.subckt scl_buf INP INN OUTP OUTN VP VN VDD VSS

* switching pair
* Wide so that stage 1, driven at the shifted levels of D, keeps its tail out of triode at ss_cold.
* Its gate load also sets the stage delay near 55 ps at the middle code.
xm1 OUTN INP CS VSS sg13_lv_nmos w=16u l=0.13u ng=8
xm2 OUTP INN CS VSS sg13_lv_nmos w=16u l=0.13u ng=8

* triode loads on VP
* Reaches 300 mV at 178 uA with VP near 0.1 V at ss_cold and 1.06 V, code 7.
xl1 OUTN VP VDD VDD sg13_lv_pmos w=2.8u l=0.13u ng=2
xl2 OUTP VP VDD VDD sg13_lv_pmos w=2.8u l=0.13u ng=2

* tail, 15 units of the VN reference
xt CS VN VSS VSS sg13_lv_nmos w=15u l=0.5u ng=15

* estimated wire load
cw1 OUTP VSS 4f
cw2 OUTN VSS 4f
.ends scl_buf
