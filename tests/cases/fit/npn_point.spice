npn13G2 at one bias point, a second simulation of the fit sweep
* The test sets vbe and vce. Q1 takes the AC drive on its base with its collector shorted,
* Q2 takes it on its collector with its base shorted.
.lib cornerHBT.lib hbt_typ
.temp 27
.param vbe=0.8 vce=0.5
Vb1 b1 0 dc {vbe} ac 1
Vc1 c1 0 dc {vce}
XQ1 c1 b1 0 0 npn13G2 Nx=8
Vb2 b2 0 dc {vbe}
Vc2 c2 0 dc {vce} ac 1
XQ2 c2 b2 0 0 npn13G2 Nx=8
.control
set num_threads=1
op
let collector = -i(vc1)
print collector
ac lin 1 1e9 1e9
let transconductance = real(-i(vc1))
let base_emitter = (imag(-i(vb1)) + imag(-i(vb2)))/(2*pi*1e9)
print transconductance base_emitter
.endc
.end
