* One rfnmosHV of four fingers and two of one finger, drawn in either order
.subckt order d g s vss
XM_1 d g s vss sg13_hv_nmos w=40e-6 l=0.45e-6 ng=4 rfmode=1 pre_layout=1
XM_2 d g s vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XM_3 d g s vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
.ends
