# The hand-sized design, kept as the start point and the base of the GP tests whatever make size writes.
# Each RF device is drawn as instances of the most fingers that keep the Q of one instance at
# 2.44 GHz and tt at 15 or more: three fingers for the varactors (at vtune 0 and V_GS 1 V) and the
# cross pair, all eight for the switching pair (tests/test_instance_form.py). The tank (inductor3 of
# 6 turns at d 103 um, nine varactor instances a side, no fixed capacitor) covered the band at all
# four corners with vvar at 1.2 V, vlo at 1.1 V and Q1 at 2.4 mA (tests/test_transient.py).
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
width = 210.0  # um
length = 0.45  # um
fingers = 21  # count
instances = 7  # count

[lmv_core.tank]  # inductor3
width = 6.0  # um
spacing = 2.1  # um
diameter = 103.0  # um
turns = 6  # count

[lmv_core.varactor]  # sg13_hv_nmos
width = 270.0  # um
length = 0.45  # um
fingers = 27  # count
instances = 9  # count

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
