* Cross pair half of three rfnmosHV instances of four 10 um fingers each
.subckt cross_3x4 tkp tkn ifa vss
XM4_1 tkp tkn ifa vss sg13_hv_nmos w=40e-6 l=0.45e-6 ng=4 rfmode=1 pre_layout=1
XM4_2 tkp tkn ifa vss sg13_hv_nmos w=40e-6 l=0.45e-6 ng=4 rfmode=1 pre_layout=1
XM4_3 tkp tkn ifa vss sg13_hv_nmos w=40e-6 l=0.45e-6 ng=4 rfmode=1 pre_layout=1
.ends
