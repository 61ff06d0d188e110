CI and bench times
==================

CI runs `bash .ci/run` from a clean clone. The script installs the apt packages it uses, checks that PDK_ROOT, ngspice, magic, netgen, klayout and signoff are there, runs `make test`, and then `make`, which writes the loop sizing, builds the netlists and layouts from source and runs `signoff run signoff/chargepump.toml` whole. It prints signoff/pending on the way out and fails when signoff fails. Piloop architecture, section Sign-off and CI, gives CI 60 minutes on a 2-core machine, and DR-9 of the design review asks for every bench to be timed on the extracted netlist on two cores before it joins CI.

Tables and netlists
-------------------

`make` writes the device tables and the mismatch table into build/tables and the netlists into build/netlists before sign-off, and signoff compares them with the committed copies ([[rebuilt]] in signoff/chargepump.toml). A whole `taskset -c 0,1 tclsh bin/piloop tables --out build/tables/timing` took 93.0, 92.0 and 99.7 s in three runs on an otherwise idle 8-core machine on 24 December 2026, a median of 93.0 s. The same command with --mismatch took 162.3 s in one run, so the mismatch table adds about 70 s. That is under five minutes, so `make` regenerates it with the device tables. `tclsh bin/piloop netlist` takes about 1 s.

Bench runs on two cores after the netlists from the tables
-----------------------------------------------------------

The netlists from the device tables have wider cascodes and sinks, and their extracted block has 1,551 transistor instances against 897, so every bench is slower. The decks that signoff wrote for the netlists of commit 94e5edf were run alone in their own folders with `taskset -c 0,1 ngspice -b run.sp` on the same idle machine, after the table runs above. The mismatch bench at tt took 139.3 s and the trim bench at tt 89.5 s, against 81.1 and 43.5 s for the hand design below and the plan's lines of 20 and 15 s. The whole spec stage of signoff took 1538 s on 8 cores against 577 s for the hand design, and the fault entry 655 s against 173 s. A whole CI run on two cores was not made for these netlists. Scaling the two-core stages of the hand design's run below (spec 2740 s, faults 570 s) by the ratios on 8 cores gives about 7,300 s and 2,200 s, or close to 2.8 h for the whole run, almost three times the plan's 60 minutes. This is an estimate, not a measurement.

Bench runs on two cores for the hand design
-------------------------------------------

Each run below is one ngspice run of the deck that signoff wrote for commit f4044c5 (run.sp and the extracted cells.spice in build/signoff/chargepump/spec/BENCH/RUN), copied to its own folder and run alone with `taskset -c 0,1 ngspice -b run.sp` on an otherwise idle 8-core machine. build/timing/run.sh, which is not committed, made the runs one after the other on 24 December 2026. Each run is one ngspice thread.

.. list-table::
   :header-rows: 1

   * - Bench and run
     - Time (s)
     - Line of the plan (s)
   * - mismatch, tt
     - 81.1
     - 20
   * - mismatch, ss_hot
     - 71.9
     - 20
   * - mismatch, one Monte Carlo sample at tt (DC sweeps only)
     - 42.6
     - 20
   * - trim, tt
     - 43.5
     - 15
   * - trim, ss_hot
     - 34.1
     - 15

Every bench is over its line, the mismatch bench by 3.6 to 4 times. A bench that grows past its line is to be shortened before anything else is added (Piloop architecture, section Sign-off and CI), so this is the first item of the next change that adds a bench.

Where the time goes, read from the output files' times in the mismatch run at tt: reading the kit's models and the extracted netlist and the first operating point take 14 s, the nine DC sweeps of 11 points take 32 s, and the six transients of 702 ns take 35 s. A deck with only the operating point took 16.3 s on one core, almost all of it reading. The DC sweeps are slow because ngspice needs about 200 Newton iterations for each point of the extracted block (2,276 for one sweep of 11 points) and falls back to gmin stepping at 20 to 32 points of a run (counted in each run.log). The schematic netlist needs about 49 iterations a point. With the rails and bias held by ideal sources, removing the dump clamp from the schematic, or giving the dump node a nodeset, brought the first operating point from about 300 iterations with gmin stepping to about 80 without, so the dump node, held between the clamp's two diodes and the steered sinks, is one cause. The options reltol = 1e-4, abstol = 1e-10, vntol = 1e-5 and itl4 = 100 each left the sweep on the extracted block between 2,050 and 2,276 iterations and 23.6 to 28.2 s (the scripts of this study were run in build/conv and are not committed). The cause on the extracted block is not found.

Estimated share of the CI budget
--------------------------------

From the times above, on two cores running two benches at once: five corners of both benches take about (5 x 76 + 5 x 39) / 2 = 290 s against the plan's 20 min for all benches at five corners, and the 30 Monte Carlo samples of the mismatch bench take about 30 x 43 / 2 = 640 s against the plan's 9 min for 30 samples of two DC benches, which they exceed alone. These two lines are estimates from single runs, not measured as a whole.

Whole CI run
------------

The stop check of this project ran CI on commit f4044c5 and reported it passing in 851 s; that machine's core count was not recorded.

A whole `bash .ci/run` from a clean clone of commit d3c5233, run under `env -i` with an empty HOME, the system PATH and PDK_ROOT only, and pinned to two cores with `taskset -c 0,1` on an otherwise idle machine, exited 0 after 3395 s (56.6 min), under the 60 minute line of Piloop architecture, section Sign-off and CI. Of that, `make test` reported 203 passed, 3 failed (the three cases listed in tests/misses); signoff took drc 42 s, lvs 8 s, pex 8 s, the spec rows 2740 s (5 of 16 judged, the others pending rows of later issues) and the fault 570 s, and ended in SIGNOFF OPEN. The margin under the line is 3.4 minutes, and every later bench adds to it, so the bench times above have to come down before the CMFB and loop benches land.

Whole CI run with the common-mode feedback
------------------------------------------

A whole `bash .ci/run` from a clean clone of commit 2497a3b beside the project, under `env -i` with an empty HOME, the system PATH and PDK_ROOT only, on an 8-core machine shared with two idle helpers, was started at 20:42 on 24 December 2026. `make test` gave "451 passed, 8 failed", the eight cases listed in tests/misses. signoff passed lock, rebuilt (16 of 16), drc (55 s), lvs (12 s) and pex (12 s). The spec stage took 3335 s, about twice the 1538 s before cp_cmfb, because every bench now carries the extracted cp_cmfb and the cm bench adds 35 runs. It ended in ERROR: 3 of the 30 Monte Carlo runs of the cm bench (samples 2, 17 and 29) were voided by ngspice, whose first Newton iterations of an operating point drove a sense resistor segment past 1e150 V and printed an "out of range" error. Commit befdb19 then set rshunt = 1e15 Ohm in benches/cm.sp. The three voided decks, rerun alone with that option from the folders signoff wrote, completed; the next run below shows that this was not a fix. In the same run the fault entries cmfb_sense_open (cm_error 414.7 to 494.9 mV under the patch) and cmfb_sense_open_lvs (lvs fails on cp_cmfb and chargepump) were caught. The cm bench was not timed alone on two cores, so DR-9's rule for a new bench is not met.

The CI run of this project on commit 98c47cb failed after 6295 s (exit 2); the part of its output that the issue tracker keeps does not show the failing check. A whole `bash .ci/run` from a clean clone of the same commit, under `env -i` with an empty HOME on the same 8-core machine, was started at 00:02 on 25 December 2026 and stopped at 01:03, once the cm bench had finished, because cm_leak_mc had already failed. `make test` gave "451 passed, 8 failed" as before; lock, rebuilt, drc (64 s), lvs (14 s) and pex passed. In the cm bench, 12 of the 30 Monte Carlo samples (4, 5, 6, 7, 8, 12, 13, 16, 17, 20, 23 and 27) had one to three points with about 1 mA through the floating source vd and an output up to 0.6 V beyond a rail, among them a leak of -4997 nA in sample 5. No element of the block carries 1 mA: these are false solutions, which the kit's res_xhigh_po body allows because its resistance falls with the voltage across it and goes negative near 1 kV. All but one came from an analysis started from the last solution of another pump state or code, or 1 V along a sweep; in sample 13 the run's first analysis had them too, so rshunt, the one change since the run of 2497a3b, had a part, and which of the two set them off was not separated. A fresh operating point of the same state of sample 5, run alone with rshunt but without signoff's .spiceinit, gave 0.913 V of common mode and -14.8 nA.

benches/cm.sp now drops rshunt, starts every analysis from a fresh operating point (the pump state and trim code are parameters, set by alterparam and followed by reset) and sets noopiter, which goes to gmin stepping at once. cm.py refuses a point with more than 0.5 mA through vd. The 35 decks that signoff wrote in that run were rebuilt with the new bench body and run in their own folders, 8 at a time, with signoff's .spiceinit, and cm.py run on each (the scripts that rebuilt and ran them were kept outside the project and are not committed). No run printed an error or a refused point. The figures of the corners are those of the run of 2497a3b to within 0.002 mV of error and 0.0001 percentage points of ringing. Over the 30 samples, leak_na has a mean of -0.064 nA and a sigma of 1.138 nA, so mean minus and plus 3 sigma are -3.48 and +3.35 nA against 5 nA; error_mv reads 2.41 to 23.74 mV, over 20 mV in sample 23 only (cm_error_mc stays pending). Each run took 185 to 276 s with eight at once. The same fix without noopiter (reset only) was run on 14 samples; samples 2, 17 and 29 then printed the "out of range" error again, and none of the 14 had a refused point.

A whole `bash .ci/run` from a clean clone of commit d9875c9 beside the project, under `env -i` with an empty HOME, the system PATH and PDK_ROOT only, on the same 8-core machine, started at 01:38 on 25 December 2026, exited 0 after 5631 s with SIGNOFF OPEN. `make test` gave "456 passed, 8 failed", the eight cases listed in tests/misses. signoff passed lock, rebuilt (16 of 16), drc (58 s), lvs (10 s), pex (10 s) and faults (3 of 3, 2232 s); spec was OPEN after 3191 s, 8 of 17 items passed, every failing item on signoff/pending. All 35 cm runs completed with the figures of the rebuilt decks above, and cm_leak_mc read -3.479 nA at its worse end against 5 nA. Under the fault patch cmfb_sense_open, cm_error read 414.7 to 494.9 mV at the five corners. The fault stage took 2232 s against 641 s in the run of 2497a3b, most of it one run of cascode_undersized at fs_cold left alone at the end; that run's time was not broken down. No run was made on two cores.
