Design review
=============

The plan of the LMV tile went through one review before any design work.
The reviewers saw only the requirements and the architecture, and they worked
concrete cases through it, mostly by calculation with a few single-device
ngspice probes. They reported only faults they could show with a failing case.
Each finding was checked against the architecture and the architecture was
fixed. No requirement was eased. Equation and section numbers refer to the
thesis *Design of an LMV (LNA-Mixer-VCO) cell for radio frequency applying
geometric programming*.

Findings DR13 to DR25 came later, with the plan's changes. A probe of the
hand-sized tile, run outside the project, found DR13, and the plan changed its
varactor. A review of that varactor change reported DR14 to DR18. Probes of
the changed core found DR19 and DR20, which changed the plan's gain and IIP3,
and a review of the gain and IIP3 changes reported DR21 to DR25. Each of these
two reviews was done by a reviewer who saw only the requirements and the
changed plan. Every finding was checked against the plan and the plan was
fixed, again without easing a requirement. The figures in the failing cases
are the reviewers' calculations and probes made outside the project. The
project has not rerun them, except where a row names its own test.

The project has built steps 1 to 3 of the order of work. It holds the design
records with their range checks (``mamlog.design``), the netlists
``cells/lmv_gm.spice`` and ``cells/lmv_core.spice``, the layouts of ``lmv_gm``
and ``lmv_core``, and ``signoff run signoff/lmv.toml``, whose drc and lvs
checks run on those two cells. The varactor change is built into ``lmv_core``
(DR13, DR15 and DR16). Each side has inversion-mode sg13_hv_nmos varactors,
AC-coupled through cap_cmim and biased from ``vvar`` through rppd, and an
optional fixed cap_cmim sits across ``tkp`` and ``tkn``. No cell uses
sg13_hv_svaricap any more. M2 to M5 and both varactors use the kit's RF model
card in the schematic netlist. The committed design is still the hand-sized
one. The device fits and the project's spiral model of step 2 (``make fits``,
``models/``) found F1 below. The noise derivation (``mamlog.noise``), the GP
(``make size``, ``mamlog.gp``) and the frozen commutation factor
(``make commutation``) of step 3 found F2 to F5. No bench, tile netlist,
fault or own extraction exists yet, so an entry under "covered by" that
names a later step is a test or run that will cover the finding there.

.. list-table:: Findings of the plan's design reviews
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Q1 alone has 11 fF to 62 fF of input capacitance at 2.2 mA (1 to 10
       emitters), so resonance at 2.44 GHz takes 69 nH to 390 nH of Lg + Ls
       with 35 ohm to 200 ohm of loss at Q = 30, and equation 77 can't be met.
       At the wcs corners S11 at 2.40 GHz is -0.9 dB, and even 10 emitters
       give 4.9 dB of LNA-stage NF.
     - high
     - A cap_cmim C_ex of about 1 pF from base to emitter, sized by the GP,
       brings the input Q near 0.6 and Lg to a few nH. Equations 76 and 77
       are held at every corner and both band edges, and base shot noise is
       in F_LNA. The fix is in the ``lmv_gm`` netlist of step 1.
     - ``tests/test_gp_model.py`` holds the recast match against a hand
       calculation and against an .ac of ``lmv_gm`` at tt and ss_hot (F4).
       planned: the s11 and nf_lna rows at four corners (step 5: benches and
       first three faults)
   * - DR2
     - With little Lg loss the NF optimum lies at G_m of 0.13 S to 0.19 S.
       There the input IP3 of Q1 alone, about 2 (I_C / G_m)^2 / R_s, is
       -20 dBm to -23 dBm against the -16 dBm row.
     - high
     - The GP holds G_m <= 28 I_C, which leaves Q1 alone 3 dB above the row.
     - ``tests/test_gp_model.py`` sets the bound a hair under and over the
       hand-sized point's own G_m / I_C, and the GP's optimum sits on the
       bound at ff_hot. planned: the iip3 row (step 5: benches and first
       three faults)
   * - DR3
     - At -40 dBm per tone and G_m near 0.05 S a TIA needs about 130 ohm of
       feedback for 24 dB, and each output must carry 0.46 mA peak. A class-A
       output of 0.15 mA per side clips from -49 dBm per tone, and a
       low-current class-AB output has too little loop gain into 130 ohm.
     - high
     - No TIA. The IF load is R_L (rppd, 150 ohm to 300 ohm) with C_IF in
       parallel across the IF nodes, a low impedance in the sense of section
       II that draws no current. The IF swing and the LO-rate ripple enter the
       headroom sum. The load is in the ``lmv_core`` netlist of step 1.
     - planned: the iip3 and supply_current rows and the least V_DS of M2/M3
       printed by the vco bench (step 5: benches and first three faults)
   * - DR4
     - (2/pi) G_m R_F with G_m referred to the source EMF predicted 27 dB.
       The row divides by the port-plane voltage, half the EMF at match, and
       the IF current flows through the load of both sides, so the bench
       would read 33 dB to 39 dB and every corner would show a prediction
       error over 3 dB.
     - medium
     - G_v = (4/pi) G_m R_L, with G_m referred to the EMF, R_L the
       differential load and the port plane ahead of Lg. The conv bench
       prints the port voltage it divides by.
     - ``tests/test_gp_model.py`` holds the gain expression against a hand
       calculation, and ``tests/test_size.py`` against a conversion run of
       the reference set. planned: the conv_gain row beside its prediction
       (step 5: benches and first three faults)
   * - DR5
     - Through C_IF the switching pair opposes the cross-coupled pair and
       scales its negative conductance by about
       (b^2 - k g_m2 g_m4) / (g_m4^2 + b^2), b = 2 omega C_IF. At
       C_IF = 0.5 pF the factor is 0.47, so a start-up margin of
       alpha_lo = 2 shrinks to 0.94 and the VCO doesn't start. The
       commutated current also ramps each IF node by I_B / (2 f_LO C_IF),
       about 0.23 V peak-to-peak at 2.2 mA and 2 pF.
     - medium
     - C_IF is a GP variable (5 pF to 10 pF expected), the start-up
       constraint carries the factor and the ripple is in the headroom sum.
       C_IF is present, hand-sized, in the ``lmv_core`` netlist of step 1.
     - ``tests/test_startup.py`` holds ``mamlog.startup.net_conductance``
       against Re(y) at a tank node of the core's active part in an ngspice
       .ac at 2.44 GHz (tt), at the design's C_IF and at 0.60 pF. planned:
       the vco_amplitude row at ss_hot (step 5: benches and first three
       faults)
   * - DR6
     - A 2 us window has 0.5 MHz bins, and IM3 sits one bin from a tone at
       -48 dBc. A tone 0.01 bin off (2 ppm of the LO) leaks -40 dBc into the
       IM3 bin, and trapezoidal warping alone is 78 ppm at a 2 ps step.
     - high
     - The LO is measured from tank zero crossings over the two-tone window,
       and the IF amplitudes come from a least-squares sine fit at the known
       IF frequencies.
     - planned: a test on a synthetic record with a 5 kHz LO offset, the iip3
       row (step 5: benches and first three faults)
   * - DR7
     - With tones at 1.0 and 1.5 MHz, 2 f1 - f2 = f2 - f1 = 0.5 MHz and
       2 f2 - f1 = 2 f1 = 2.0 MHz, so duty error and mismatch put
       second-order products on both IM3 lines.
     - medium
     - Tones at 1.0 and 1.4 MHz above the LO over a 2.5 us window put IM3 at
       0.6 and 1.8 MHz and the second-order products at 0.4, 2.0, 2.4 and
       2.8 MHz. The locked iip3 row states this tone plan.
     - planned: the synthetic record test with an IM2 line added, the iip3
       row (step 5: benches and first three faults)
   * - DR8
     - The two signs of the correlation term in equation 30 change F by at
       most 2.9 dB, and in the HBT recast the flip moves F by about 0.47
       (0.8 dB), so a 3 dB comparison can't fail. Because the objective
       already takes the worst sign, a flip there moves the prediction toward
       ngspice.
     - high
     - Printed predictions use the signed expression at the sized point, and
       the worst sign stays only in the GP objective. The fault compares the
       signed LNA-stage NF prediction with nf_lna at the sized point, within a
       tolerance set from the clean error (0.3 dB aimed for).
     - planned: the correlation_sign fault (step 5: benches and first three
       faults). If the clean error can't be brought under the shift of the
       flip, the fault stands as a listed miss.
   * - DR9
     - With the margin written as g_m / (2 alpha_lo g_tank), a margin of 0.95
       at alpha_lo = 2 still starts in about 1.5 ns and reaches 0.6 V, so
       vco_amplitude passes. Below a true loop gain of 1 the period measures
       fail and void the run, and a symmetric deck that stays at its DC point
       would print 0 GHz and pass tune_low.
     - medium
     - The margin is the true small-signal loop gain, and the fault is
       planted at 0.7 at ss_hot. Every vco run starts from a differential .ic
       on the tank, amp_v is half the peak-to-peak of v(tkp,tkn) over the
       last 10 ns of each half, the period measures are in may_fail, and no
       frequency is printed without oscillation.
     - planned: the vco_width_cut fault, which must fail vco_amplitude
       (step 5: benches and first three faults)
   * - DR10
     - Only Q1 was ringed, while the bias block holds a diode-connected
       npn13G2 replica. A check that fails on any unringed npn13G2 then fails
       the clean tile, and the guard_ring_removed fault can't turn a pass into
       a fail.
     - medium
     - Every npn13G2 of the tile is ringed, the replica included, and the
       check covers all of them.
     - planned: the guard_ring_removed fault and a test case with one
       unringed device (step 6: full layout, extraction and layout faults)
   * - DR11
     - A probe of sg13_hv_svaricap with its gates at 1.5 V gave 209 fF at
       vtune = 0 V and 171 fF at 1.5 V (tt), a ratio of 1.23 against 2.34 over
       the whole curve. The band needs about 3.3% of capacitance plus several
       percent for the corners, which 1.23 covers only if the varactor is
       nearly all of the tank capacitance.
     - high
     - The varactor gates were AC-coupled to the tank through cap_cmim and
       biased low through rppd, so that vtune swept the steep part of the
       curve, and no fixed tank capacitor was used. The coupling and bias went
       into the ``lmv_core`` netlist of step 1. DR13 and DR15 superseded this
       fix. The varactor is now an AC-coupled inversion-mode sg13_hv_nmos, and
       a fixed cap_cmim sits across the tank.
     - planned: the tune_low and tune_high rows at four corners and over 40
       mismatch samples (step 5: benches and first three faults), the
       crossings run (step 8: stretch rows, crossings, monitor)
   * - DR12
     - A probe of the core with an ideal TIA took 44 s of one core per
       microsecond of transient at a 5 ps step, and 24 more CMOS devices
       multiplied that by 3.9. The conv bench at four corners came to 34
       core-minutes, the vco bench to 21 to 58 and each trnoise stretch bench
       to about 50, past 60 minutes on 2 cores.
     - high
     - No TIA. At most three short runs set vtune, one run gives gain and
       IIP3, the three mismatch rows share one 40-sample set, and the stretch
       rows run at tt only in a short form. The time step is chosen by
       comparing 5 ps and 10 ps at tt, and each bench's core-minutes are
       measured when it is written and kept in the budget table of the README.
     - planned: the budget table, measured per bench (step 5: benches and
       first three faults) and again on the extracted tile (step 6: full
       layout, extraction and layout faults), and the CI run time itself
   * - DR13
     - A probe of one sg13_hv_svaricap (9.74 um by 0.8 um, Nx = 1, mos_ss)
       with its well at 1.425 V ran its transient to the end at 27 C and
       50 C, and at 60 C and 85 C it stopped at the first time point with
       "Timestep too small" on the dsubw diode. That diode has a vj of 0.1 V,
       which ngspice's temperature scaling takes to zero or below. In the
       whole core ngspice named Q1 for the same stop. ss_hot and ff_hot are
       both at 85 C, so with vtune above 0 the tuning rows could not be
       measured there.
     - high
     - The varactor is an inversion-mode sg13_hv_nmos with its bulk on VSS
       and its source and drain on vtune, which ran at every corner in a
       probe. This is built in step 1. Each side of ``lmv_core`` has one such varactor,
       its gate on its coupling cap_cmim and on its rppd bias resistor from
       ``vvar``, and no cell holds a svaricap.
     - ``tests/test_probes.py::test_svaricap_stops_when_hot`` reruns the
       probe deck ``tests/cases/probes/svaricap_hot.spice`` of a single
       svaricap at 27, 50, 60 and 85 C, and expects it to run to the end at
       27 C and 50 C and to stop on the dsubw diode at 60 C and 85 C.
       ``tests/test_transient.py::test_core_runs_to_the_end_at_ss_hot`` runs
       the generated ``lmv_core`` at ss_hot with vtune = VDD for 20 ns at a
       5 ps step and fails if the run stops early. Its spirals are the
       project's own pi model (``models/spiral.spice``), because the kit has
       no inductor model, and it checks neither frequency nor amplitude. planned: the vco rows at four
       corners (step 5: benches and first three faults)
   * - DR14
     - The plan budgeted 44 s of one core per microsecond of transient, but
       probes of the core took 207 s to 240 s per microsecond at a 5 ps step.
       At that rate the conv bench (about 3 us at each of four corners) costs
       41 to 48 core-minutes and the vco bench (44 runs of 150 ns) 23 to 26,
       about 35 minutes on two cores before extraction. That fills the whole
       35-minute bench slot.
     - high
     - The plan's decision is to measure the rate on the real core, start the
       vco runs near their steady amplitude so that about 60 ns suffice, save
       only what each run measures, and take the longest step that agrees
       with 2 ps at tt. A probe that saved only the tank nodes ran at about
       100 s per microsecond.
     - Nothing is measured yet. planned: the budget table in the README,
       measured as each bench is written (step 5: benches and first three
       faults) and again on the extracted tile (step 6: full layout,
       extraction and layout faults), and the CI run time itself
   * - DR15
     - With the varactor gate at VDD its capacitance halves between
       vtune = 0.6 V and 0.8 V at tt. The band from 2.40 GHz to 2.48 GHz then
       lies between 0.64 V and 0.71 V at tt and between 0.47 V and 0.53 V at
       ss_cold, at about 1.3 GHz/V. A secant search from the two ends is still
       7 MHz to 15 MHz off after three runs, and a run stopped before the
       amplitude settles reads up to 49 MHz low, so the conv bench would set
       vtune wrongly.
     - high
     - The varactor is sized only for the band, the corner spread of its
       ends and a margin, and a fixed cap_cmim across the tank makes up the
       rest. The conv bench measures on a settled oscillation and
       interpolates between its runs. Built in step 1: the fixed cap_cmim
       (6 um by 6 um) across ``tkp`` and ``tkn`` and the varactors of the
       third probe (W 360 um, L 0.45 um, 36 fingers). Their range is still
       wider than the band needs, and the GP will trim it.
     - the varactor sizing in the GP, with the tank's reach past both band
       edges and the tuning-gain bound at every corner (``make size``). planned: the
       LO frequency and amplitude printed by the conv bench at each corner
       and the tune_low and tune_high rows (step 5: benches and first three
       faults)
   * - DR16
     - With the gate at VDD the varactor's bias is VDD - vtune, so the LO
       moves by -1.04 GHz/V to -1.11 GHz/V of VDD at every corner, about
       160 MHz over the supply range at a fixed vtune. To hold the
       phase-noise row, noise on VDD - vtune must stay under about
       3.4 nV per root hertz.
     - medium
     - The varactor gate is AC-coupled and biased from ``vvar``, which is
       referred to VSS. This is built in the ``lmv_core`` netlist of step 1.
       The datasheet states noise limits for VDD and vtune, and the pn bench
       drives both at those levels.
     - planned: the noise limits in the datasheet (step 7: views and
       datasheet), the pn bench with noise on VDD and vtune (step 8: stretch
       rows, crossings, monitor)
   * - DR17
     - At vtune = 0 each varactor passes about 3.1 mA peak into vtune. Its
       own series resistance is about 1 ohm (Q near 70), and 27 squares of
       Metal1 at 110 milliohm per square add 3 ohm. That takes the Q down to
       about 17 and raises the loss fourfold where the amplitude is already
       least, and the plan's extraction held capacitance only.
     - medium
     - The varactors sit back to back on the axis with their sources and
       drains on one wide strap fed by vtune at its midpoint, and the own
       extraction carries wire and via resistance on the tank, vtune, LO, RF,
       emitter, IF and supply nets. The layout part is built in step 1. In
       ``lmv_core`` the gates are mirrored to their coupling capacitors, and
       the fixed capacitor sits on the axis between the two Metal5 columns
       that carry the tank nodes up to their buses. The extraction part is
       not built.
     - drc and lvs of ``lmv_core`` in ``signoff run signoff/lmv.toml``, which
       check the strap layout but measure no resistance. planned: wire and
       via resistance in the own extraction, the test that a longer tank lead
       lowers amp_v, and the vco rows on the extracted tile (step 6: full
       layout, extraction and layout faults). The extraction part is held
       open in ``signoff/pending`` under ``lmv:pex:lmv_core``.
   * - DR18
     - At vtune = VDD/2 the varactor sits 0.42 (ff_hot) to 0.83 (ss_cold) of
       the way from its high to its low capacitance, and at ss_cold its
       capacitance differs by up to 37% between 0.12 V and 0.55 V of swing.
       A monomial in W and L averaged over a fixed swing can't follow that,
       so every in-band figure would start from a capacitance up to 25%
       wrong.
     - medium
     - The varactor's small-signal C and R are fitted against W, L and V_GS
       at each corner, and the GP averages over the swing with the swing as a
       variable. The kit's RF model card (rfmode=1) is used throughout,
       because the default card shows about half the loss. The RF card is in
       the step-1 schematic netlist on M2 to M5 and both varactors. The fit
       and the averaging are not built.
     - planned: the fit's comparison with a direct ngspice run (step 2:
       device fitting and the spiral model), the tank bench's resonance
       beside the GP's prediction (step 5: benches and first three faults)
   * - DR19
     - A transient probe of the third probe's core at tt (G_m 40 mS,
       R_L 248 ohm, one -60 dBm tone 1 MHz above the LO) read 20.3 dB with
       only 10 kohm on the IF nodes, 11.0 dB with the bench's 2 pF from each
       output to ground, and 17.3 dB with 500 ohm in series ahead of that
       load. (4/pi) G_m R_L gives 23.3 dB. The 2 pF loads also pulled the LO
       from 2.441 GHz to 2.396 GHz. This confirms R3 below, with about twice
       the loss that R3 estimated.
     - high
     - The plan's decision is series rppd resistors that isolate the outputs
       inside the tile, a small and counted capacitance on the IF nodes, and
       a commutation factor in the GP's gain, fitted as DR24 sets out. The
       vco, tank and conv benches all carry the board's IF load.
     - the frozen commutation factor in the GP's gain (``make commutation``,
       ``tests/test_commutation.py``). planned: the
       series resistors (step 4: tile netlist), the conv_gain row at the
       output pins beside its prediction (step 5: benches and first three
       faults)
   * - DR20
     - A two-tone probe of the same core at tt (-40 dBm at 1.0 MHz and
       1.4 MHz above the LO, 10 kohm across the IF nodes) showed the LO
       frequency-modulated by 341 kHz peak at the 0.4 MHz beat, with
       sidebands near -7 dBc on each IF tone that fall exactly on the IM3
       frequencies. Over every passive variant a study of the mechanism found
       100 kHz to 600 kHz of deviation at the beat and at twice each IF, and
       an IIP3 of -33 dBm to -43 dBm read at fixed frequencies. Only 15 kHz
       to 60 kHz comes through the IF-node voltage. Q1's second-order product
       moves the core current, which pushes the LO by about 14 kHz per uA,
       and an ideal virtual ground on the IF nodes did not help, so a TIA
       would not either.
     - high
     - A first fix read the binding row against the LO's own phase, and it
       was withdrawn after DR23. The plan's decision is that the binding row
       reads at fixed frequencies against the run's mean LO and the
       LO-referred reading is the stretch row iip3_lo, which is now in the
       locked specification. The LO's deviation is printed and the GP prints
       its prediction of the pushing. The iip3 row is expected to stay unmet
       unless a design attempt finds a lever, and every attempt is recorded.
     - the pushing that ``make size`` prints. planned: the iip3 row
       at four corners (step 5: benches and first three faults), the iip3_lo
       stretch row (step 8: stretch rows, crossings, monitor)
   * - DR21
     - Tones placed against the LO of a run without tones landed with IF1
       at 0.880 MHz in the two-tone run at tt, because the tones raised the
       mean LO by 0.12 MHz to 0.14 MHz. The lower IM3 line then lay 80 kHz
       from IM2 at 0.4 MHz (0.2 of a bin in 2.5 us), and the fit read
       -34.1 dBm with eight terms and -19.4 dBm with four. With the tones in
       place IM2 (169 uV) and HD2 (303 uV) were still as large as IM3, and a
       synthetic check showed a four-term fit taking up to 0.88 of a 0.4 MHz
       line into its 0.6 MHz estimate.
     - high
     - The plan's decision is to place the tones against the mean LO of a run
       with the tones on, to hold IM2, both HD2 lines and the sum line in the
       fit, and to fail the run when two fitted lines lie closer than 1/T.
     - planned: a synthetic record with every line, a pulled LO and a
       deliberately close placement that must fail, and the conv bench
       itself (step 5: benches and first three faults)
   * - DR22
     - At the best passive point of the plan (R_L 330 ohm with 500 ohm in
       series) a probe gave 19.2 dB at tt and 17.3 dB at ss_hot against the
       20 dB row. A larger G_m does not help at a fixed I_C, and the
       0.45 mA left under the current row is worth only about 1.5 dB.
     - high
     - The plan's decision is that the GP budgets gain at every corner with
       the current, R_L, the series resistance and the IF-node capacitance
       as variables, and holds ss_hot as the gain corner. A row that three
       recorded attempts can't meet stands unmet with its best figure. A
       later hand search with probes met the row with R_L alone (1.41 kohm at
       tt, 24.4 dB at tt and 21.7 dB at ss_hot, 2.41 mA), and the plan keeps
       it as a feasibility point for the GP.
     - the GP's gain constraint at every corner with the current, R_L, R_o
       and C_IF as variables (``make size``). planned: the
       conv_gain row at four corners beside its prediction (step 5: benches
       and first three faults)
   * - DR23
     - In the same probes the reading at fixed frequencies was -33.5 dBm to
       -35.0 dBm and the LO-referred reading -14.7 dBm to -19.4 dBm, with the
       LO modulated at the beat by 128 kHz to 258 kHz (an index of 0.3 to
       0.65). No demodulator tracks the LO's phase at 0.4 MHz. A coherent
       transform of the transient stands for coherent sampling, not for
       demodulation by the LO's phase.
     - high
     - The plan's decision is that the binding row reads at fixed
       frequencies. The LO-referred reading is the stretch row iip3_lo,
       which states that it assumes a phase-tracking LO.
     - planned: the iip3 row (step 5: benches and first three faults), the
       iip3_lo row printed beside it (step 8: stretch rows, crossings,
       monitor)
   * - DR24
     - With 2/pi the gain misses by 6.0 dB with 500 ohm in series and by
       12.3 dB with the board load on the IF nodes. A factor fitted from a
       transient of the same netlist at the same point brings the miss to
       about 0 dB by construction, and the IF-node loading alone moves the
       factor from 0.25 to 0.73.
     - high
     - The plan's decision is to fit the factor once over fixed reference
       instances and freeze it with its fit points and error, to print the
       2/pi prediction beside it, and to test a planted 2x error in the gain
       model, which must show as a miss.
     - the frozen factor with its 18 fit points and its error in
       ``models/commutation.toml``, the 2/pi figure printed beside it by
       ``make size``, and the planted 2x patch
       (``tests/faults/gain_doubled.patch``), which ``tests/test_size.py``
       holds to a listed gain miss against a conversion run. planned: the
       prediction report against the benches (step 5: benches and first
       three faults)
   * - DR25
     - The AC-coupled varactor gate relaxes through about 21 kohm and 6 pF
       (125 ns). Read at 50 ns to 60 ns the LO was 3.3 MHz to 3.9 MHz above
       its settled value at tt and ss_hot, so a 60 ns vco run reads
       tune_high optimistic. Settled short runs take the conv bench to about
       4.4 us a corner and the benches to about 38 minutes on two cores
       before extraction.
     - medium
     - The plan's decision is to start the benches from initial conditions
       on the gate nodes taken from one settled run per corner, or else to
       shorten the time constant and count its noise, and to measure the
       budget on the tile with the stretch benches included. The
       ``lmv_core`` of step 1 carries the third probe's c_tune (60 um by
       60 um) and r_tune (0.5 um by 40 um), and nothing in it handles the
       settling yet.
     - Nothing is measured yet. planned: the vco bench's comparison of a
       short run with a settled one at tt (step 5: benches and first three
       faults), the budget table on the extracted tile (step 6: full layout,
       extraction and layout faults) and with the stretch benches (step 8:
       stretch rows, crossings, monitor), and the CI run time itself

Cases from the second review
----------------------------

A second review read the architecture and the specification and simulated
nothing. Its three cases came in through the issue tracker. The arithmetic of
each was recomputed from the case's own figures and, for R2, by a least-squares fit of the four
tones to test records over the 2.5 us window. The recomputed figures are given
in the table. The current split and the 25 mS source conductance in R3 are
the case's own model and have not been simulated.

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 5 30 6 22 20 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Our extracted netlists of ``lmv_gm``, ``lmv_core`` and ``lmv`` carry
       devices, wiring capacitance and the spiral model but no wire or via
       resistance, and these cells carry every binding row. One ohm of leads
       and vias on a 3 nH, Q = 10 tank raises its 4.6 ohm series loss by 22%,
       and since the amplitude follows the parallel resistance a tile that
       signs off at 0.33 V really gives 0.27 V against the 0.3 V row. The
       route resistance at the base and emitter of Q1 is missing from NF and
       S11 in the same way. Recomputed: omega L / Q = 4.60 ohm at 2.44 GHz,
       1 ohm adds 21.7%, and 0.33 V times 4.60/5.60 gives 0.271 V, in
       agreement. This is the worst case, where the spiral carries the whole
       tank loss. Varactor and device losses make the drop smaller.
     - high
     - Extract wire and via resistance at least on the tank, LO, RF,
       emitter, IF and supply nets, insert it in the simulated netlist, and
       test that a longer tank lead lowers amp_v.
     - planned: the lead-length test, and vco_amplitude, s11 and nf_lna on
       the extracted netlists (step 6: full layout, extraction and layout
       faults)
     - not built yet. Own extraction is not part of step 1. The README's description
       carries the rule "wire and via resistance on the tank, LO, RF,
       emitter, IF and supply nets, with a test that a longer tank lead
       lowers amp_v", and the case is held open in ``signoff/pending`` under
       ``lmv:pex``.
   * - R2
     - Over 2.5 us the fitted tones make 1.5, 2.5, 3.5 and 4.5 cycles, while
       DC and the second-order products make whole cycles, so the fit is not
       orthogonal to them. A constant enters the 0.6 MHz term with a factor
       2/(1.5 pi) = 0.42. At 24 dB each tone is 50 mV, and a 0.06% duty error
       on I_B R_L = 0.6 V gives 0.7 mV of offset, which adds 0.30 mV. In
       antiphase with a true IM3 of 0.40 mV (-19 dBm, a miss) the fit reads
       0.10 mV (-13 dBm) and passes. Recomputed: 0.424, 0.72 mV, -19.0 dBm
       and -13.0 dBm, in agreement. The 2.0 MHz product enters the 1.8 MHz
       term with 0.60 to 0.67 depending on phase, and the 0.4 MHz product,
       which the case doesn't name, enters the 0.6 MHz term with 0.51 to
       0.76.
     - high
     - Add a constant and the 0.4, 2.0, 2.4 and 2.8 MHz terms to the fit,
       put offset and second-order products in the synthetic test record,
       and take the worse IM3 product.
     - planned: the synthetic record test with offset and IM2 lines, the
       iip3 row (step 5: benches and first three faults)
     - not built yet. The conv bench's fit is not part of step 1. The README's
       description of the part carries the rule "a constant and the 0.4, 2.0, 2.4 and
       2.8 MHz terms in the fit, the worse IM3 product, offset and IM2 in
       the synthetic record", and the case is held open in
       ``signoff/pending`` under ``lmv:spec:iip3``.
   * - R3
     - The gain expression assumes M4/M5 carry the same RF current as M2/M3.
       The bench places 2 pF from each IF node to ground and C_IF ties the
       nodes together at RF, so the current of Q1 sees 4 pF (61 mS at
       2.44 GHz) beside about 25 mS of conducting hv source. The share
       through M4/M5 is H = 1/(1 + j2.45), and the IF current is scaled by
       (1 + H)/2, whose magnitude is 0.60 (-4.5 dB). The example of 0.05 S and
       250 ohm then gives 19.5 dB instead of 24 dB and misses the 20 dB row.
       Recomputed: 61.3 mS, a magnitude of 0.598 (-4.47 dB), and 24.04 dB
       down to 19.56 dB, which rounds to 19.6 dB and still misses the row.
     - high
     - Series rppd resistors of a few hundred ohms between ifa/ifb and the
       output pins, and the (1 + H)/2 factor with the remaining capacitance
       in the GP's gain and noise expressions.
     - ``tests/test_gp_model.py`` (the gain expression against a hand
       calculation) and ``tests/test_size.py`` (against a conversion run with
       the board's load behind series resistors). planned: the resistor
       decision (step 4: tile netlist), the conv_gain row beside its
       prediction (step 5: benches and first three faults)
     - the GP's gain carries the frozen commutation factor over R_L, R_o and
       C_IF in place of (1 + H)/2 (DR24). Its mixer and VCO noise terms still
       take 2/pi, and the series resistors wait for the tile netlist, so the
       case stays open in ``signoff/pending`` under ``lmv:spec:conv_gain``.

Not covered yet
---------------

Only DR13 and the layout part of DR17 have a test or run today.
``tests/test_probes.py::test_svaricap_stops_when_hot`` shows the svaricap's
stop at 60 C and 85 C on a probe deck, and
``tests/test_transient.py::test_core_runs_to_the_end_at_ss_hot`` shows that
``lmv_core`` with the new varactors runs to the end at ss_hot. The second test
checks neither frequency nor amplitude, so the tuning rows at the hot corners
stay open until the vco bench. With the earlier stand-in spirals the same
transient at ss_cold stopped near 1.4 ns on node ``ifa`` at a 5 ps step,
through the NQS part of the kit's RF card of sg13_lv_nmos at -40 C. With the
project's spiral model and one instance a device it ran to the end. With the
instance form it stops again near 1 ns, so
``tests/test_transient.py::test_core_runs_to_the_end_at_ss_cold`` is a
listed miss, and ``tests/cases/probes/lv_rf_cold.spice`` still stops on the
switching pair alone. A 2 ps step runs to the end. The drc and lvs of ``lmv_core`` check the varactor
strap of DR17 but measure no resistance.

No other finding of either table has a run or test. The step-1 sign-off run
checks DRC and LVS of ``lmv_gm`` and ``lmv_core`` and the rebuilt schematics,
and it measures none of the other failing cases. The run rate of DR14 and the
settling of DR25 have not been measured at all. Each finding stays open until
the step named in its row lands with its test or run. A test that then fails
stays in as a listed miss.

Findings of the device sweeps
-----------------------------

The device sweeps of ``make fits`` (``mamlog.fit``) found one fault in the
plan's tank, from the kit's own model cards.

.. list-table:: Findings of the device sweeps
   :header-rows: 1
   :widths: 5 30 6 22 20 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - The RF card of sg13_hv_nmos (``rfmode=1``) adds a gate resistance
       offset ``rgo`` of 35 ohm to every instance whatever its finger count
       (``sg13g2_moshv_parm.lib``), and the lv card does the same. In the
       varactor sweep at tt a varactor of 320 um in 32 fingers at L = 0.45 um
       with vtune = 0 shows 674 fF and 37.2 ohm at V_GS = 1.0 V, a Q of 2.6 at
       2.44 GHz, and 20 um in 2 fingers shows 50 fF and 64 ohm. The plan's Q
       of 27 to 70 came from a single device of 10 um in 4 fingers, whose few
       tens of fF keep 35 ohm harmless. In the hand-sized tank each varactor
       branch, in series with its 5.4 pF C_tune, then takes about 3.1 mS from
       its tank node at the high-capacitance end (1.6 mS across the tank),
       against 0.6 mS across the tank for the whole spiral (8.74 ohm at
       7.83 nH in the spiral model), so start-up and amplitude at vtune = 0
       rest on a varactor loss that the plan did not count.
     - high
     - The varactors and both pairs are drawn as several RF instances in
       parallel, each with its own offset, which divides by their count
       (DR26). The fits are of one instance against its finger count, and
       the default design puts 3 fingers in each varactor instance, where
       one instance has a Q of 16.8 at the point above.
     - ``tests/test_instance_form.py``, the two-form test of
       ``tests/test_fit.py`` and the transient at the four corners in
       ``tests/test_transient.py``. planned: the tank bench's start-up margin
       at vtune = 0 (step 4: tile netlist)
     - fixed by the instance form of DR26. The figures of the failing case
       are those of the earlier sweep of whole widths, which the fits of one
       instance replace.

The noise derivation and the GP of step 3 found F2 to F5 while they were
built. Each failing case is a run or calculation of this project, named in
its row.

.. list-table:: Findings of the noise derivation and the GP
   :header-rows: 1
   :widths: 5 30 6 22 20 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F2
     - The correlation-sign fault of DR8 flips the sign of the correlation
       term of Q1's LNA stage and must fail the comparison of the signed
       LNA-stage NF with ``nf_lna``. With C_ex from the base pin to the
       emitter, outside r_b, as drawn, the signed correlation is +0.0074 of
       an F - 1 of 0.44 at the point of ``tests/cases/noise/q1.spice``
       (8 emitters, 2.39 mA, tt), so a flip moves F by 0.015, under the clean
       error of the exact expression against ngspice (0.026). DR8's 0.47 is
       the flip of the circuit with C_ex moved behind r_b, which only the GP
       form holds.
     - high
     - None yet. The fault as planned can't fail, and the plan must name
       another planted error in the noise model that the comparison can
       catch.
     - ``tests/test_noise.py`` (the signed expression against ngspice, and
       worst against signed)
     - open, held as ``unbuilt:fault:correlation_sign`` in
       ``signoff/pending``
   * - F3
     - The GP form of the LNA stage, with C_ex moved behind r_b and the
       correlation at its worst sign, gives F - 1 = 1.09 where the stage as
       drawn gives 0.44 and ngspice 0.47 at the same point, so the objective
       and the NF rows of the GP are about 2.5 times too pessimistic in the
       LNA term.
     - medium
     - The objective keeps the worst sign, as the thesis does in section V-A.
       The LNA-stage NF constraint at each corner takes the moved circuit
       with its correlation at its own sign, a signomial that the solver
       condenses, and the prediction table prints the exact expression as
       drawn beside the GP form.
     - ``tests/test_noise.py``, the prediction table of ``make size``
     - open: a posynomial closer to the stage as drawn is not derived
   * - F4
     - With C_ex moved behind r_b, as the recast of equations 76 and 77
       first took it, Re Z_in of the hand-sized ``lmv_gm`` at ss_hot came to
       43.1 ohm where an .ac in ngspice reads 32.0 ohm, and Im Z_in to
       -46.7 ohm against -51.4 ohm. r_b counts only through C_be's share of
       C_in when C_ex sits outside it, and equation 4 keeps the g_m R_Ls
       term.
     - high
     - The GP takes Q1's input as drawn to first order in omega C_be r_b:
       Re Z_in = R_Lg + R_Ls + g_m L_s / C_in + r_b (C_be / C_in)^2 and
       Im Z_in = omega (L_g + L_s) - (1 + g_m R_Ls) / (omega C_in).
     - ``tests/test_gp_model.py`` holds both parts within 10% of the .ac at
       tt and ss_hot (within 2% in the run of this step)
     - fixed
   * - F5
     - The substrate loss of the spiral in equation 54, omega^2 C_s^2 R_s,
       assumes R_sub small against the oxide's reactance. For the hand-sized
       tank spiral the model's R_sub is 5.4 kohm and the oxide's reactance
       2.5 kohm, and the expression gives 0.85 mS per node where the pi
       model's own shunt branch gives 0.089 mS, a quarter of the whole tank
       loss.
     - medium
     - The spiral fits hold the shunt conductance of one side of the pi at
       2.44 GHz (``g_shunt``), which the GP's tank loss and its phase noise
       take.
     - ``models/fits.toml``, ``doc/fits.md``
     - fixed

Review of the instance form
---------------------------

A check of the device fits against the kit's cards found DR26, and the plan
changed how the RF devices are drawn. One review of that change, by a
reviewer who saw only the requirements and the changed plan and worked with
the kit's LVS scripts and ngspice, reported DR27 to DR31, and a fourth probe
of the core reported DR32. The failing cases are the reviewer's and the
probe's, made outside the project, except where a row names its own test or
run. The instance form is built into the records, the netlists, the layouts
and the fits of this step, and the default design takes it.

.. list-table:: Findings of the review of the instance form
   :header-rows: 1
   :widths: 5 30 6 22 20 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR26
     - The RF card of sg13_hv_nmos adds rgo = 35 ohm to each instance and
       does not divide it by ng. The hand-sized varactor (360 um in 36
       fingers, one instance) shows 0.757 pF and 36.9 ohm at tt, vtune = 0,
       V_GS = 1 V and 2.44 GHz, a Q of 2.3, which dominates the tank's loss.
       As 4 instances of 9 fingers it has a Q of 7.9, and as 36 instances of
       one finger 25, with 1.058 pF.
     - high
     - The varactors and both pairs are drawn as N RF PCells and netlisted
       as the same N instances, N is a sizing variable, and the fits are of
       one instance against its finger count with ``pre_layout=1``.
     - ``tests/test_fit.py`` holds the varactor's C and R from the fits in
       both forms (1 x 36 and 36 x 1) against direct runs, and the direct
       runs within 5% of the figures of the failing case.
       ``tests/test_instance_form.py`` holds the default form to its rule
       (Q of one instance at least 15, and under 15 with one finger more).
       ``tests/test_transient.py`` runs the core at the four corners and both
       ends of ``vtune``. The tank bench's start-up margin at vtune = 0 comes
       with the tile netlist (step 4).
     - built. The GP takes the fingers of one instance and N as variables.
   * - DR27
     - With the kit's LVS scripts, one device of W = 4 um and ng = 4 matched
       four instances of 1 um and one finger, and one device with m = 4. In
       ``signoff run --only drc,lvs`` two rfnmosHV PCells in parallel passed
       against two instances, against one of twice the width and against
       ``m=2``, an rfnmosHV passed against ``rfmode=0`` and a plain nmosHV
       against ``rfmode=1``, and ng was not compared.
     - high
     - The own layout check counts the PCell instances of each MOS, with
       kind and fingers, against the netlist.
     - ``mamlog check`` (``mamlog.layout.check``), run by ``make test`` on
       the default design and on every edge sizing.
       ``tests/test_layout_check.py`` must fail a layout of one rfnmosHV of
       36 fingers against a netlist of 36 one-finger instances, a plain
       nmosHV against ``rfmode=1``, and one finger too few, and must pass
       the clean tile.
     - built, first part. The guard ring and the shield join the check with
       the full layout (step 6).
   * - DR28
     - The kit deck wrote four parallel 10 um fingers as one device of
       W = 40 um without ng. The varactor of 36 instances would simulate as
       one device of 360 um with ng = 1, 2.4 fF and a Q of 0.05, and the
       re-simulated VCO would be dead.
     - high
     - ``mamlog.extract`` takes the MOS devices from the PCell instances in
       the GDS with their own parameters.
     - planned: a test that holds the extracted varactor's C and Q against
       the schematic's at one point (step 6: full layout, extraction and
       layout faults)
     - not built. The own extraction does not exist yet and stays open in
       ``signoff/pending`` under ``lmv:pex``.
   * - DR29
     - The RF card's cfrw is rfmode x pre_layout x 0.41 fF / ng per
       instance, and pre_layout defaults to 1. For 36 one-finger instances C
       is 1.058 pF against 0.726 pF with pre_layout = 0, about 0.245 pF per
       tank node behind the coupling capacitor, enough to move the third
       probe's LO by about 11%. The kit's writer emits no pre_layout, so the
       extracted wiring capacitance would come on top of it.
     - high
     - The fits and the schematic use ``pre_layout=1``, and the extracted
       netlist sets ``pre_layout=0`` on every RF card.
     - ``tests/test_netlist.py`` holds ``rfmode=1 pre_layout=1`` on every
       instance line of the schematic, and ``tests/test_fit.py`` on every RF
       line of the sweeps. planned: the extraction test above and the vco
       bench on the extracted tile (step 6)
     - schematic and fits built. The extracted netlist's ``pre_layout=0``
       comes with the own extraction.
   * - DR30
     - The kit draws its width and length offsets once per instance. Over 40
       samples at equal total width one 36-finger device gave a sigma of
       1.46% in I_D and 36 instances 0.39%, and for the varactor 0.38% of C
       against 0.07%.
     - medium
     - The mismatch rows run only on netlists that keep the drawn instance
       form, and the datasheet says so.
     - planned: the mismatch rows (step 5: benches and first three faults)
       and DR28's extraction (step 6)
     - not built. The schematic keeps the drawn form today.
   * - DR31
     - The layout drew plain nmosHV PCells while the schematic used the RF
       card. The kit's LVS scripts extract rfmode = 0 from nmosHV, and the RF
       card was characterised on the RF PCells, each with its own ring (one
       finger of rfnmosHV takes 12.98 um by 4.33 um). The lv RF card's offset
       is 40 ohm, not 35.
     - medium
     - The RF devices are drawn as rfnmos and rfnmosHV PCells, the own
       layout check holds the PCell kind, and the fits take each card as it
       is.
     - the layouts of ``lmv_core`` and the edge sizings in ``signoff run
       --only drc,lvs``, ``mamlog check`` with its plain-nmosHV case, and the
       per-instance lv fits in ``models/fits.toml``
     - built
   * - DR32
     - A fourth probe redrew the varactor as 15 instances of two fingers per
       side (Q 15 to 36). At tt with two -40 dBm tones 1.01 MHz and 1.41 MHz
       above the LO, the LO deviated by 559 kHz at the beat against 201 kHz
       with the one-instance varactor, and the fixed-frequency IIP3 fell
       from -36.3 dBm to -41.4 dBm. The core current pushed the LO at
       -113 MHz/mA against +9 MHz/mA, and Q1's 6 uA at the beat predicts
       0.68 MHz.
     - high
     - None to the plan's structure. The instance form stays, because the
       tank's loss and the model's truth need it. The pushing, printed by
       the GP, and Q1's low-frequency base impedance become the levers of
       the recorded attempts on the iip3 row.
     - the pushing that ``make size`` prints (the model reads
       -17.7 MHz/mA at the hand-sized design, against the probe's
       -113 MHz/mA). planned: the conv
       bench with its recorded attempts (step 5: benches and first three
       faults)
     - open. Nothing of it is measured in the project yet, and the iip3 row
       stays in ``signoff/pending``.
