* Falspur burst: {pulses} triggers at {period} after {idle} with the trigger low
* The run starts from the operating point with the trigger low, so the first pulse follows an
* idle gap at least {idle} long. It ends one period after the last edge. The breakpoint grid
* over each pulse is written ahead of this body by falspur.burst, so steps between pulses may be
* as long as 50 ps.
.include benches/fixture.inc

vsup vext 0 {vdd}
ibias vext IBIAS 20u
vtrig trigsrc 0 pulse(0 {vdd} {idle} 100p 100p {period/2-100p} {period})

.tran 2p {idle + pulses * period} 0 50p
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(trigsrc) v(padp) v(padn)
run
let vdiff = v(padp) - v(padn)
set wr_vecnames
set wr_singlescale
* Ten digits, since steps taken just after a breakpoint late in a long run differ in the
* eighth digit of their time.
option numdgt=10
wrdata burst.dat v(trigsrc) vdiff
.endc
