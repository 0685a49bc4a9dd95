# A second sizing for the layout tests: Q1, C_ex, r_base, the tank, the fixed capacitor, the varactor (six
# instances of five fingers at L = 0.6 um), c_tune and R_L differ from designs/lmv.toml.
kit = "ihp-sg13g2"

[lmv_gm.q1]  # npn13G2
emitters = 4  # count

[lmv_gm.c_ex]  # cap_cmim
width = 20.5  # um
length = 18.25  # um

[lmv_gm.ls]  # inductor2
width = 5.0  # um
spacing = 2.1  # um
diameter = 75.0  # um
turns = 2  # count

[lmv_gm.r_base]  # rppd
width = 0.5  # um
length = 12.35  # um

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
diameter = 120.0  # um
turns = 2  # count

[lmv_core.c_fixed]  # cap_cmim
width = 14.0  # um
length = 9.5  # um

[lmv_core.varactor]  # sg13_hv_nmos
width = 150.0  # um
length = 0.6  # um
fingers = 30  # count
instances = 6  # count

[lmv_core.c_tune]  # cap_cmim
width = 36.5  # um
length = 36.5  # um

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
length = 2.35  # um

[lmv_core.c_if]  # cap_cmim
width = 72.0  # um
length = 72.0  # um
