a deck that ngspice refuses, for the failure test of the fit runs
.lib cornerMOSlv.lib mos_tt
XM1 d g 0 0 sg13_nokit_nmos w=1e-6 l=0.13e-6
Vd d 0 dc 0.5
Vg g 0 dc 0.5
.control
op
echo ROW 1 2 3
.endc
.end
