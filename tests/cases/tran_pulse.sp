* Gaussian test pulse behind a trigger edge
vtrig trigsrc 0 pulse(0 1.2 2n 20p 20p 5n 10n)
bp padp 0 v = 0.2*exp(-0.5*((time-2.5n)/106.2p)^2)
vn padn 0 0.01
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10p 4n 0 10p
let vdiff = v(padp) - v(padn)
wrdata tran_pulse.dat v(trigsrc) vdiff
.endc
.end
