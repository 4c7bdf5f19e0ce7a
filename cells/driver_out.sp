* Driver output: 5.5 mA pair with 50 ohm pull-ups
.subckt driver_out INP INN DP DN IDRV VDD VSS

* output pair, 2.5 times the second pre-stage pair
* 80 um switches fully on the 400 mV of B2 and loads B2 with two thirds of the 120 um pair.
* Fingers of 2.5 um keep the middle of the A B B A row DN only across the pull-up via field, and
* each in-row drain strap under 0.6 mA.
xm1 DP INP CS VSS sg13_lv_nmos w=80u l=0.13u ng=32
xm2 DN INN CS VSS sg13_lv_nmos w=80u l=0.13u ng=32

* tail mirror, 110 fingers of the IDRV diode, 5.5 mA
* A fully switched pair turns 5.5 mA into about 200 mV or more at every corner, so the 1 mA below
* the old 6.5 mA goes to the pre-stages.
* The tail fingers must stay 5 um like the diode's: 24 fingers of 25 um give 8.8 mA, not 5.9 mA.
xd IDRV IDRV VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1
xt CS IDRV VSS VSS sg13_lv_nmos w=550u l=0.5u ng=110

* 50 ohm pull-ups, 1.2 mA/um when on
xrp DP VDD VSS rsil w=5u l=34.55u b=0
xrn DN VDD VSS rsil w=5u l=34.55u b=0
.ends driver_out
