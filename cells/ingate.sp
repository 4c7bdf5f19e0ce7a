* SCL input gate with level shift
.subckt ingate A AB D DB VNF VDD VSS

* shift resistor, 300 uA makes VS = 0.23 V
xrs VDD S VSS rppd w=2u l=5.6u b=0

* loads, 300 uA makes the 0.3 V swing
* Half the stage resistance: D carries the NAND lower pair and stage 1, and its rise starts the pulse.
xr1 S DB VSS rppd w=1u l=3.8u b=0
xr2 S D VSS rppd w=1u l=3.8u b=0

* pair on CMOS levels
* Small devices: the CMOS drive switches them fully at any corner.
xm1 DB A CS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm2 D AB CS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* fixed tail, 32 units
xt CS VNF VSS VSS sg13_lv_nmos w=30u l=0.5u ng=30

* estimated wire load
cw1 D VSS 8f
cw2 DB VSS 8f
.ends ingate
