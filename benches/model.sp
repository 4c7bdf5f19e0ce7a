* Falspur Verilog-A model at one code, with the trigger and port of the fixture
* The block cards, the supply and the driver's coupling capacitors are written before this
* body by the model bench.
.include benches/port.inc
vsupply VDD 0 {supply}
vtrig trigsrc 0 pulse(0 {vdd} {first} 100p 100p {period/2-100p} {period})
rtrig trigsrc TRIG 50

* input path
ns2d TRIG A AB s2d_block
ndirect A AB D DB input_direct
nline A AB E EB input_line

* delay line, inverted at the last stage
n1 E EB N1P N1N stage1
n2 N1P N1N N2P N2N stage2
n3 N2P N2N N3P N3N stage3
n4 N3P N3N N4P N4N stage4
n5 N4P N4N LB L stage5

* NAND, YB high while both inputs are high
nnand L LB D DB YB Y nand_block

* driver into the coupling capacitors
ndriver Y YB DP DN VDD driver_block

.tran 1p {first + triggers * period} 0 {step}
.control
set num_threads=1
pre_osdi s2d.osdi
pre_osdi scl_stage.osdi
pre_osdi scl_nand.osdi
pre_osdi driver.osdi
run
let vdiff = v(padp) - v(padn)
set wr_vecnames
set wr_singlescale
option numdgt=7
wrdata model.dat v(trigsrc) vdiff v(a) v(ab) v(d) v(db) v(e) v(eb) v(n1p) v(n1n) v(n2p) v(n2n) v(n3p) v(n3n)
+ v(n4p) v(n4n) v(l) v(lb) v(y) v(yb) v(dp) v(dn)
.endc
