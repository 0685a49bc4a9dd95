* Varactor of 36 rfnmosHV instances of one 10 um finger each
.subckt varactor_36x1 vtune vp vss
XCv_1 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_2 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_3 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_4 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_5 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_6 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_7 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_8 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_9 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_10 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_11 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_12 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_13 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_14 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_15 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_16 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_17 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_18 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_19 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_20 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_21 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_22 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_23 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_24 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_25 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_26 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_27 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_28 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_29 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_30 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_31 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_32 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_33 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_34 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_35 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
XCv_36 vtune vp vtune vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1
.ends
