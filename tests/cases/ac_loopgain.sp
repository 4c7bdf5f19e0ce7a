* Two-pole return ratio, gain 1000, poles at 1 MHz and 1 GHz
vin in 0 dc 0 ac 1
r1 in a 1k
c1 a 0 159.155p
e1 b 0 a 0 1
r2 b out 1k
c2 out 0 159.155f
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 10 100k 100g
let loopgain = 1000*v(out)
wrdata ac_loopgain.dat loopgain
.endc
.end
