* SCL buffer stage: delay line, replica and driver pre-stages
.subckt scl_buf INP INN OUTP OUTN VP VN VDD VSS

* switching pair
* Its gate load sets the extracted stage delay near 50 ps at the middle code.
xm1 OUTN INP CS VSS sg13_lv_nmos w=16u l=0.13u ng=8
xm2 OUTP INN CS VSS sg13_lv_nmos w=16u l=0.13u ng=8

* loads, triode PMOS on VP beside a fixed rppd
* The rppd takes a fixed 85 uA, the swing over its resistance, so the swing no longer follows
* the tail current where the PMOS runs at the edge of saturation (ss, -40 C). The PMOS must
* still carry the rest at code 7 and ss, 85 C with the OTA output device above its floor
* (VP near 0.1 V), which sets its width.
* At 0.26 um the load level mismatch is half that of 0.13 um loads.
xl1 OUTN VP VDD VDD sg13_lv_pmos w=6.6u l=0.26u ng=2
xl2 OUTP VP VDD VDD sg13_lv_pmos w=6.6u l=0.26u ng=2
xr1 VDD OUTN VSS rppd w=1.33u l=17u b=0
xr2 VDD OUTP VSS rppd w=1.33u l=17u b=0

* tail, 8 units of the VN reference, 200 uA at the middle code
* A third more than the VN diode, so that the extracted line keeps its delay near 50 ps a stage.
xt CS VN VSS VSS sg13_lv_nmos w=60u l=1u ng=8
.ends scl_buf
