* Replica bias: trimmed and fixed tail gate lines, load gate line and driver current
.subckt replica_bias IBIAS TRIM2 TRIM1 TRIM0 REP VP VN VNF IDRV VDD VSS

* reference diode
* 16 units of 0.75u/12u at 1.25 uA, two a finger, long for 0.4% copies
xref IBIAS IBIAS VSS VSS sg13_lv_nmos w=12u l=12u ng=8

* trim array, I = Iu (7 + code)
* Switched units of 2, 4 and 8 give 0.64 to 1.27 times the middle-code current, so that the
* extracted corners still find a code from 1 to 6.
* 14 units, always on
xu14 DU14 IBIAS VSS VSS sg13_lv_nmos w=10.5u l=12u ng=7
xs14 TSUM VDD DU14 VSS sg13_lv_nmos w=7u l=0.13u ng=2
* 2 units, TRIM0
xu2 DU2 IBIAS VSS VSS sg13_lv_nmos w=1.5u l=12u ng=1
xs2 TSUM TRIM0 DU2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
* 4 units, TRIM1
xu4 DU4 IBIAS VSS VSS sg13_lv_nmos w=3u l=12u ng=2
xs4 TSUM TRIM1 DU4 VSS sg13_lv_nmos w=2u l=0.13u ng=2
* 8 units, TRIM2
xu8 DU8 IBIAS VSS VSS sg13_lv_nmos w=6u l=12u ng=4
xs8 TSUM TRIM2 DU8 VSS sg13_lv_nmos w=4u l=0.13u ng=2

* trimmed tail line
* 1:5.5 turn-round into the VN diode, 13.75 uA a code step there
* Wide, so that the trim units keep 40 mV of saturation margin at code 7, ss, 85 C.
xpsum TSUM TSUM VDD VDD sg13_lv_pmos w=24u l=2u ng=2
xpvn VN TSUM VDD VDD sg13_lv_pmos w=132u l=2u ng=11
* VN diode, 6 units of 7.5u/1u
* Its area sets the common error of every tail: a 4 um2 diode gave 1.9% sigma, 45 um2 gives 1.1%.
xdvn VN VN VSS VSS sg13_lv_nmos w=45u l=1u ng=6
* 5.4 pF, so that VN holds under 47 MHz supply ripple
xcvn VN VSS cap_cmim w=60u l=60u

* fixed lines
* 8 units, 10 uA into a PMOS diode of two 5 uA units
xufix PFIX IBIAS VSS VSS sg13_lv_nmos w=6u l=12u ng=4
xpfix PFIX PFIX VDD VDD sg13_lv_pmos w=8u l=1u ng=1
* 4 PMOS units, 20 uA into the VNF diode
xpvnf VNF PFIX VDD VDD sg13_lv_pmos w=16u l=1u ng=2
xdvnf VNF VNF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
xcvnf VNF VSS cap_cmim w=30u l=30u
* 10 PMOS units, 50 uA out
xpdrv IDRV PFIX VDD VDD sg13_lv_pmos w=40u l=1u ng=5

* swing reference
* 16 units, 20 uA copy
xuref SREF IBIAS VSS VSS sg13_lv_nmos w=12u l=12u ng=8
* 14.6 kohm, 301 mV at tt, 226 um2 for 0.1%
xrsw VDD SREF VSS rppd w=2u l=113u b=0
* Tie the reference to VDD above a few MHz, so that the input pair cannot couple the
* loop signal from REP onto it through the common source node.
xcsref SREF VDD cap_cmim w=25u l=25u

* OTA
* 20 units, 25 uA
xtail CT IBIAS VSS VSS sg13_lv_nmos w=15u l=12u ng=10
* weak inversion, 24 um2 each for 0.38% of the swing
xin1 D1 REP CT VSS sg13_lv_nmos w=24u l=1u ng=6
xin2 D2 SREF CT VSS sg13_lv_nmos w=24u l=1u ng=6
xp1 D1 D1 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4
xp3 VP D1 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4
xp2 D2 D2 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4
xp4 D3 D2 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4
* weak inversion, so that xn4 stays near saturation with VP down to 0.12 V
xn3 D3 D3 VSS VSS sg13_lv_nmos w=24u l=1.5u ng=4
xn4 VP D3 VSS VSS sg13_lv_nmos w=24u l=1.5u ng=4

* dominant pole, 7.35 pF, tail slews it at 3.1 V/us with the +10% cap corner
* To VDD, so that the load VSG holds under supply ripple.
xcvp VP VDD cap_cmim w=70u l=70u
.ends replica_bias
