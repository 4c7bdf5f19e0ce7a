* SCL buffer stage: delay line, replica and driver pre-stages
.subckt scl_buf INP INN OUTP OUTN VP VN VDD VSS

* switching pair
xm1 OUTN INP CS VSS sg13_lv_nmos w=14u l=0.13u ng=8
xm2 OUTP INN CS VSS sg13_lv_nmos w=14u l=0.13u ng=8

* loads, triode PMOS on VP beside a fixed rppd
* The rppd carries about 45% of the load conductance at the middle code, so the swing stays
* linear in the tail current where the PMOS alone runs at the edge of saturation (ss, -40 C).
* At 0.26 um the load level mismatch is half that of 0.13 um loads.
xl1 OUTN VP VDD VDD sg13_lv_pmos w=3.2u l=0.26u ng=2
xl2 OUTP VP VDD VDD sg13_lv_pmos w=3.2u l=0.26u ng=2
xr1 VDD OUTN VSS rppd w=1.33u l=17u b=0
xr2 VDD OUTP VSS rppd w=1.33u l=17u b=0

* tail, 8 units of the VN reference, 200 uA at the middle code
* A third more than the VN diode, so that the extracted line keeps its delay near 50 ps a stage.
xt CS VN VSS VSS sg13_lv_nmos w=60u l=1u ng=8
.ends scl_buf
