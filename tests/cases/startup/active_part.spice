active part of lmv_core at 2.44 GHz, tt: admittance at the tank nodes and g_m of both pairs
* The test puts the design's M2 to M5, c_lo, r_lo, R_L and C_IF in place of the ACTIVE line and
* the sums of g_m over the instances of M2 and of M4 in place of the TRANSCONDUCTANCES line.
* Each tank node is held at VDD by its own source, which is the tank's DC path and the AC drive
* at once: 0.5 V on tkp and 0.5 V in antiphase on tkn, so v(tkp, tkn) is 1 V.
* Q1 is an ideal sink of 2.4 mA from com, which is open at AC.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

* TANK NODES AND BIAS
Vtkp tkp 0 dc 1.5 ac 0.5
Vtkn tkn 0 dc 1.5 ac 0.5 180
Vlo vlo 0 dc 1.1
Vss vss 0 dc 0
Icore com vss dc 2.4m

* ACTIVE

.control
set num_threads=1
op
let i_tkp = -i(vtkp)
let i_tkn = -i(vtkn)
let c_if = @c.xcif.c1[capacitance]
* TRANSCONDUCTANCES
print i_tkp i_tkn c_if g_m2 g_m4
ac lin 1 2.44e9 2.44e9
let g_tkp = real(-i(vtkp)/0.5)
let b_tkp = imag(-i(vtkp)/0.5)
let g_tkn = real(i(vtkn)/0.5)
print g_tkp b_tkp g_tkn
.endc
.end
