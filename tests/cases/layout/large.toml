# Large lmv_core parts: C_lo 60 um, C_tune 72.965 um (the largest square under 8 pF), C_fixed 21.6 um by
# 40 um, varactors of 1000 um as four instances of 25 fingers at L = 2 um, R_lo 21.12 um and R_tune 70.37 um.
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
width = 40.0  # um
length = 0.13  # um
fingers = 8  # count
instances = 1  # count

[lmv_core.cross]  # sg13_hv_nmos
width = 200.0  # um
length = 0.45  # um
fingers = 20  # count
instances = 5  # count

[lmv_core.tank]  # inductor3
width = 6.0  # um
spacing = 2.1  # um
diameter = 110.0  # um
turns = 6  # count

[lmv_core.c_fixed]  # cap_cmim
width = 21.6  # um
length = 40.0  # um

[lmv_core.varactor]  # sg13_hv_nmos
width = 1000.0  # um
length = 2.0  # um
fingers = 100  # count
instances = 4  # count

[lmv_core.c_tune]  # cap_cmim
width = 72.965  # um
length = 72.965  # um

[lmv_core.r_tune]  # rppd
width = 0.5  # um
length = 70.37  # um

[lmv_core.c_lo]  # cap_cmim
width = 60.0  # um
length = 60.0  # um

[lmv_core.r_lo]  # rppd
width = 0.5  # um
length = 21.12  # um

[lmv_core.r_load]  # rppd
width = 2.0  # um
length = 1.65  # um

[lmv_core.c_if]  # cap_cmim
width = 72.0  # um
length = 72.0  # um
