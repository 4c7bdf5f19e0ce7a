* Driver first pre-stage: 500 uA, 375 mV swing
.subckt driver_pre1 INP INN OUTP OUTN VP VN VDD VSS

* switching pair
* 12 um, so that Y carries no more than before: at 500 uA and 375 mV a 20 um pair loaded Y with
* 27 fF idle and 37 fF balanced, against 19 and 33 fF for the old stage, and 12 um gives 19 and 22 fF.
* The larger swing buys gain to sharpen the slow Y edge, and 375 mV leaves the pair over 30 mV of
* VDS above VDSAT at ss, 85 C and code 7.
xm1 OUTN INP CS VSS sg13_lv_nmos w=12u l=0.13u ng=6
xm2 OUTP INN CS VSS sg13_lv_nmos w=12u l=0.13u ng=6

* loads, triode PMOS on VP beside a fixed rppd
* 2.0 times the delay stage load: 2.5 times its current at 0.8 times its resistance for 375 mV.
* Four fingers a side, so that the two loads interleave as A B B A rows.
xl1 OUTN VP VDD VDD sg13_lv_pmos w=13.2u l=0.26u ng=4
xl2 OUTP VP VDD VDD sg13_lv_pmos w=13.2u l=0.26u ng=4
xr1 VDD OUTN VSS rppd w=2.66u l=17u b=0
xr2 VDD OUTP VSS rppd w=2.66u l=17u b=0

* tail, 20 units of 25 uA
xt CS VN VSS VSS sg13_lv_nmos w=150u l=1u ng=20
.ends driver_pre1
