# Every part at the least size that the kit and the floorplans hold: cap_cmim 2.4 um square, rppd 0.5 um
# square, one-emitter Q1, one-turn Ls and two-turn tank at their least diameter, and one instance of one
# finger in each pair and each varactor: rfnmosHV at the kit's least 0.33 um, and rfnmos at 0.375 um, the
# narrowest finger whose rows take a contact, a via and the least Metal1 at L = 0.13 um.
kit = "ihp-sg13g2"

[lmv_gm.q1]  # npn13G2
emitters = 1  # count

[lmv_gm.c_ex]  # cap_cmim
width = 2.4  # um
length = 2.4  # um

[lmv_gm.ls]  # inductor2
width = 2.0  # um
spacing = 2.1  # um
diameter = 14.76  # um
turns = 1  # count

[lmv_gm.r_base]  # rppd
width = 0.5  # um
length = 0.5  # um

[lmv_core.switch]  # sg13_lv_nmos
width = 0.375  # um
length = 0.13  # um
fingers = 1  # count
instances = 1  # count

[lmv_core.cross]  # sg13_hv_nmos
width = 0.33  # um
length = 0.45  # um
fingers = 1  # count
instances = 1  # count

[lmv_core.tank]  # inductor3
width = 2.0  # um
spacing = 2.1  # um
diameter = 25.84  # um
turns = 2  # count

[lmv_core.varactor]  # sg13_hv_nmos
width = 0.33  # um
length = 0.45  # um
fingers = 1  # count
instances = 1  # count

[lmv_core.c_tune]  # cap_cmim
width = 2.4  # um
length = 2.4  # um

[lmv_core.r_tune]  # rppd
width = 0.5  # um
length = 0.5  # um

[lmv_core.c_lo]  # cap_cmim
width = 2.4  # um
length = 2.4  # um

[lmv_core.r_lo]  # rppd
width = 0.5  # um
length = 0.5  # um

[lmv_core.r_load]  # rppd
width = 0.5  # um
length = 0.5  # um

[lmv_core.c_if]  # cap_cmim
width = 2.4  # um
length = 2.4  # um
