CI and bench times
==================

CI runs `bash .ci/run` from a clean clone. The script installs the apt packages it uses, checks that PDK_ROOT, ngspice, magic, netgen, klayout and signoff are there, runs `make test`, and then `make`, which writes the loop sizing, builds the tables, netlists and layouts from source and runs `signoff run signoff/chargepump.toml` whole. It prints signoff/pending on the way out and fails when signoff fails. Piloop architecture, section Sign-off and CI, gives CI 60 minutes on a 2-core machine, a DC sweep on the extracted block at most 20 Newton iterations a point and a run's first operating point at most 150, and asks for every bench to be timed on the extracted netlist on two cores before it joins CI.

Convergence
-----------

Every operating point of the benches is found by Newton alone, from initial guesses that each bench includes from benches/nodesets.sp. The guesses are parameters. They start between the corners of the specification, and a bench replaces them with the node voltages of its own first operating point (the loops after "guesses from the first operating point" in each deck). The logic nodes and cascode gates of a pump state follow st_up and st_dn, so a bench changes the pump state with alterparam and reset, which reloads the guesses, and changes the trim code and the swept source with alter. Every deck echoes a label before each `rusage totiter`, and the post scripts print newton_first_op, newton_per_point (the worst analysis after the first operating point) and newton_stepping (gmin and source stepping notes in the log). Rows of the project's own in signoff/chargepump.toml hold the mismatch and cm benches to 150, 20 and 0 at every corner. Every guessed node also hangs from ground through 1e15 Ohm, a thousandth of the gmin that ngspice puts across each junction: the extracted block of a layout fault (cmfb_sense_open) names only the nets labelled in the top cell, and ngspice stops with a syntax error on a guess given by a parameter at a node that does not exist, where it only warns about a numeric guess. The resistors make the node exist. They moved the idle leak of the cm bench at tt by 2e-7 nA.

The table gives the figures of the short forms on the extracted block in the clean-clone CI run of commit fa191b9 on 8 cores (the post logs of build/signoff/chargepump/spec); the two-core CI run of 2bbf718 printed the same at the corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - First operating point, corners
     - Per point, corners
     - Per point, 30 samples
     - Stepping
   * - mismatch
     - 15 to 16
     - 13.3 to 15
     - 14 to 23.7
     - none
   * - cm
     - 15 to 19
     - 14 to 16
     - 14 to 20
     - none
   * - trim
     - 15 to 16
     - 14 to 15
     -
     - none
   * - supply
     - 15 to 19
     - 13
     -
     - none

One sample of the mismatch bench, sample 20, reads 23.7 iterations a point, over the 20 that the plan sets for the corners. Its three sweeps of each code take 71 iterations for three points, each of them a cold start. The same sample holds the largest common-mode error of the cm bench (22.7 mV). The cause of its higher count was not separated. No row holds the samples, and tests/test_convergence_ngspice.py holds the schematic at tt.

Cause. Three things added up, found by operating points of the extracted block and of the schematic, counted with `rusage totiter`, with scripts kept outside the project (not committed):

1. The kit's start-up file, which signoff's .spiceinit repeats, sets ngbehavior=hsa. In HSPICE compatibility ngspice solves every point of a .dc sweep as a new operating point from the devices' junction defaults, as .op does, and does not start from the last point. cp_bias alone at tt took 371 iterations for its operating point and 371 for every point of a sweep of a source it does not see; without the compatibility mode it took 65 and 7.7. So a sweep costs a cold operating point per point, and a point can cost no more than 20 iterations only if a cold start from good guesses does.
2. nfet_01v8 shorter than 0.2 um stops Newton when it is on with a small drain-source voltage at the cold corners. One device with its gate at 1.8 V and its drain through 1 MOhm to 1.8 V took 133 iterations and gmin stepping at ff_cold for W = 4 and L = 0.15 um, and 10 iterations at L = 0.2 um. Over W = 1 to 12 um, L = 0.15 um failed at every width at ff_cold and from 5 um at fs_cold, and L = 0.18 um failed at ff_cold for 5, 7, 8, 10 and 12 um. L = 0.2, 0.25, 0.3 and 0.5 um took at most 11 iterations at all five corners, and pfet_01v8 took at most 8 at every length. Two inverters of the steering logic at ff_cold, input high, took 135 iterations and gmin stepping. Every gate of the steering logic, every driver and every trim switch had such a device.
3. From the junction defaults Newton does not find the bias rails and the common-mode amplifier. The NMOS pump bias diode alone, cascoded and fed by the PMOS mirror with its rails held by sources, took over 1,000 iterations without converging at tt, and 10 with a guess on vbn alone. On the schematic at tt, with good guesses elsewhere, a guess 0.15 V high on vbp or on vcp brought the first operating point from 28 iterations back to gmin stepping. At fs_cold a guess of 0.25 V for the driver pair's tail (exact 0.18 V) did the same to the cm bench, and one of 0.65 V for bias_p (exact 0.58 V) to the supply bench at code 7. The stack nodes of the steering nand and nor gates are held only by leakage while both of their devices are off; a guess on them alone took an operating point at ss_hot from 28 iterations to 16. A guess of the wrong trim code on a trim leg stopped Newton at every corner, so the legs take none.

The bisection of the issue (cp_bias without its NMOS cascode-bias generator, the common-mode amplifier under forced outputs) found the parts where 2 and 3 meet. Each of the changes it lists left the count within 10 % because none of them touched the cold start of every point.

Mend. In the design, every nfet_01v8 of the steering logic, the cascode drivers and the trim switches is drawn at L = 0.2 um in place of 0.15 um, with the same widths (piloop/pump.tcl, netlists/cp_core.spice and cp_bias.spice). In the benches, the guesses of benches/nodesets.sp. The first-operating-point defaults lean the way that Newton recovers from: the pmos rails (vbp, vcp, bias_p) and the nmos pair tails low, the nmos rails (vbn, vcn) high. No tolerance, gmin or solver option was changed.

The redesigned common-mode feedback (doc/sizing.rst) brought three more causes, found by operating points of the signoff decks at the five corners with scripts kept outside the project (not committed). Its range lines are either at a rail or conducting, and from a guess of the wrong state Newton fell back to gmin stepping. From a guess in between it finds either state, but the best level differs with the corner: the first operating point at ff_cold took 1,209 iterations with the driver diode da guessed at 0.75 V and 18 at 0.70 V, and the range source line at 0.85 V gave 20 to 23 a point at ss_hot and sf_hot, where 1.2 V gave 17. Under a 5 uA load the cascode sources cs_p and cs_n move by 0.1 V, and with every other node of the common-mode feedback at its exact value a guess of cs_n at rest still took 1,088 iterations where the exact one took 9. Mend, in the cm bench: the range source line is guessed from the PMOS bias pb of the first operating point, 0.6 V above it at idle, 0.45 V with one pump source steered and 0.3 V with both; the range sink line is guessed at 0.15 V; and the load points move the amplifier, range and cascode-source guesses in proportion to the load. A `reset`, which reloads the guesses, takes about 2 s on the extracted block, so the bench resets once per pump state and not per point: guesses that followed the last point, with a reset per point, took 81 s for a corner without its transient against 33 s without them. Loads of 1 and 2.5 uA in the long form cm_range fell back to gmin stepping from every guess tried, and one (+1 uA, Vd = +1 V at tt) landed on a false solution 524 mV high, so the long form keeps 0 and 5 uA. On the extracted block of commit e07904a the cm bench's first operating point took 18 to 20 iterations and its later points 12 to 20, so cm_newton_point held with no margin at ss_hot, ff_cold and fs_cold; in the two-core CI run of 41b2b45, with code 7 alone, they read 18 to 20 and 17 to 19. In the Monte Carlo samples, which no Newton row judges, 8 of the 30 samples fell back to gmin stepping at one or more points with codes 2 and 7 (CI run of 409ba5b), and 16 of 30 with code 7 alone (CI run of 41b2b45), at Vd of -1 or +1 V in the up, dn or both state. None stopped, and since the res_high_po loads none printed an error. Probes of the 35 decks of that run, kept outside the project, left the count at 15 to 16 when the guesses of the cascode sources were dropped, when the output guesses followed Vd through a reset before every point, and when a code 2 point or the Vd = 0 point went first. A guess between on and off for the range sink line, a guess taken from the state before, and guesses that followed the sign of the range line in the dn state each made it worse or moved it to other samples. In sample 9 the guessed nodes at Vd = -1 V lie within 14 mV of their values at 0 V, where Newton needs 16 iterations, so the cause is not in the guessed nodes and was not found. This keeps 16 cm samples over their 30 s line (section Bench times on two cores).

tests/test_convergence_ngspice.py runs the short mismatch bench on the committed netlists at tt and fails above 150 iterations for the first operating point, above 20 a point or on any stepping. It read 10 and 9.3.

Short and long forms
--------------------

The benches in signoff/chargepump.toml are short forms. Each keeps the points that decide its rows. The long forms in benches/long/, listed in signoff/characterise.toml, hold the full sweeps and the figures that no row judges. `make characterise` runs both forms with `signoff sim` on the extracted block at the five corners, holds each row's worst of the short form against the long form's with checks/short_long.py (a tenth of the row's limit), and writes doc/characterisation.rst. The cm_range row of the short cm bench is held against the worst point of the long cm_range bench, which a row of the same name in signoff/characterise.toml reads.

.. list-table::
   :header-rows: 1

   * - Bench
     - Short form, in CI
     - Long form, outside CI
   * - mismatch
     - codes 0 and 7; outputs at 0.4, 0.9 and 1.4 V; idle, up and dn
     - codes 0, 2 and 7; outputs from 0.4 to 1.4 V in 0.1 V; pulse gain at codes 0 and 7 and outputs of 0.45, 0.9 and 1.35 V
   * - cm
     - code 7; Vd of -1, 0 and +1 V; idle, up, dn and both; 5 uA drawn from and pushed into both outputs at code 7, idle, corners only; ringing with steps of 10 ns to 5 us after the kick
     - codes 2 and 7; Vd from -1 to +1 V in 0.5 V; the same load points; ringing with steps of 10 ns
   * - trim
     - all eight codes, idle, up and dn
     - the same
   * - supply
     - code 7, outputs by the CMFB, then held with idle, up and dn
     - the same
   * - cm_range
     -
     - no load, and 1, 2.5 and 5 uA drawn from and pushed into both outputs, at Vd of -1, 0 and +1 V, idle, code 7
   * - clamp
     -
     - dump voltage with the sinks 3 % and 6 % strong and weak, idle, codes 0 and 7
   * - cm_startup
     -
     - code 7, Vd held at 0; vdd and ibias ramped from 0 over 2 us, idle, to 30 us; up held from 1 to 4 us with 3 % of Ip drawn from both outputs, to 19 us

The worst mismatch lies at code 7 and an output of 1.4 V at every corner, and in every one of the 30 samples at an end of the range (0.4 or 1.4 V) at code 0 or 7. The long and the short form gave the same figure in each of the 30 samples and at each corner (`signoff sim` of both forms, with samples, on the tree of commit 2e5afa0; the corners are in doc/characterisation.rst). With the redesigned common-mode feedback the undershoot comes about 60 ns after the kick, and steps of 50 ns read it 1.4 to 3.6 points above the long form's 10 ns at the five corners (`make characterise` on the tree of commit 91bfeda), more than the 2 points that checks/short_long.py allows; 20 ns still read 2.1 points high at fs_cold. The short form now takes steps of 10 ns over 5 us after the kick and gave the long form's figure at every corner (`signoff sim` of commit e07904a). The error and leak figures of the two cm forms are the same at every corner.

Since commit 41b2b45 the short cm form runs code 7 alone. In the CI run of 409ba5b (codes 2 and 7, post logs and the cm_*.txt files of build/signoff/chargepump/spec/cm) code 7 held the worst common-mode error at each of the five corners, and in the 30 samples the worst over both codes lay at most 0.78 mV (a twenty-fifth of the 20 mV limit) above the worst of code 7 alone. The largest, 8.73 mV in sample 12, was a code 7 point. `make characterise` of 41b2b45 gave the same cm_error, cm_ringing and cm_range from both forms at every corner (doc/characterisation.rst). The ringing now runs in the idle state after its three points, from the guesses of that state, so it needs no reset of its own, and the trims are set after each reset because a reset puts the trim sources back to code 0. The long cm_range form holds loads of 1 and 2.5 uA again: with the res_high_po loads their errors lie between those of no load and 5 uA at every corner (`signoff sim signoff/characterise.toml cm_range` on the tree of 41b2b45), but they still fall back to gmin stepping, 8 to 12 notes a corner, which no row judges outside CI.

The cm_startup bench reads how far the common mode strays from 0.9 V after the ramp and after up is asserted, and when it last enters 20 mV of 0.9 V after the ramp and after up is released. A common mode that is still outside at the end of the run is printed as the whole time to the end (28 and 15 us) with startup_recovered or slew_recovered at 0. Its transients run with steps of 10 ns. On the schematic of the previous cp_cmfb (commit 4d7de5e) at tt, steps of 5 and 2 ns moved the start-up excursion by at most 1.2 mV of 733 mV and the recovery by at most 8 ns of 21.46 us, and left the slewing figures within 0.1 mV.

Bench times on two cores
------------------------

Each time below is the wall time of one ngspice run of a short form on the extracted block in the two-core CI run of commit 41b2b45 (a clean clone beside the project, `taskset -c 0,1`, under `env -i` with an empty HOME). They are read from the times of each run's command and log files in build/signoff/chargepump/spec, where signoff ran two at a time, one ngspice thread each. Cores 2 to 7 of the 8-core machine ran `make characterise` for the first 19 minutes of it. Times include reading the kit's models and the extracted block. The lines are those of Piloop architecture, section Benches.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
     - Line
     - 30 samples
     - Line
   * - mismatch
     - 31 (15.1)
     - 61 (14.7)
     - 13
     - 13
     - 14
     - 35
     - 13 to 15
     - 25
   * - cm
     - 34 (35.0)
     - 32
     - 34
     - 32
     - 35 (34.7)
     - 40
     - 25 to 32 in the 14 samples with no stepping, 34 to 71 in the 16 with stepping
     - 30
   * - trim
     - 18
     - 19
     - 19
     - 19
     - 19
     - 25
     -
     -
   * - supply
     - 11
     - 12
     - 12
     - 12
     - 11
     - 20
     -
     -

The mismatch runs at tt and ss_hot were the first two of the spec stage and overlapped drc, lvs and pex. The same decks run again as a pair on cores 0 and 1 of the idle machine took the times in brackets, as did cm at tt and fs_cold. So did two cm samples: sample 12 (no stepping) 26.6 s and sample 9 (six operating points with gmin stepping) 63.8 s.

Every corner run is within its line. Of the cm samples, 16 of 30 are over the 30 s line, each by the gmin stepping of one to six of its twelve operating points. The samples with no stepping took 25 to 32 s, three of them over the line by 1 to 2 s. This is a miss, written in section Convergence. The 30 cm samples together took 1,191 s of the two cores' time.

Whole CI run on two cores
-------------------------

A whole `bash .ci/run` from a clean clone of commit 41b2b45 beside the project, under `env -i` with an empty HOME, PATH and PDK_ROOT, pinned to two cores with `taskset -c 0,1` on the 8-core machine, started at 19:38 on 25 December 2026 and exited 0 after 2,336 s (38.9 min) with SIGNOFF OPEN and faults 3 of 3. The stages below are read from the log's times and signoff's own figures. The run of commit 409ba5b, the same tree with the cm bench at codes 2 and 7, exited 0 after 3,070 s with spec 1,268 s and faults 1,482 s.

.. list-table::
   :header-rows: 1

   * - Step
     - Two cores (s)
     - Line of the plan (min)
   * - set-up and `make test` ("607 passed, 4 failed", the four listed in tests/misses)
     - about 180
     -
   * - device and mismatch tables, netlists, layouts
     - 127
     - 6 with the line above
   * - drc, lvs and pex, side by side
     - 60
     - 3
   * - spec: mismatch, cm, trim and supply at five corners, 30 samples of mismatch and cm
     - 1,050
     - 7 + 14
   * - faults: cascode_undersized, cmfb_sense_open, cmfb_sense_open_lvs
     - 977
     - 13
   * - loop transients, not built
     -
     - 17
   * - whole run
     - 2,336
     - 60

Faults
------

In the run above cmfb_sense_open took about 16 minutes: its five corners of the cm bench, two at a time, took 181 to 375 s each on the faulted block, where every operating point falls back to gmin stepping (section Fault stage with the redesigned common-mode feedback), and cm_error read 465.4 to 475.9 mV. The fault stage took 977 s, over the 15 minutes that it may take on two cores by 1.3 minutes and over the plan's line of 13 minutes by 3.3. The cause is the layout fault itself: its extracted block names only the ports, so no guess of benches/nodesets.sp lands on it. Labels in the top cell of chargepump for the nets that the guesses need would give the guesses back, but those nets lie inside the subcells and the extraction of a failed LVS names nets by their coordinates. That was not tried.

Budget
------

The two-core run took 38.9 of its 60 minutes. The benches still to come have these lines in Piloop architecture, section Benches: calibration and loopac 25 s a corner each, lock and ripple 120 s and settling 180 s. At five corners on two cores that is 2.1 minutes of DC and .ac benches and 17.5 minutes of loop transients, 58.5 minutes in all, which leaves 1.5 minutes for the faults of the loop benches, r2_shorted among them. The fault stage has to come down by the 3.3 minutes above, and the cm samples by their stepping, before those land.

Mismatch samples after the netlist change
-----------------------------------------

The change of the logic lengths moved the Monte Carlo figures of the mismatch and cm benches, though neither bench reads those devices. The extracted netlist lists the devices in another order, so each of the 30 fixed seeds hands its draws to other devices. updown_mismatch_mc reads 2.07 % (mean plus 3 sigma) against 3.14 % in the run of 94e5edf, the outp half's signed mismatch at code 7 and 0.9 V has a sigma of 0.527 % against 0.851 %, and cm_leak_mc reads -2.76 and +2.73 nA against -3.48 and +3.35 nA. The old mismatch bench, run on the new netlist for sample 1, gave 0.654 % where the new bench gave 0.655 %, and the corner tt reads -0.332 % on the old extracted netlist and -0.330 % on the new one, so the benches do not cause the move. Tighter solver tolerances (reltol 1e-5, vntol 1e-9, abstol 1e-15) left the leak of eight cm samples unchanged to 1e-5 nA.

`make characterise` ran the short mismatch bench over 300 samples at tt (`signoff sim signoff/chargepump.toml mismatch --corner tt --samples 300`, on the tree of commit 2e5afa0, cores 4 to 7 of the 8-core machine). The outp half's signed mismatch at code 7 and 0.9 V has a sigma of 0.725 % against the 0.820 % that `piloop netlist` predicts from the mismatch table, a ratio of 0.884, and updown_mismatch_mc reads 2.96 % over the 300. Six consecutive sets of 30 of the first 199 samples read 0.527, 0.613, 0.766, 0.680, 0.859 and 0.739 %, so the 30 samples of a sign-off cannot hold the prediction to the 30 % of checks/mismatch_compare.py; the set of this netlist reads a ratio of 0.642 and the set of the netlist before, 1.037. `make` no longer runs that comparison. `make characterise` holds it to 30 % over the 300 samples, and `make compare` prints it for the 30 samples of the last sign-off. Over the 300 samples the first operating point took 15 to 24 Newton iterations and the later analyses 14 to 24.3 a point, with no stepping.

Earlier runs
------------

The clean-clone CI runs of commits 2497a3b, 98c47cb and d9875c9 on an 8-core machine took 5,424 s (stopped), 6,295 s (failed) and 5,631 s. Every DC point of their benches needed gmin stepping, the mismatch bench took 139 s at tt on two cores and each cm run 185 to 276 s. A whole run of commit d3c5233 on two cores took 3,395 s, before cp_cmfb was drawn.

Fault stage with the redesigned common-mode feedback
----------------------------------------------------

The two-core CI run of commit b231b65 (a clean clone, `taskset -c 0,1`, 4,610 s, exit 2) did not sign off. Its spec stage took 2,304 s, with a reset per point in the cm bench (mended in e07904a), and Monte Carlo sample 16 stopped on an overflow in a res_xhigh_po body during gmin stepping. Its fault stage took 1,937 s and missed cmfb_sense_open: on the extracted block of that layout fault the nets inside cp_cmfb carry names made from coordinates, so none of the cm bench's guesses land, every operating point falls back to gmin stepping, and at tt and fs_cold the run stopped on the same overflow. ss_hot, ff_cold and sf_hot read 466 to 474 mV, but an item with a run that gave no value does not count as failed. With source stepping in place of gmin stepping (`.option gminsteps=0`) the faulted run at tt stopped on the overflow as well.

Cause and mend (commit e807c66). The overflow is the kit's res_xhigh_po body, whose resistance grows with the voltage across it (sqrt(1 + (1.304 Efac V)^2)). A node held only by drains and such a resistor can run away during Newton: the higher its voltage, the larger the resistance that holds it. Cold operating points of the schematic with xrs_p's sense end opened, at the five corners and twelve points each (pump idle, up, dn and both; Vd of -1, 0 and +1 V; no guesses), printed 1 to 5 such errors at every corner. With the preamplifier loads xrl_a and xrl_b and the DC path of vb, xrvb, replaced by linear resistors of the same value (a probe, not committed) they printed none; with only xrvb replaced, one remained at ff_cold; with the sense resistors or the range low-pass replaced, 1 to 5 remained. These four segments are now res_high_po_0p35 (doc/sizing.rst, section Common-mode feedback), whose model has no voltage term. The same probe on the new netlists printed no error at any corner, clean or with the sense end open, and the open sense end read 465 to 476 mV. On the extracted block of the layout fault (`signoff sim` of the cm bench in a patched copy of commit e807c66) every corner ran to its end with no error and cm_error read 465.4 to 475.9 mV, and the two-core CI run of 409ba5b caught the fault (section Whole CI run on two cores).
