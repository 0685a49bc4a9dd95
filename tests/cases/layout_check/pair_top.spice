* Two pair_half subcells and one rfnmosHV of its own
.subckt pair_top ifa ifb tkp tkn vss
Xleft ifa tkp tkn vss pair_half
Xright ifb tkn tkp vss pair_half
XM6 tkp tkn vss vss sg13_hv_nmos w=20e-6 l=0.45e-6 ng=2 rfmode=1 pre_layout=1
.ends
