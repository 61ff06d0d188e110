Design review
=============

The findings DR-1 to DR-11 come from the review of an earlier form of the design, listed in Design review of the plan. The cases SR-1 to SR-5 come from a second review of the plan made by reading it and the specification. Each row names the test or run that covers it. Where the part that would cover it is not built yet, the row names that part, and its item stands on signoff/pending with the rule in its reason.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - At ss_hot the resistor and capacitor corners move R2 by +15 % and C by +11.5 %, so damping sits about 21 % above a prediction made from drawn values. The res_xhigh_po body has tc1 = -2.47e-3/K in the model card (R2 0.78 times at 125 C), which ngspice-45 does not apply to the voltage-dependent body.
     - `piloop predict CORNER` evaluates R2, C and C1 at the corner and takes the measured Ip of the applied code. Damping raised to 1.0. Sense resistors drawn at 30 MOhm.
     - Not built yet: `piloop predict` and its test at ss_hot, and the crossing study (piloop:study:crossings).
   * - DR-2
     - serious
     - At code 7 with both switches on, sinks 2.5 % strong need the common-mode sinks below zero, and the common mode collapses. Each output is a node of over 100 MOhm and under 0.5 pF, so compensating at the amplifier output cannot give a safe phase margin.
     - Push-pull common-mode devices with at least 5 uA of range per output each way. Matched 2 pF capacitors from each output to vss make the outputs the dominant pole. Their differential half counts in C1. Row cm_ringing added.
     - The sizing subtracts half of each common-mode and sense capacitor from C1 (doc/loop.rst, devices.test map-5). The cm bench is not built yet.
   * - DR-3
     - serious
     - With rail-side switches, the source node of a wide PMOS source sags in the off time and recharges at each pulse, so the pump delivers 2 to 3 times Ip per unit of pulse width near lock. Crossover moves to 1.2 to 1.4 MHz and the margin falls to 25 to 32 degrees.
     - Always-on sources steered by their own cascodes, no series switch. Pulse gain at 0.3, 1 and 3 ns, codes 0 and 7 and three output voltages, held within 5 % of 1 and used by the prediction.
     - benches/mismatch.sp prints pulse_gain at every corner. On the extracted block (`signoff run signoff/chargepump.toml`) with the netlists from the device tables it lies within 0.92 to 1.11 at 1 ns and 0.98 to 1.04 at 3 ns, but 0.70 to 1.26 at 0.3 ns, outside the 5 %. doc/sizing.rst, section Pulse gain, gives the cause. The prediction that uses it is not built yet.
   * - DR-4
     - serious
     - Reading the step-response peak from 100 ns cycle averages costs up to 6.6 % of wn by rounding and 13 % by a one-cycle slip, and overshoot barely moves between zeta = 0.81 and 0.99.
     - Natural frequency and damping fitted by least squares to the whole cycle-averaged response with the discrete-time model.
     - Not built yet: the fit and its tests on synthetic responses (chargepump:spec:wn_step, zeta_step).
   * - DR-5
     - serious
     - Ip(1) 0.45 LSB high passes the trim row, yet at 1.19 times Kvco both codes miss by 10.8 %. A 0.05 grid over Kvco reads 10.0 % at 1.20 and passes.
     - Exact worst cases between adjacent codes and at the ends. First trim step designed to 0.3 LSB, Ip(0) at most 39 uA.
     - benches/trim.sp: first step within 0.0033 LSB and Ip(0) 37.2 to 38.3 uA at the five corners after extraction, with the netlists from the device tables. tests/test_benches.py holds the 0.45 LSB table of this finding. The calibration routine and its test are not built yet (chargepump:spec:calibration).
   * - DR-6
     - serious
     - At 0.6 times Kvco and code 7, a lock point at Vd = +0.9 V puts the N+1 state at 1.067 V and the step overshoots to 1.20 V, past the pump's headroom.
     - FSK lock window of -0.85 to +0.70 V for the N state, a requirement on the phase 2 VCO. Second settling run from +0.70 V.
     - Not built yet: settling bench second run (chargepump:spec:settling). See SR-2.
   * - DR-7
     - moderate
     - Ip = 0 gives an infinite R2 and a crash that names no input. fn = 2 MHz passes every input check and sizes a loop that oscillates after one FSK step.
     - Finite positive inputs, whole N, C/C1 above 1, discrete-time stability and 35 degree margin, each refusal naming its input before anything is written.
     - tests/spec.test, one case per refusal in tests/cases, fn 0.5 % past the margin bound (refuse_fn_past_margin) and just past stability (refuse_fn_past_pole).
   * - DR-8
     - moderate
     - A check that looks only at the p+ ring and the source arrays passes a layout without its n-well ring or a dummy row of the MiM array or trim legs.
     - The layout check covers both rings and every array drawn with dummies, located by markers, decided by geometry, failing on a missing marker.
     - Not built yet: layout check and the faults nwell_ring_missing and mim_dummy_missing.
   * - DR-9
     - moderate
     - Monte Carlo at 30 samples and the fault entries overran the CI budget.
     - Every bench timed on the extracted netlist on two cores before it joins CI. Budget rebuilt with eight faults and 5 min of margin.
     - doc/ci.rst gives the time of every bench on the extracted netlist on two cores. For the hand design the mismatch bench took 72 to 81 s a corner against its 20 s line and the trim bench 34 to 44 s against 15 s. With the netlists from the device tables they take 139 and 90 s at tt, so both stay over their lines and CI on two cores is estimated at close to 2.8 h.
   * - DR-10
     - moderate
     - The MiM array with its dummy ring and the PMOS sources need more area than budgeted.
     - Area budget rebuilt to about 46,500 um2, stretch row at 50,000.
     - Area row on every run: 58,587 um2 for the pump and bias alone with the netlists from the device tables, over the stretch limit of 50,000. The region areas of doc/sizing.rst lie above their budgets.
   * - DR-11
     - serious
     - A buffer-held dump node needs a rail-to-rail input that 1.8 V does not allow. A series switch with a cascode per branch leaves a floating node that gives a pulse gain of 0.55 to 1.34 and 4.3 to 9.4 mV of ripple.
     - Cascodes steer with their gates driven between the cascode bias and the rail. Dump clamp supplies 10 uA above 0.45 V at ss, -40 C.
     - Steering form drawn. checks/steering/compare.py compares it with the series-switch form (doc/sizing.rst, section Steering against a series switch). checks/clamp_range.py shows the dump node with the sinks 3 % and 6 % strong. Ripple at Vd = +-0.9 V is not built yet (chargepump:spec:ripple).

Cases of the second review
--------------------------

Every case below holds for the plan as written. The benches they concern are not built yet, so the rule that mends each is written into the reason of its row on signoff/pending, to be built with the bench. SR-2 was also run in the cycle-by-cycle model of the loop with ideal blocks (checks/fsk_step.py).

.. list-table::
   :header-rows: 1
   :widths: 6 40 32 22

   * - Id
     - Case
     - Rule
     - Status
   * - SR-1
     - The 5 nA budget for random mismatch of the common-mode devices needs about 0.5 % matching at 1 uA. No row sees that leak: the ripple bench runs without mismatch, the mismatch bench subtracts the idle current and the cm bench reads only the common mode. A block reading 4.7 mV could reach about 6 mV in silicon.
     - The cm bench prints the idle current through its floating source in every Monte Carlo sample. Its 3 sigma spread is held to 5 nA, and the ripple it causes (leak x 100 ns / C1) is added to the worst ripple reported.
     - The cm bench prints leak_na, and the row cm_leak_mc of signoff/chargepump.toml holds its mean plus and minus 3 sigma over 30 samples within 5 nA. The ripple part is not built yet, on the pending row ripple.
   * - SR-2
     - No loop bench states its Kvco and code. At 100 MHz/V and code 2 the second settling run peaks near 0.88 V, but at 60 MHz/V and code 7 the step is 0.167 V and can reach the end of the control range. Ripple from reset-pulse mismatch grows 1.6 times from code 2 to code 7.
     - Ripple and the second settling run use 60 MHz/V with its calibrated code at every corner. The crossing study adds 140 MHz/V.
     - Not built yet, on the pending rows ripple and settling. `python3 checks/fsk_step.py` puts the peak of Vd in that step at 0.998 V with the sized filter, 1.6 mV inside the control range, against 0.18 V above the start at 100 MHz/V and code 2 (doc/loop.rst).
   * - SR-3
     - The lock bench starts at Vd = 0 with no fc given. With fc = N x 10 MHz the VCO starts on frequency, so no bench slews the filter to an end of the lock window, where long pulses drive the outputs to the rails (Ip x R2 is 2.5 V at code 2).
     - fc is set so that lock lies at Vd = -0.85 V for N = 40 and +0.70 V for N = 60. The bench starts at Vd = 0 and requires the final Vd and frequency.
     - Not built yet, on the pending row lock.
   * - SR-4
     - The cm bench holds Vd at -0.9, 0 and +0.9 V, so the outputs reach only 0.45 and 1.35 V, while the control range ends at 0.4 and 1.4 V. A common-mode source that needs 0.43 V would pass.
     - The cm bench runs at Vd = -1.0, 0 and +1.0 V, in the corner and Monte Carlo runs, and adds the up-only and dn-only pump states.
     - Built: benches/cm.sp sweeps Vd over -1, 0 and +1 V in all four pump states at code 7, which bounds the error (doc/ci.rst, section Short and long forms), at the five corners and in the 30 samples, and its long form adds code 2. cm_error_mc is met at 8.73 mV (two-core CI run of 41b2b45).
   * - SR-5
     - The budget counts the sense resistors at 20 MOhm hot with low resistors, but no run applies the temperature drift to them, so hot ripple reads 0.3 to 0.5 mV low against a budget with no margin.
     - The crossing study scales the sense resistors, as well as R2, by the model card's coefficient, and runs ripple at 125 C with low resistors against 5 mV.
     - Not built yet, on the pending item piloop:study:crossings.

Review of the common-mode feedback
----------------------------------

cp_cmfb departs from the form of Piloop architecture, section Common-mode feedback: a fast amplifier drives half of each output's common-mode capacitance, a driver stage with offset mirrors sets the common-mode devices, the devices rest at about 0.44 uA rather than 1 uA, and each is two 20 um devices in series (doc/sizing.rst, section Common-mode feedback). One reviewer with no part in the design read the draft netlist before its layout was signed off and worked by hand calculation and schematic runs at the five corners and over 30 mismatch samples. The rows below are the review's findings, renumbered. Part of the review ran on an earlier draft whose MiM units were 0.5 pF, so its sense capacitors were 0.5 pF each, and the rest on the committed cp_cmfb with 0.2 pF units. The findings do not say which figures come from which.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Status
   * - DR-12
     - serious
     - The correction range is about 2.5 uA per output, not 5 uA. With a common-mode load on both outputs, 1 uA costs 8 to 27 mV over the corners and 2.44 uA collapses the common mode (-287 to +891 mV). The common-mode devices reach triode under the cascode rails near 2.5 uA. With the up sources 3 % narrow, both switches on at code 7, the error is -97 to -272 mV.
     - Range devices that stay off at rest beside the long matched ones, or a cascode bias of their own, and a driver transconductance near 150 uA/V per output.
     - Done by the redesign (Review of the redesigned common-mode feedback): cm_range reads 2.73 to 4.44 mV at the five corners in the `signoff sim` runs of the cm bench on the extracted block of commit e07904a (corners, and 30 Monte Carlo samples at tt), and the five cases of tests/test_cm_range_ngspice.py pass and have left tests/misses.
   * - DR-13
     - serious
     - cm_error_mc fails. On the extracted block in the CI run of d9875c9, 1 of 30 samples exceeds 20 mV: sample 23 reads 23.7 mV (both on, code 7, Vd = +1 V); the 30 read 2.4 to 23.7 mV, mean 7.4 mV, sigma 4.7 mV. The pump's own mismatch needs more correction than DR-12 allows. The schematic Monte Carlo run first cited here (signoff sim with --schematic, made while the cm bench was written) read 21 of 30 over 20 mV and -748 mV at worst. That figure is not relied on: the run took each analysis from the last solution, which on the extracted block gave false solutions (doc/ci.rst, section Whole CI run with the common-mode feedback), and single instances with m= read the mismatch about sqrt(m) too wide (doc/sizing.rst).
     - As DR-12.
     - Done: cm_error_mc reads 11.45 mV at worst (sample 5) in the `signoff sim` runs of the cm bench on the extracted block of commit e07904a (corners, and 30 Monte Carlo samples at tt), and left signoff/pending.
   * - DR-14
     - serious
     - Nothing sets the DC level of vb, the fast amplifier's output. A steady correction of 0.3 to 1.5 uA drives it to a rail, and the loop then runs on the driver path alone: phase margin 20 to 46 deg and undershoot 15 to 28 % after the 20 fC kick at -0.5 to -1 uA of load. Five of the 30 samples of that schematic run were in this state at rest (a run with the doubts of DR-13). On the extracted block in the CI run of d9875c9, 3 of 30 samples ring past 20 % at rest (samples 2, 11 and 28: 24.9, 21.9 and 26.3 %). cm_ringing is judged at the corners at rest, where it holds.
     - A DC path for vb, for example a resistor of about 200 kOhm from vb to the mirror node, with wider mirror loads so that vb rests near 0.7 V. A schematic trial of this held the margin near 100 deg at rest and the undershoot at 3 to 5 %, but not the range of DR-12.
     - Done: xrvb gives vb a DC path, and cm_ringing_mc reads 9.82 % at worst (sample 10) in the `signoff sim` runs of the cm bench on the extracted block of commit e07904a (corners, and 30 Monte Carlo samples at tt).
   * - DR-15
     - moderate
     - Up held alone for 3 us at code 7 with the up sources 3 % narrow moves the common mode 45 to 68 mV, and one gate line falls to 0.00 to 0.07 uA and must slew back.
     - A floor current in each gate line, and the fixes of DR-12 and DR-14.
     - Floors xfl_n and xfl_p hold each gate line at about 0.2 uA. The slewing case of the long form cm_startup, up held for 3 us at code 7 with 3 % of Ip drawn from both outputs before and during it, moves the common mode by 14.6 to 17.3 mV at the five corners and never leaves 20 mV (`make characterise` on the tree of commit 41b2b45). A step of the load is CR-1.
   * - DR-16
     - moderate
     - The quiescent current is the difference of 6.25 uA and about 5.8 uA, so mirror errors are multiplied about 14 times: 0.46 uA mean, 0.17 uA sigma and 0.015 uA least over 30 samples, 0.33 uA at fs_cold.
     - Set it by a ratio, near the plan's 1 uA.
     - Done: the quiescent current is a ratio of equal fingers plus the floor, 0.56 to 0.59 uA at the five corners on the schematic.
   * - DR-17
     - moderate
     - With vdd and ibias ramped over 2 us the common mode overshoots to 1.25 to 1.27 V and is still 13 to 44 mV high at 40 us. The sense node follows only about 0.71 of a fast common-mode step, because 0.2 pF of sense capacitance per resistor faces about 0.4 pF of input gates.
     - Sense capacitance at least five times the gate load on sense, or smaller input pairs.
     - Sense capacitance 0.4 pF against 38.5 to 41.6 fF of gate load (ratio 9.6 to 10.4). Start-up is in the long form cm_startup and is listed in tests/misses (CR-4).
   * - DR-18
     - minor
     - The first loop-gain runs moved both input pairs off the sense node and so read the crossover high, and ran ss and ff with nominal passives.
     - Keep the gate load on sense, and take the passives from the limits file.
     - Done. checks/cm_loop.py adds a copy of each input transistor on sense and reads the corners, passives included, from signoff/chargepump.limits.toml.
   * - DR-19
     - minor
     - The common-mode devices and their diodes hold about 1,440 um2 of gate, 58 % of the 2,500 um2 of the CMFB region.
     - Watch the area when resizing for DR-12.
     - Reported against the Layout table in doc/sizing.rst.

The review found no fault in the leak of SR-1 (mean 0.29 nA, sigma 1.27 nA over its own 30 samples), in the differential capacitance across the outputs, in the coupling-capacitor mismatch or in the supply current (184 to 199 uA over the corners against 300 uA).

Review of the redesigned common-mode feedback
---------------------------------------------

cp_cmfb was redesigned for RR-3 (doc/sizing.rst, section Common-mode feedback). One reviewer with no part in the design got Piloop architecture, the specification and the draft netlist, and worked the DR-2 case, start-up and the worst corners by hand calculation and schematic runs at the five corners and over 60 Monte Carlo samples. The draft differed from the committed cell: each driver side split between its gate line and its range copy in the driver's own drain fingers (2 and 4), the matched devices were narrower and rested at about 1 uA, and xcr_p went to vss. The rows below are the review's findings with their cover.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Status
   * - CR-1
     - serious
     - A common-mode load step larger than about 0.7 uA takes the outputs out of the control range for tens of microseconds. Up held alone for 3 us at code 7 with the up sources 3 % narrow moved the common mode by -410 to -825 mV for 24 to 33 us. Switching from idle into the DR-2 state gave -735 to -774 mV for 26 to 36 us, and a 5 uA step -951 to -1193 mV (drawn) and +934 to +1165 mV (pushed) for 30 to 51 us. The preamplifier's output drove the driver's tail above the source gate line, so the split devices left saturation and the matched source fell the wrong way, while the range source waited for its gate to cross the low-pass.
     - Keep the driver in saturation at full imbalance, make the range path fast, and add a transient case with up held for 3 us and a 3 % offset.
     - Open, in part. The driver stays in saturation (CR-2), and the slewing case of the long form cm_startup, with the 3 % load in place before up is asserted, stays within 20 mV (DR-15). A step still waits for the range path behind its low-pass. With the review's decks on the netlists of commit e07904a: up held for 3 us with the up sources 3 % narrow moves the common mode by -469 to -659 mV and is back within 20 mV 9.8 to 12.6 us after up is asserted; the step into the DR-2 state gives -716 to -749 mV for 27 to 38 us; 5 uA steps give -945 to -1175 mV drawn and +939 to +1178 mV pushed for 32 to 46 us. The low-pass is what keeps the loop stable under a steady load (CR-4), so a faster range path needs another form. Not in a test.
   * - CR-2
     - moderate
     - At ff_cold the driver's split device toward gp was in triode at rest (Vds 23 mV against Vdsat 51 mV), so its 1:2 split read 0.46:2.13 uA, all correction went through the range path, and with 5 uA pushed the loop gain crossed unity three times.
     - As CR-1.
     - Done. The driver ends in the diodes xda_d and xdb_d, which stay above its tail, and mirrors make the split. On the schematic xd_a keeps 0.31 to 0.72 V across it against a Vdsat of 0.05 to 0.08 V at the five corners.
   * - CR-3
     - moderate
     - The matched NMOS sinks were in triode at rest at every corner (cn_p 0.23 to 0.32 V against the 0.29 to 0.53 V their stack needed), the sink read 14 % under its diode at tt, the common-mode devices drove 5.3 to 9.6 nA across the filter at Vd = 0.9 V against the 5 nA of the leak budget, and cm_leak_mc read -5.98 nA at 3 sigma over the first 30 schematic samples.
     - Wider NMOS sinks that saturate under vcn.
     - Done. The matched sinks and their diode are 4/20 with two fingers in series, the sources 5/20 with four, and the quiescent current was lowered to about 0.58 uA. cm_leak_mc reads -3.51 and +3.26 nA in the `signoff sim` runs of the cm bench on the extracted block of commit e07904a (corners, and 30 Monte Carlo samples at tt).
   * - CR-4
     - moderate
     - With vdd and ibias ramped over 2 us the common mode went to the rail for 6 to 12 us and was last outside 20 mV 11.4 to 30.5 us after the ramp, because xcr_p on vss held the range sources fully on while vdd rose.
     - Tie xcr_p to vdd and shorten the range low-pass.
     - Open. xcr_p is tied to vdd. The low-pass was not shortened, because with 2 segments and 0.4 pF the loop rang past 60 % under a steady 5 uA load at every corner. The common mode now sits near 0.5 V until the range gates have come down, overshoots to about 1.1 V and is back within 20 mV 20.3 to 24.6 us after the ramp at four corners and still 20.3 mV away at the end of the 30 us run at ss_hot (`make characterise` on the trees of commits 91bfeda and 41b2b45, which gave the same figures to 0.1 us). tests/test_cm_startup_ngspice.py holds 10 us at tt and is listed in tests/misses.
   * - CR-5
     - minor
     - At fs_cold the preamplifier tail had 79 mV across it against a Vdsat of 81 mV.
     - A lower Vgs in the input pair.
     - Done. The input pair is 4/1 with two fingers, and the tail keeps 139 to 253 mV against a Vdsat of 80 to 132 mV on the schematic at the five corners.

The review found the DR-2 case within 4.0 to 9.9 mV at the five corners, cm_range within 5.1 to 14.1 mV, the quiescent current set by ratios, the range devices off at rest, a DC path at every node, and phase margins of 65 to 78 deg at rest, all on the draft. One schematic Monte Carlo sample read +415 mV in one run and could not be reproduced with the same seed, so it was not reported.

Review of the landed block
--------------------------

A second reading of the landed pump and common-mode feedback, listed in Design review of the plan as RR-1 to RR-3, ran a clean clone's CI, the mismatch deck that signoff wrote at tt and the layouts built from source.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Status
   * - RR-1
     - serious
     - Whole CI took 5,424 and 5,631 s on 8 cores against 60 minutes on two, and every bench was 5 to 10 times over its line.
     - Short forms in CI and long forms in `make characterise`, the short form's worst held against the long form's by checks/short_long.py.
     - Short and long forms built (doc/ci.rst, section Short and long forms). The two-core CI run of 41b2b45 took 38.9 minutes and every corner run is within its line. Open: 16 of the 30 cm samples are over their 30 s line by gmin stepping at Vd of -1 or +1 V, and the fault stage took 977 s against 15 minutes, because the layout fault cmfb_sense_open leaves the cm bench without its guesses (doc/ci.rst, sections Convergence, Bench times on two cores and Faults).
   * - RR-2
     - serious
     - On the extracted block every DC point fell back to gmin stepping: 236 Newton iterations for the mismatch deck's first operating point and 2,534 for one sweep of 11 points.
     - The cause found and mended in the design or the bench.
     - Done. HSPICE compatibility solves every .dc point from a cold start, nfet_01v8 shorter than 0.2 um stops Newton at the cold corners, and the bias rails and common-mode amplifier need guesses (doc/ci.rst, section Convergence). The nfets of logic, drivers and trim switches are 0.2 um long and every bench includes benches/nodesets.sp. Rows of the project's own hold the mismatch and cm benches to 150 iterations for the first operating point, 20 a point and no stepping at every corner; tests/test_convergence_ngspice.py holds the schematic at tt.
   * - RR-3
     - serious
     - The common-mode loop reaches about 2.5 uA of correction against 5 uA, cm_error_mc reads 23.7 mV in one sample, and 3 of 30 samples ring past 20 % at rest.
     - Quiescent current by a ratio, range devices off at rest, a DC path at every amplifier node; rows cm_range and cm_ringing_mc.
     - Done by the redesign of cp_cmfb (Review of the redesigned common-mode feedback). cm_range, cm_ringing_mc and cm_error_mc are met in the `signoff sim` runs of the cm bench on the extracted block of commit e07904a (corners, and 30 Monte Carlo samples at tt) and left signoff/pending.
