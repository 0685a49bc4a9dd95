* A MOS written as an M line, which the check does not read
.subckt unparsed d g s vss
XM_1 d g s vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=2 rfmode=1 pre_layout=1
M2 d g s vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=2
.ends
