* Switching pair on rfnmos, cross pair on rfnmosHV, a plain nmosHV and passive kit devices
.subckt mixed ifa ifb gp gn tkp tkn vlo vss
XM2_1 ifa gp com vss sg13_lv_nmos w=20e-6 l=0.13e-6 ng=4 rfmode=1 pre_layout=1
XM2_2 ifa gp com vss sg13_lv_nmos w=20e-6 l=0.13e-6 ng=4 rfmode=1 pre_layout=1
XM3_1 ifb gn com vss sg13_lv_nmos w=20e-6 l=0.13e-6 ng=4 rfmode=1 pre_layout=1
XM3_2 ifb gn com vss sg13_lv_nmos w=20e-6 l=0.13e-6 ng=4 rfmode=1 pre_layout=1
XM4_1 tkp tkn ifa vss sg13_hv_nmos w=40e-6 l=0.45e-6 ng=4 rfmode=1 pre_layout=1
XM5_1 tkn tkp ifb vss sg13_hv_nmos w=40e-6 l=0.45e-6 ng=4 rfmode=1 pre_layout=1
XMb com vlo vss vss sg13_hv_nmos w=2e-6 l=0.5e-6 ng=1
XCl tkp gp cap_cmim w=5e-6 l=5e-6
XRl vlo gp vss rppd w=0.5e-6 l=10e-6
.ends
