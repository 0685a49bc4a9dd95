inversion-mode varactor of one RF instance of 36 fingers, a second simulation of the fit sweep
* sg13_hv_nmos with source and drain on vtune and bulk on VSS, as one instance of 360 um in 36 fingers.
.lib cornerMOShv.lib mos_tt
.temp 27
.param vtune=0 vgs=1
Vt t 0 dc {vtune}
Vg g 0 dc {vtune + vgs} ac 1
XV t g t 0 sg13_hv_nmos w=360e-6 l=0.45e-6 ng=36 rfmode=1 pre_layout=1
.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let impedance = 1/(-i(vg))
let capacitance = -1/(2*pi*2.44e9*imag(impedance))
let resistance = real(impedance)
print capacitance resistance
.endc
.end
