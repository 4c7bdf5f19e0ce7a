* replica bias loop gain, broken at the replica load gate line
.include cells/scl_buf.sp
.include cells/scl_nand.sp
.include cells/driver.sp
.include cells/replica_bias.sp

* supply and bias
vext VEXT 0 {vdd}
lsup VEXT VSUP 1n
rsup VSUP VDD 0.5
vss VSS 0 0
ibias VDD IBIAS 20u

* trim code, swept over 0, 4 and 7 below
.param code=4
vcode2 TRIM2D 0 {vdd*floor(code/4)}
vcode1 TRIM1D 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 TRIM0D 0 {vdd*(code-2*floor(code/2))}
rtrim2 TRIM2D TRIM2 1k
rtrim1 TRIM1D TRIM1 1k
rtrim0 TRIM0D TRIM0 1k

xbias IBIAS TRIM2 TRIM1 TRIM0 REP VP VN VNF IDRV VDD VSS replica_bias

* replica on the broken line
* VPR takes its DC from VP through the inductor and the stimulus through the capacitor.
xrep1 VDD VSS REPH1 REP VPR VN VDD VSS scl_buf
xrep2 VDD VSS REPH2 REP VPR VN VDD VSS scl_buf
* estimated wire loads of the drawn core, which its leaves no longer carry
cwrep1 REPH1 VSS 4f
cwrep2 REP VSS 8f
cwrep3 REPH2 VSS 4f

lbreak VP VPR 1e9
cbreak VPR VINJ 1
vinj VINJ 0 dc 0 ac 1

* other loads on VP, held in one state
* The delay stages, the NAND and the driver buffers are the real cells, so VP carries the load
* gates of the whole circuit, and the driver takes IDRV as it does there.
vsclhi VDD SCLHI 0
vscllo VDD SCLLO 0.3
vshifthi VDD SHIFTHI 0.23
vshiftlo VDD SHIFTLO 0.53
xdelay1 SCLHI SCLLO D1P D1N VP VN VDD VSS scl_buf
xdelay2 SCLHI SCLLO D2P D2N VP VN VDD VSS scl_buf
xdelay3 SCLHI SCLLO D3P D3N VP VN VDD VSS scl_buf
xdelay4 SCLHI SCLLO D4P D4N VP VN VDD VSS scl_buf
xdelay5 SCLHI SCLLO D5P D5N VP VN VDD VSS scl_buf
xnand SCLLO SCLHI SHIFTHI SHIFTLO Y YB VP VN VDD VSS scl_nand
cwy Y VSS 5f
cwyb YB VSS 5f
xdrv Y YB PADP PADN VP VN IDRV VDD VSS driver
rpadp PADP VSS 50
rpadn PADN VSS 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* The lowest and highest codes bound the loop gain, and code 7 takes VP nearest its floor.
foreach code 0 4 7
  alterparam code = $code
  reset
  op
  let vp_v = v(VP)
  let swing_mv = 1000*(v(VDD) - v(REP))
  let swing_ref_mv = 1000*(v(VDD) - v(xbias.SREF))
  echo "code $code vp_v $&vp_v swing_mv $&swing_mv swing_ref_mv $&swing_ref_mv"

  * T is positive real at low frequency, so the phase margin is 180 + angle(T)
  ac dec 20 1k 10G
  let loopgain = -v(VP)/v(VPR)
  wrdata loop_code{$code}.dat loopgain
end
.endc
.end
