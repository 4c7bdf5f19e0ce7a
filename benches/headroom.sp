* Falspur headroom: least VDS - VDSAT of every conducting tail and pair, code 7, ripple trough
.include benches/fixture.inc
.param code=7 trig=0

vsup vext 0 {vdd-0.02}
ibias vext IBIAS 20u
vtrig trigsrc 0 {trig*(vdd-0.02)}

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
  foreach dev xcore.xin.xt xcore.xs1.xt xcore.xs1.xm1 xcore.xs1.xm2 xcore.xs2.xt xcore.xs2.xm1 xcore.xs2.xm2 xcore.xs3.xt xcore.xs3.xm1 xcore.xs3.xm2 xcore.xs4.xt xcore.xs4.xm1 xcore.xs4.xm2 xcore.xs5.xt xcore.xs5.xm1 xcore.xs5.xm2 xcore.xrep1.xt xcore.xrep1.xm1 xcore.xnand.xt xcore.xnand.xm1 xcore.xnand.xm2 xcore.xnand.xm3 xcore.xnand.xm4 xcore.xbias.xtail xcore.xbias.xin1 xcore.xbias.xin2 xdrv.xat xdrv.xa1 xdrv.xa2 xdrv.xbt xdrv.xb1 xdrv.xb2 xdrv.xot xdrv.xo1 xdrv.xo2
    set name = n.xdut.{$dev}.nsg13_lv_nmos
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
