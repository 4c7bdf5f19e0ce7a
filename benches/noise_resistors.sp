* Falspur kit resistor noise: one rppd and one rsil, each fed by a DC current source
* A current source adds no noise and leaves the node to the resistor alone, so the node's noise
* density is that of the resistor, sqrt(4kTR), with R read back from the operating point.
irppd 0 nppd dc 10u ac 1
xrppd nppd 0 0 rppd w=1u l=10u b=0
irsil 0 nsil dc 100u ac 1
xrsil nsil 0 0 rsil w=1u l=10u b=0

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let r_rppd = v(nppd)/@irppd[dc]
let r_rsil = v(nsil)/@irsil[dc]
print r_rppd r_rsil > resistors.txt

set wr_vecnames
set wr_singlescale
option numdgt=7
noise v(nppd) irppd dec 10 1meg 100meg
setplot previous
wrdata noise_rppd.dat onoise_spectrum
noise v(nsil) irsil dec 10 1meg 100meg
setplot previous
wrdata noise_rsil.dat onoise_spectrum
.endc
