* SCL input gate with level shift
.subckt ingate A AB D DB E EB VNF VDD VSS

* shift resistor, 300 uA makes VS = 0.24 V
* The NAND's 32 um upper pair sets CU lower than the old 48 um pair did, so D sits 13 mV lower to
* split the stack between the NAND's lower pair and its tail (14 and 15 mV at ss, 85 C, code 7).
xrs VDD S VSS rppd w=2u l=5.95u b=0

* loads, 300 uA makes the 0.3 V swing
* Half the stage resistance: D carries the wide NAND lower pair, and its rise starts the pulse.
xr1 S DB VSS rppd w=1u l=3.8u b=0
xr2 S D VSS rppd w=1u l=3.8u b=0

* pair on CMOS levels
* Small devices: the CMOS drive switches them fully at any corner. 6 um leaves the
* tail 0.3 V of VDS at ss, 85 C and code 7.
xm1 DB A CS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xm2 D AB CS VSS sg13_lv_nmos w=6u l=0.13u ng=2

* fixed tail, 15 VNF units
xt CS VNF VSS VSS sg13_lv_nmos w=30u l=0.5u ng=15

* unshifted pair for the first delay stage
* Stage 1 on the shifted D levels ran its tail at 0.2 V of VDS and 8% below the replica's
* current, so it gets VDD-referred levels of its own. 120 uA into 2.5 kohm makes 0.3 V.
* The slower E edge adds 15 ps to the delay. It gives back the width that the lighter NAND upper
* pair took off L, so that the trim stays at code 4 at tt, where the driver runs faster than at 3.
xr3 VDD EB VSS rppd w=1u l=10u b=0
xr4 VDD E VSS rppd w=1u l=10u b=0
xm3 EB A CE VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm4 E AB CE VSS sg13_lv_nmos w=4u l=0.13u ng=2
xt2 CE VNF VSS VSS sg13_lv_nmos w=12u l=0.5u ng=6

.ends ingate
