* Two rfnmos instances of two fingers, instantiated by pair_top
.subckt pair_half if gate other vss
XM_1 if gate vss vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=2 rfmode=1 pre_layout=1
XM_2 if other vss vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=2 rfmode=1 pre_layout=1
.ends
