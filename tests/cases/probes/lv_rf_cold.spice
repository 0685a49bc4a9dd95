sg13_lv_nmos switching pair with the RF card at the ss corner, 2.4 GHz gate drive

.lib cornerMOSlv.lib mos_ss
.temp -40

* With rfmode=1 both devices use sg13g2_lv_nmos_psp_rf and its NQS model (swnqs = 5). At a
* 5 ps maximum step, tran stops within the first nanosecond at -40 C and -20 C on "Timestep
* too small ... trouble with node com", and runs to the end at 0 C and 27 C. From -40 C to
* 27 C the deck runs with rfmode=0 or with a 2 ps maximum step. With method=gear it still
* stops at -40 C.
* The gates swing from 0.3 V to 1.9 V, more than in lmv_core at the same corner (0.53 V to
* 1.66 V once settled). With a gate amplitude of 0.6 V the pair alone runs.

* SUPPLY AND TAIL
VDD vdd 0 1.425
Icom com 0 2.4m

* LO DRIVE
VGP gp 0 sin(1.1 0.8 2.4g)
VGN gn 0 sin(1.1 -0.8 2.4g)

* IF LOAD
Rda vdd ifa 690
Rdb vdd ifb 690
Cifa ifa 0 2p
Cifb ifb 0 2p

* PAIR
XM2 ifa gp com 0 sg13_lv_nmos w=40e-6 l=0.13e-6 ng=8 rfmode=1
XM3 ifb gn com 0 sg13_lv_nmos w=40e-6 l=0.13e-6 ng=8 rfmode=1

.control
set num_threads=1
tran 5p 5n 0 5p
let last_time = time[length(time)-1]
print last_time
.endc
.end
