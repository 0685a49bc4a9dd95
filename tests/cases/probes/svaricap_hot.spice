sg13_hv_svaricap at the ss corner, well at 1.425 V

* mos_ss also includes sg13g2_svaricaphv_mod.lib with its ss factors.
.lib cornerMOShv.lib mos_ss
.temp 27

* The well diode dsubw of the varicap has vj = 0.1 V, which the temperature scaling of ngspice
* takes to zero or below. Its capacitance is NaN from 53 C up, and tran then stops at the
* first time point.
VW well 0 1.425
VG gate 0 0.15
XV gate well gate 0 sg13_hv_svaricap w=9.74u l=0.8u Nx=1

.control
set num_threads=1
tran 10p 1n
let last_time = time[length(time)-1]
print last_time
.endc
.end
