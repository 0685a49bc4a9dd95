* SUPPLY AND BIAS
VDD vdd 0 {supply}
Vtune vtune 0 {tune}
Vvar vvar 0 1.2
Vlo vlo 0 1.1
Vbb vbb 0 {bias}

* IF LOAD OF THE BOARD
Cifa ifa 0 2p
Cifb ifb 0 2p
Rif ifa ifb 10k

* DEVICE UNDER TEST
* rf has no capacitor to ground, so the base of Q1 sees only r_base to vbb.
Xdut rf ifa ifb vtune vbb vlo vvar vdd 0 lmv_core

* START-UP KICK
.ic v(xdut.tkp)={supply + kick} v(xdut.tkn)={supply - kick}
