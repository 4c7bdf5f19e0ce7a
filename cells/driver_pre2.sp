* Driver second pre-stage: 1.5 mA, 400 mV swing
.subckt driver_pre2 INP INN OUTP OUTN VP VN VDD VSS

* switching pair
* 32 um, two thirds of the old pair, because B1 sets the trailing edge. The current density is near
* the first pre-stage's, at 2.7 times its width and 3 times its current.
xm1 OUTN INP CS VSS sg13_lv_nmos w=32u l=0.13u ng=16
xm2 OUTP INN CS VSS sg13_lv_nmos w=32u l=0.13u ng=16

* loads, triode PMOS on VP beside a fixed rppd
* 5.6 times the delay stage load: 7.5 times its current at 0.75 times its resistance for 400 mV.
* The 400 mV switches the narrower output pair fully. 450 mV put this pair 58 mV into triode at
* ss, 85 C and code 7.
xl1 OUTN VP VDD VDD sg13_lv_pmos w=37.2u l=0.26u ng=12
xl2 OUTP VP VDD VDD sg13_lv_pmos w=37.2u l=0.26u ng=12
xr1 VDD OUTN VSS rppd w=7.48u l=17u b=0
xr2 VDD OUTP VSS rppd w=7.48u l=17u b=0

* tail, 60 units of 25 uA
xt CS VN VSS VSS sg13_lv_nmos w=450u l=1u ng=60
.ends driver_pre2
