* Falspur headroom: least VDS - VDSAT of every conducting tail and pair, code 7, ripple trough
* The extracted core and driver renumber their devices, so this operating point is taken on the
* schematic leaves, wired here as in the core and the driver. Wire loads play no part in an
* operating point.
.include cells/ingate.sp
.include cells/scl_buf.sp
.include cells/scl_nand.sp
.include cells/replica_bias.sp
.include cells/driver_pre1.sp
.include cells/driver_pre2.sp
.include cells/driver_out.sp
.param code=7 trig=0

vsup vext 0 {vdd-0.02}
ibias vext IBIAS 20u
vtrig trigsrc 0 {trig*(vdd-0.02)}

* package, trim code and trigger as in the common fixture
lpkg vext vpkg 1n
rpkg vpkg VDD 0.5
etrim2 trim2src 0 vext 0 {floor(code/4)}
etrim1 trim1src 0 vext 0 {floor(code/2)-2*floor(code/4)}
etrim0 trim0src 0 vext 0 {code-2*floor(code/2)}
rtrim2 trim2src TRIM2 1k
rtrim1 trim1src TRIM1 1k
rtrim0 trim0src TRIM0 1k
rtrig trigsrc TRIG 50

* schematic core and driver
xs2d TRIG A AB VDD 0 s2d
xin A AB D DB E EB VNF VDD 0 ingate
xs1 E EB N1P N1N VP VN VDD 0 scl_buf
xs2 N1P N1N N2P N2N VP VN VDD 0 scl_buf
xs3 N2P N2N N3P N3N VP VN VDD 0 scl_buf
xs4 N3P N3N N4P N4N VP VN VDD 0 scl_buf
xs5 N4P N4N LB L VP VN VDD 0 scl_buf
xnand L LB D DB Y YB VP VN VDD 0 scl_nand
xrep1 VDD 0 REPH1 REP VP VN VDD 0 scl_buf
xrep2 VDD 0 REPH2 REP VP VN VDD 0 scl_buf
xbias IBIAS TRIM2 TRIM1 TRIM0 REP VP VN VNF IDRV VDD 0 replica_bias
xpre1 Y YB B1 B1B VP VN VDD 0 driver_pre1
xpre2 B1 B1B B2 B2B VP VN VDD 0 driver_pre2
xout B2 B2B DP DN IDRV VDD 0 driver_out

* The couplings carry no DC, so the pads are left out of the operating point.

.control
set num_threads=1
let worst = 1

* The input gate pair is left out: its CMOS drive makes it a switch, which may sit in triode.
* Each operating point is taken with the trigger low, then high.
* Low, the NAND tail runs through the DB device into YB. High, it runs through
* the D device and the upper pair, which is the stacked path.
foreach level 0 1
  alterparam trig = $level
  reset
  op
  let least = 1
  foreach dev xin.xt xin.xt2 xs1.xt xs1.xm1 xs1.xm2 xs2.xt xs2.xm1 xs2.xm2 xs3.xt xs3.xm1 xs3.xm2 xs4.xt xs4.xm1 xs4.xm2 xs5.xt xs5.xm1 xs5.xm2 xrep1.xt xrep1.xm1 xnand.xt xnand.xm1 xnand.xm2 xnand.xm3 xnand.xm4 xnand.xb xbias.xtail xbias.xin1 xbias.xin2 xbias.xn4 xbias.xu14 xbias.xu2 xbias.xu4 xbias.xu8 xpre1.xt xpre1.xm1 xpre1.xm2 xpre2.xt xpre2.xm1 xpre2.xm2 xout.xt xout.xm1 xout.xm2
    set name = n.{$dev}.nsg13_lv_nmos
    let ids = @{$name}[ids]
    let margin = @{$name}[vds] - @{$name}[vdss]

    * An off device of a pair has no saturation to keep.
    if ids > 2e-6
      echo "margin $dev $&margin V at $&ids A"
      if margin < least
        let least = margin
      end
    end
  end
  let least_mv = least * 1000
  if $level = 0
    echo "margin_trig_low_mv = $&least_mv"
  else
    echo "margin_trig_high_mv = $&least_mv"
  end
  if least < worst
    let worst = least
  end
end
let worst_mv = worst * 1000
echo "min_margin_mv = $&worst_mv"
.endc
.end
