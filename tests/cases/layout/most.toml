# Every part at its largest: cap_cmim 100 um by 53.235 um (the kit's 8 pF), rppd 10 um by 500 um, ten
# emitters, Ls 29.99 um wide, Ls and tank with a 400 um nofill octagon (GFil.i), and two instances of the
# largest RF PCell, 40 fingers of 10 um at L = 10 um, in the switch, the cross pair and each varactor.
kit = "ihp-sg13g2"

[lmv_gm.q1]  # npn13G2
emitters = 10  # count

[lmv_gm.c_ex]  # cap_cmim
width = 100.0  # um
length = 53.235  # um

[lmv_gm.ls]  # inductor2
width = 29.99  # um
spacing = 2.1  # um
diameter = 280.0  # um
turns = 1  # count

[lmv_gm.r_base]  # rppd
width = 10.0  # um
length = 500.0  # um

[lmv_core.switch]  # sg13_lv_nmos
width = 800.0  # um
length = 10.0  # um
fingers = 80  # count
instances = 2  # count

[lmv_core.cross]  # sg13_hv_nmos
width = 800.0  # um
length = 10.0  # um
fingers = 80  # count
instances = 2  # count

[lmv_core.tank]  # inductor3
width = 6.0  # um
spacing = 2.1  # um
diameter = 246.88  # um
turns = 6  # count

[lmv_core.c_fixed]  # cap_cmim
width = 100.0  # um
length = 53.235  # um

[lmv_core.varactor]  # sg13_hv_nmos
width = 800.0  # um
length = 10.0  # um
fingers = 80  # count
instances = 2  # count

[lmv_core.c_tune]  # cap_cmim
width = 53.235  # um
length = 100.0  # um

[lmv_core.r_tune]  # rppd
width = 10.0  # um
length = 500.0  # um

[lmv_core.c_lo]  # cap_cmim
width = 100.0  # um
length = 53.235  # um

[lmv_core.r_lo]  # rppd
width = 10.0  # um
length = 500.0  # um

[lmv_core.r_load]  # rppd
width = 10.0  # um
length = 500.0  # um

[lmv_core.c_if]  # cap_cmim
width = 53.235  # um
length = 100.0  # um
