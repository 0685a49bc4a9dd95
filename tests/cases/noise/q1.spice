npn13G2 input stage at 2.44 GHz, noise figure beside the derivation of mamlog.noise
* Q1 of 8 emitters near 2.4 mA and V_CE 0.6 V at tt, DC-coupled from a 50 ohm source through
* ideal Lg with its Q of 30 as a series resistor, C_ex from the base pin to the emitter, ideal Ls
* with a Q of 10, and the collector into a 0 V source whose current is the output.
.lib cornerHBT.lib hbt_typ
.temp 27
.param lg=3.54n ls=0.78n rlg={2*3.14159265*2.44e9*lg/30} rls={2*3.14159265*2.44e9*ls/10}
Vs in 0 dc 0.8285 ac 1
Rs in a 50
Lg a g {lg}
RLg g b {rlg}
Cex b e 1p
XQ1 c b e 0 npn13G2 Nx=8
Ls e f {ls}
RLs f 0 {rls}
Vc c 0 dc 0.6
Hout out 0 Vc 1
.control
set num_threads=1
op
let collector = @q.xq1.qnpn13g2[ic]
let base = @q.xq1.qnpn13g2[ib]
let transconductance = @q.xq1.qnpn13g2[gm]
let base_emitter = @q.xq1.qnpn13g2[cbe]
let inner_base = 1/@q.xq1.qnpn13g2[gx]
let outer_base = @xq1:npn13g2_nx_vbic[rbx]
let emitter = @xq1:npn13g2_nx_vbic[re]
let r_source = @rs[resistance]
let l_gate = @lg[inductance]
let r_gate = @rlg[resistance]
let c_ex = @cex[capacitance]
let l_emitter = @ls[inductance]
let r_emitter = @rls[resistance]
print collector base transconductance base_emitter inner_base outer_base emitter
print r_source l_gate r_gate c_ex l_emitter r_emitter
ac lin 1 2.44e9 2.44e9
let impedance = -v(in)/i(vs) - 50
let input_real = real(impedance)
let input_imag = imag(impedance)
print input_real input_imag
noise v(out) vs lin 1 2.44e9 2.44e9 1
setplot noise1
let noise_frequency = real(frequency)
let total = onoise_spectrum
let source = onoise_rs
let lg_loss = onoise_rlg
let ls_loss = onoise_rls
let rb_outer = onoise_q.xq1.qnpn13g2_rb
let rb_inner = onoise_q.xq1.qnpn13g2_rbi
let re_noise = onoise_q.xq1.qnpn13g2_re
let base_shot = onoise_q.xq1.qnpn13g2_ib
let collector_shot = onoise_q.xq1.qnpn13g2_ic
let rbp_noise = onoise_q.xq1.qnpn13g2_rbp
print noise_frequency total source lg_loss ls_loss rb_outer rb_inner re_noise base_shot collector_shot rbp_noise
.endc
.end
