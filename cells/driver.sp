* Output driver: SCL pre-stages and a 6 mA pair into the AC-coupled pads
.subckt driver Y YB PADP PADN VP VN IDRV VDD VSS

* first pre-stage, 2.5 VN diodes, 375 uA
xa1 B1B Y TA VSS sg13_lv_nmos w=20u l=0.13u ng=10
xa2 B1 YB TA VSS sg13_lv_nmos w=20u l=0.13u ng=10
xal1 B1B VP VDD VDD sg13_lv_pmos w=12.4u l=0.26u ng=5
xal2 B1 VP VDD VDD sg13_lv_pmos w=12.4u l=0.26u ng=5
xar1 VDD B1B VSS rppd w=2.5u l=17u b=0
xar2 VDD B1 VSS rppd w=2.5u l=17u b=0
xat TA VN VSS VSS sg13_lv_nmos w=112.5u l=1u ng=15

* second pre-stage, 6 VN diodes, 900 uA
xb1 B2B B1 TB VSS sg13_lv_nmos w=48u l=0.13u ng=24
xb2 B2 B1B TB VSS sg13_lv_nmos w=48u l=0.13u ng=24
xbl1 B2B VP VDD VDD sg13_lv_pmos w=29.7u l=0.26u ng=12
xbl2 B2 VP VDD VDD sg13_lv_pmos w=29.7u l=0.26u ng=12
xbr1 VDD B2B VSS rppd w=6u l=17u b=0
xbr2 VDD B2 VSS rppd w=6u l=17u b=0
xbt TB VN VSS VSS sg13_lv_nmos w=270u l=1u ng=36

* output pair, 2.5x the second pre-stage pair
* B2 follows Y and drives the PADP side, so the pads rise while Y is low.
xo1 DP B2 TO VSS sg13_lv_nmos w=120u l=0.13u ng=24
xo2 DN B2B TO VSS sg13_lv_nmos w=120u l=0.13u ng=24

* tail mirror, 120 fingers of the IDRV diode, 6 mA
* 6 mA rather than 5 keeps the peak near 190 mV at ff_cold, where the cold rsil is lowest.
xod IDRV IDRV VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1
xot TO IDRV VSS VSS sg13_lv_nmos w=600u l=0.5u ng=120

* 50 ohm pull-ups, 1.2 mA/um when on
xrp DP VDD VSS rsil w=5u l=34.55u b=0
xrn DN VDD VSS rsil w=5u l=34.55u b=0

* coupling, 3 x 6.67 pF a side
xcp1 PADP DP cap_cmim w=66.6u l=66.6u
xcp2 PADP DP cap_cmim w=66.6u l=66.6u
xcp3 PADP DP cap_cmim w=66.6u l=66.6u
xcn1 PADN DN cap_cmim w=66.6u l=66.6u
xcn2 PADN DN cap_cmim w=66.6u l=66.6u
xcn3 PADN DN cap_cmim w=66.6u l=66.6u

* estimated wire load
cw1 B1 VSS 5f
cw2 B1B VSS 5f
cw3 B2 VSS 20f
cw4 B2B VSS 20f
cw5 DP VSS 20f
cw6 DN VSS 20f
.ends driver
