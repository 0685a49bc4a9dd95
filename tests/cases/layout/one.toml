# The least instance count: the default design with one instance of one finger in each pair (5 um and
# 10 um) and in each varactor (10 um).
kit = "ihp-sg13g2"

[lmv_gm.q1]  # npn13G2
emitters = 8  # count

[lmv_gm.c_ex]  # cap_cmim
width = 25.8  # um
length = 25.8  # um

[lmv_gm.ls]  # inductor2
width = 5.0  # um
spacing = 2.1  # um
diameter = 75.0  # um
turns = 2  # count

[lmv_gm.r_base]  # rppd
width = 0.5  # um
length = 9.5  # um

[lmv_core.switch]  # sg13_lv_nmos
width = 5.0  # um
length = 0.13  # um
fingers = 1  # count
instances = 1  # count

[lmv_core.cross]  # sg13_hv_nmos
width = 10.0  # um
length = 0.45  # um
fingers = 1  # count
instances = 1  # count

[lmv_core.tank]  # inductor3
width = 6.0  # um
spacing = 2.1  # um
diameter = 110.0  # um
turns = 6  # count

[lmv_core.varactor]  # sg13_hv_nmos
width = 10.0  # um
length = 0.45  # um
fingers = 1  # count
instances = 1  # count

[lmv_core.c_tune]  # cap_cmim
width = 60.0  # um
length = 60.0  # um

[lmv_core.r_tune]  # rppd
width = 0.5  # um
length = 40.0  # um

[lmv_core.c_lo]  # cap_cmim
width = 18.3  # um
length = 18.3  # um

[lmv_core.r_lo]  # rppd
width = 0.5  # um
length = 20.0  # um

[lmv_core.r_load]  # rppd
width = 2.0  # um
length = 1.65  # um

[lmv_core.c_if]  # cap_cmim
width = 72.0  # um
length = 72.0  # um
