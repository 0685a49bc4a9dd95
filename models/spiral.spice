* Spirals inductor2 and inductor3 of the kit: the project's own lumped model, computed from the
* PCell geometry (parameters in metres) with the same formulas and constants as mamlog/spiral.py.
* It is a model, not a measurement or a field solution. Its sources:
* - inductance: current-sheet expression for an octagon, Mohan et al., IEEE JSSC 34(10), 1999
*   (c1 1.07, c2 2.29, c4 0.19), with d_in = d
* - series resistance: TopMetal2 of 3.0 um at 0.011 ohm/sq (the kit's sg13g2_typ.itf), skin on
*   the top and bottom faces at the parameter frequency, over the centre line of the turns
* - oxide: the itf's dielectrics from the silicon to TopMetal2 (11.63 um), in series
* - substrate: IHP's openEMS stack-up of SG13G2, EPI 3.75 um at 5 S/m on bulk at 2 S/m, er 11.9,
*   counted to half the outer diameter below the EPI
* Leads, crossings and their vias are left out. frequency must be above 0.

* SHARED EXPRESSIONS
.func spiral_outer(w, s, d, n) {d + 2*n*w + 2*(n - 1)*s}
.func spiral_fill(w, s, d, n) {(spiral_outer(w, s, d, n) - d)/(spiral_outer(w, s, d, n) + d)}
.func spiral_inductance(w, s, d, n) {1.25663706212e-6*n*n*(d + spiral_outer(w, s, d, n))/2*1.07/2
+ *(ln(2.29/spiral_fill(w, s, d, n)) + 0.19*spiral_fill(w, s, d, n)*spiral_fill(w, s, d, n))}
.func spiral_area(w, s, d, n) {3.3137084989847607*(d + spiral_outer(w, s, d, n))/2*n*w}
.func spiral_skin(f) {1/sqrt(3.141592653589793*f*1.25663706212e-6/(0.011*3e-6))}
.func spiral_resistance(w, s, d, n, f) {spiral_area(w, s, d, n)/(w*w)*0.011*3e-6
+ /(2*spiral_skin(f)*(1 - exp(-3e-6/(2*spiral_skin(f)))))}
.func spiral_oxide(w, s, d, n) {8.8541878128e-12*spiral_area(w, s, d, n)/2
+ /(0.4e-6/8.85 + 0.4e-6/3.95 + 0.04e-6/6.5 + 0.64e-6/4.1 + 0.92e-6/4.1 + 1.03e-6/4.1 + 1.03e-6/4.1
+ + 1.03e-6/4.1 + 1.34e-6/4.1 + 4.8e-6/4.1)}
.func spiral_depth(w, s, d, n) {min(spiral_outer(w, s, d, n)/2, 750e-6)}
.func spiral_rsub(w, s, d, n) {2*(3.75e-6/5 + spiral_depth(w, s, d, n)/2)/spiral_area(w, s, d, n)}
.func spiral_csub(w, s, d, n) {8.8541878128e-12*11.9*spiral_area(w, s, d, n)/2
+ /(3.75e-6 + spiral_depth(w, s, d, n))}

* TWO-TERMINAL SPIRAL
.subckt inductor2 la lb sub w=5e-6 s=2.1e-6 d=75e-6 nr_r=2 frequency=2.44e9
L1 la mid {spiral_inductance(w, s, d, nr_r)}
R1 mid lb {spiral_resistance(w, s, d, nr_r, frequency)}
Coa la xa {spiral_oxide(w, s, d, nr_r)}
Rsa xa sub {spiral_rsub(w, s, d, nr_r)}
Csa xa sub {spiral_csub(w, s, d, nr_r)}
Cob lb xb {spiral_oxide(w, s, d, nr_r)}
Rsb xb sub {spiral_rsub(w, s, d, nr_r)}
Csb xb sub {spiral_csub(w, s, d, nr_r)}
.ends inductor2

* CENTRE-TAPPED SPIRAL
* Each half carries half the resistance and is a pi of its own, so la and lb take a quarter of the
* conductor's shunt and lc a half. The half inductance is set so that la-lb gives the whole spiral.
* k is the coupling of the halves, which mamlog.spiral computes from the geometry (with_coupling
* adds it to an instance). The default is its value for the design's tank (w 6 um, s 2.1 um,
* d 103 um, 6 turns).
.subckt inductor3 la lc lb sub w=6e-6 s=2.1e-6 d=103e-6 nr_r=6 k=0.820 frequency=2.44e9
.param l_half = {spiral_inductance(w, s, d, nr_r)/(2*(1 + k))}
.param r_half = {spiral_resistance(w, s, d, nr_r, frequency)/2}
L1 la mida {l_half}
R1 mida lc {r_half}
L2 lc midb {l_half}
R2 midb lb {r_half}
K1 L1 L2 {k}
Coa la xa {spiral_oxide(w, s, d, nr_r)/2}
Rsa xa sub {spiral_rsub(w, s, d, nr_r)*2}
Csa xa sub {spiral_csub(w, s, d, nr_r)/2}
Coc lc xc {spiral_oxide(w, s, d, nr_r)}
Rsc xc sub {spiral_rsub(w, s, d, nr_r)}
Csc xc sub {spiral_csub(w, s, d, nr_r)}
Cob lb xb {spiral_oxide(w, s, d, nr_r)/2}
Rsb xb sub {spiral_rsub(w, s, d, nr_r)*2}
Csb xb sub {spiral_csub(w, s, d, nr_r)/2}
.ends inductor3
