Input impedance of lmv_gm at 2.44 GHz, collector on a fixed 0.6 V
.lib cornerHBT.lib hbt_{passives}
.lib cornerRES.lib res_{passives}
.lib cornerCAP.lib cap_{passives}
.temp {celsius}
.include spiral.spice
.include lmv_gm.spice
Vc com 0 0.6
Vbb vbb 0 {bias}
Iin 0 rf dc 0 ac 1
X1 rf com vbb 0 lmv_gm
.control
set num_threads=1
op
let collector = -i(vc)
print collector
ac lin 1 2.44e9 2.44e9
let resistance = real(v(rf))
let reactance = imag(v(rf))
print resistance reactance
.endc
.end
