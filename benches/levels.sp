* Falspur levels: every stage low level against the replica's, trigger low and high
.include benches/fixture.inc
.param code=4 trig=0

vsup vext 0 {vdd}
ibias vext IBIAS 20u
vtrig trigsrc 0 {trig*vdd}

.control
set num_threads=1
let worst = 0
foreach level 0 1
  alterparam trig = $level
  reset
  op
  let replica = v(xdut.rep)

  * With the trigger low the P outputs of the line are low, with it high the N outputs.
  if $level = 0
    let lows = vector(5)
    let lows[0] = v(xdut.xcore.n1p)
    let lows[1] = v(xdut.xcore.n2p)
    let lows[2] = v(xdut.xcore.n3p)
    let lows[3] = v(xdut.xcore.n4p)
    let lows[4] = v(xdut.xcore.lb)
  else
    let lows = vector(5)
    let lows[0] = v(xdut.xcore.n1n)
    let lows[1] = v(xdut.xcore.n2n)
    let lows[2] = v(xdut.xcore.n3n)
    let lows[3] = v(xdut.xcore.n4n)
    let lows[4] = v(xdut.xcore.l)
  end
  let offsets = (lows - replica) * 1000
  let index = 0
  while index < 5
    let offset = offsets[index]
    echo "level trigger $level stage $&index $&offset mV from the replica"
    if abs(offset) > worst
      let worst = abs(offset)
    end
    let index = index + 1
  end
end
echo "level_offset_mv = $&worst"
let swing = (v(vdd) - v(xdut.rep)) * 1000
echo "replica_swing_mv = $&swing"
let vp_mv = v(xdut.vp) * 1000
echo "vp_mv = $&vp_mv"
.endc
.end
