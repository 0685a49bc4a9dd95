* An instance of a subckt that has no file in the folder
.subckt unknown_subckt d g s vss
XM_1 d g s vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=2 rfmode=1 pre_layout=1
Xmissing d g s vss nowhere
.ends
