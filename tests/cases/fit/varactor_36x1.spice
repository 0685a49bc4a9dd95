inversion-mode varactor of 36 RF instances of one finger, a second simulation of the fit sweep
* sg13_hv_nmos with source and drain on vtune and bulk on VSS, as 36 instances of 10 um in one finger, one line each and not m, as the tile netlists them.
.lib cornerMOShv.lib mos_tt
.temp 27
.param vtune=0 vgs=1
Vt t 0 dc {vtune}
Vg g 0 dc {vtune + vgs} ac 1
XV1 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV2 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV3 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV4 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV5 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV6 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV7 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV8 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV9 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV10 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV11 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV12 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV13 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV14 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV15 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV16 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV17 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV18 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV19 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV20 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV21 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV22 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV23 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV24 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV25 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV26 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV27 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV28 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV29 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV30 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV31 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV32 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV33 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV34 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV35 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XV36 t g t 0 sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let impedance = 1/(-i(vg))
let capacitance = -1/(2*pi*2.44e9*imag(impedance))
let resistance = real(impedance)
print capacitance resistance
.endc
.end
