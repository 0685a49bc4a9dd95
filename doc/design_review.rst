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

The project is at step 1 of the order of work. It holds the design records
with their range checks (``mamlog.design``), the netlists
``cells/lmv_gm.spice`` and ``cells/lmv_core.spice``, the layouts of ``lmv_gm``
and ``lmv_core``, and ``signoff run signoff/lmv.toml``, whose drc and lvs
checks run on those two cells. No bench, GP, fit, fault or extraction exists
yet, so every entry under "covered by" names the test or run that will cover
the finding and the step that adds it.

.. list-table:: Findings of the plan's design review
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
     - planned: a test of the recast match against a hand calculation at one
       point (step 3: noise and GP), the s11 and nf_lna rows at four corners
       (step 5: benches and first three faults)
   * - DR2
     - With little Lg loss the NF optimum lies at G_m of 0.13 S to 0.19 S.
       There the input IP3 of Q1 alone, about 2 (I_C / G_m)^2 / R_s, is
       -20 dBm to -23 dBm against the -16 dBm row.
     - high
     - The GP holds G_m <= 28 I_C, which leaves Q1 alone 3 dB above the row.
     - planned: a GP test with a case just past the bound (step 3: noise and
       GP), the iip3 row (step 5: benches and first three faults)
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
     - planned: a test of the gain expression against a hand calculation
       (step 3: noise and GP), the conv_gain row beside its prediction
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
     - planned: a test of the start-up factor against a small-signal ngspice
       run at one point (step 3: noise and GP), the vco_amplitude row at
       ss_hot (step 5: benches and first three faults)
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
     - The varactor gates are AC-coupled to the tank through cap_cmim and
       biased low through rppd, so vtune sweeps the steep part of the curve.
       No fixed tank capacitor is used. The coupling and bias are in the
       ``lmv_core`` netlist of step 1.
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
     - planned: a test of the gain expression with the factor against a hand
       calculation (step 3: noise and GP), the resistor decision (step 4:
       tile netlist), the conv_gain row beside its prediction (step 5:
       benches and first three faults)
     - not built yet. The tile netlist and the GP gain expression are not
       part of step 1. The README's description of the parts carries the rule "the (1 + H)/2
       factor in the GP's gain and noise, and a decision on series output
       resistors at the tile netlist step", and the case is held open in
       ``signoff/pending`` under ``lmv:spec:conv_gain``.

Not covered yet
---------------

No finding of either table has a run or test today. The step-1 sign-off run
checks DRC and LVS of ``lmv_gm`` and ``lmv_core`` and the rebuilt schematics, and it measures none
of the failing cases above. Each finding stays open until the step named in
its row lands with its test or run. A test that then fails stays in as a
listed miss.
