* Falspur core: input gate, delay line, replica, NAND and bias
.include ingate.sp
.include scl_buf.sp
.include scl_nand.sp
.include replica_bias.sp
.subckt core A AB IBIAS TRIM2 TRIM1 TRIM0 Y YB VP VN IDRV REP VDD VSS

* input gate
xin A AB D DB E EB VNF VDD VSS ingate

* delay line, five stages
* The last stage is read crossed, so L is the delayed inverse of E.
xs1 E EB N1P N1N VP VN VDD VSS scl_buf
xs2 N1P N1N N2P N2N VP VN VDD VSS scl_buf
xs3 N2P N2N N3P N3N VP VN VDD VSS scl_buf
xs4 N3P N3N N4P N4N VP VN VDD VSS scl_buf
xs5 N4P N4N LB L VP VN VDD VSS scl_buf

* NAND
xnand L LB D DB Y YB VP VN VDD VSS scl_nand

* replica, input held fully switched
* Two copies share REP, so the loop holds the mean of two loads and two tails.
xrep1 VDD VSS REPH1 REP VP VN VDD VSS scl_buf
xrep2 VDD VSS REPH2 REP VP VN VDD VSS scl_buf

* bias, trim and swing loop
xbias IBIAS TRIM2 TRIM1 TRIM0 REP VP VN VNF IDRV VDD VSS replica_bias
.ends core
