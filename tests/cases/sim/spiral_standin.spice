* Stand-in spirals, lumped, until the project's own spiral model replaces them.

* The inductance is the current-sheet expression for an octagon (Mohan et al.) with d_in = d.
* The series resistance is DC only, from the TopMetal2 sheet resistance of 11 mohm/sq (RPSQ in
* the kit's libs.tech/parasitics/itf/sg13g2_typ.itf). Skin effect is left out, so the Q at
* 2.4 GHz is optimistic. The oxide capacitance is a plate over the 11.6 um of dielectric
* (er 4.1) that the same file places below TopMetal2.

* TWO-TERMINAL SPIRAL
.subckt inductor2 la lb sub w=5e-6 s=2.1e-6 d=75e-6 nr_r=2
.param d_out = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param d_avg = {(d + d_out)/2}
.param rho = {(d_out - d)/(d_out + d)}
.param l_total = {1.25663706e-6*nr_r*nr_r*d_avg*1.07/2*(ln(2.29/rho) + 0.19*rho*rho)}
.param conductor = {3.3137085*d_avg*nr_r}  $ octagon perimeter 8 tan(pi/8) d_avg per turn
.param r_series = {0.011*conductor/w}
.param c_oxide = {8.854e-12*4.1/11.6e-6*conductor*w}
L1 la mid {l_total}
R1 mid lb {r_series}
Ca la sub {c_oxide/2}
Cb lb sub {c_oxide/2}
.ends inductor2

* CENTRE-TAPPED SPIRAL
* Each half carries half the resistance and oxide capacitance. The
* coupling of the halves is assumed (0.7), and the half inductance is set so that the
* differential inductance la-lb equals the current-sheet value.
.subckt inductor3 la lc lb sub w=6e-6 s=2.1e-6 d=110e-6 nr_r=6
.param d_out = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param d_avg = {(d + d_out)/2}
.param rho = {(d_out - d)/(d_out + d)}
.param l_total = {1.25663706e-6*nr_r*nr_r*d_avg*1.07/2*(ln(2.29/rho) + 0.19*rho*rho)}
.param conductor = {3.3137085*d_avg*nr_r}  $ octagon perimeter 8 tan(pi/8) d_avg per turn
.param r_series = {0.011*conductor/w}
.param c_oxide = {8.854e-12*4.1/11.6e-6*conductor*w}
.param coupling = 0.7
.param l_half = {l_total/(2*(1 + coupling))}
L1 la mida {l_half}
R1 mida lc {r_series/2}
L2 lc midb {l_half}
R2 midb lb {r_series/2}
K1 L1 L2 {coupling}
Ca la sub {c_oxide/4}
Cc lc sub {c_oxide/2}
Cb lb sub {c_oxide/4}
.ends inductor3
