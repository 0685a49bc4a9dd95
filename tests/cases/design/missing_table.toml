# The lmv_core table is left out.
# expect: lmv_core: missing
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
