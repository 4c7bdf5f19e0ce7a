* Falspur transistors at a trigger rate of {period}: a train at one code for the rate record
* The breakpoint grid over each pulse is written ahead of this body (falspur.burst).
.include benches/fixture.inc

vsup vext 0 {vdd}
ibias vext IBIAS 20u
vtrig trigsrc 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})

.tran 2p {5n + triggers * period} 0 50p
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
wrdata rate.dat v(trigsrc) vdiff
.endc
