* Falspur s2d alone: static transfer for the model, at the supply of the transistor run
vsupply VDD 0 {supply}
vtrig TRIG 0 0
xs2d TRIG A AB VDD 0 s2d

.dc vtrig 0 {supply} 2m
.control
set num_threads=1
run
set wr_vecnames
set wr_singlescale
option numdgt=7
wrdata s2d.dat v(trig) v(a) v(ab)
.endc
