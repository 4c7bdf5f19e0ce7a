* SCL buffer stage: delay line, replica and driver pre-stages
.subckt scl_buf INP INN OUTP OUTN VP VN VDD VSS

* switching pair
* Wide so that stage 1, driven at the shifted levels of D, keeps its tail out of triode at ss_cold.
* Its gate load also sets the stage delay near 50 ps at the middle code.
xm1 OUTN INP CS VSS sg13_lv_nmos w=12u l=0.13u ng=6
xm2 OUTP INN CS VSS sg13_lv_nmos w=12u l=0.13u ng=6

* triode loads on VP
* Long channel: at 0.13 um the width and length mismatch of the loads moved each
* stage low level by 9 mV (sigma), at 0.26 um by 5 mV.
xl1 OUTN VP VDD VDD sg13_lv_pmos w=4.4u l=0.26u ng=4
xl2 OUTP VP VDD VDD sg13_lv_pmos w=4.4u l=0.26u ng=4

* tail, 15 units of the VN reference
xt CS VN VSS VSS sg13_lv_nmos w=45u l=1u ng=15

* estimated wire load
cw1 OUTP VSS 4f
cw2 OUTN VSS 4f
.ends scl_buf
