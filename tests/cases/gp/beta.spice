npn13G2 current gain at 2.4 mA, 8 emitters, V_CE 0.6 V
.lib cornerHBT.lib hbt_{passives}
.temp {celsius}
Vc c 0 0.6
Ib 0 b 1u
Vs s 0 0
XQ c b s 0 npn13G2 Nx=8
.control
set num_threads=1
dc ib 1u 40u 0.05u
let ic = -i(vc)
meas dc base_current find i-sweep when ic=2.4e-3
.endc
.end
