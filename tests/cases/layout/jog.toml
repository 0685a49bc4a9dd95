# Random sizing 85 of seed 12 from tests/random_sizings.py: a wide quad and C_lo put the drop of the IF runs
# beside C_lo over the ifb column of the IF load, and a drawing guard refused a 0.165 um Metal3 sliver.
# Its RF devices are now one instance each of the quad and 89 one-finger varactor instances of 0.33 um.
kit = "ihp-sg13g2"

[lmv_gm.q1]  # npn13G2
emitters = 5  # count

[lmv_gm.c_ex]  # cap_cmim
width = 8.595  # um
length = 10.355  # um

[lmv_gm.ls]  # inductor2
width = 10.21  # um
spacing = 9.83  # um
diameter = 80.47  # um
turns = 1  # count

[lmv_gm.r_base]  # rppd
width = 0.575  # um
length = 6.145  # um

[lmv_core.switch]  # sg13_lv_nmos
width = 42.56  # um
length = 6.17  # um
fingers = 19  # count
instances = 1  # count

[lmv_core.cross]  # sg13_hv_nmos
width = 41.58  # um
length = 0.995  # um
fingers = 21  # count
instances = 1  # count

[lmv_core.tank]  # inductor3
width = 18.74  # um
spacing = 2.3  # um
diameter = 164.72  # um
turns = 2  # count

[lmv_core.c_fixed]  # cap_cmim
width = 16.86  # um
length = 18.97  # um

[lmv_core.varactor]  # sg13_hv_nmos
width = 29.37  # um
length = 1.365  # um
fingers = 89  # count
instances = 89  # count

[lmv_core.c_tune]  # cap_cmim
width = 11.785  # um
length = 42.295  # um

[lmv_core.r_tune]  # rppd
width = 6.085  # um
length = 44.26  # um

[lmv_core.c_lo]  # cap_cmim
width = 18.915  # um
length = 70.66  # um

[lmv_core.r_lo]  # rppd
width = 3.535  # um
length = 10.455  # um

[lmv_core.r_load]  # rppd
width = 7.43  # um
length = 17.855  # um

[lmv_core.c_if]  # cap_cmim
width = 31.715  # um
length = 3.155  # um
