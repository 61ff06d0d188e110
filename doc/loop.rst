Loop sizing
===========

`bin/piloop size [SPEC]` sizes the loop filter of the charge-pump synthesizer, maps it onto SKY130 devices and prints the loop figures of both the sized and the mapped filter. The equations live in piloop/loop.tcl, the device mapping in piloop/devices.tcl and the input checks in piloop/spec.tcl.

Loop model
----------

The pump delivers Ip times the phase error over 2 pi into a filter that floats between outp and outn. The filter is C1 in parallel with R2 in series with C, so

.. code-block:: text

   Z(s) = (1 + s R2 C) / (s (C + C1) (1 + s R2 C C1 / (C + C1)))
   G(s) = Ip Kvco Z(s) / (N s) = K (1 + s tz) / (s^2 (1 + s tp))

   K = Ip Kvco / (N (C + C1))    tz = R2 C    tp = R2 C C1 / (C + C1)

with Kvco in Hz/V, which cancels the 2 pi of the pump. Without C1 the closed loop is of second order with

.. code-block:: text

   wn = sqrt(Ip Kvco / (N C))    zeta = wn R2 C / 2

and the sizing inverts these for C and R2 from fn and zeta, then sets C1 = C / c_over_c1. C1 is the total differential capacitance across the outputs. The floating C1 that is drawn is the total less the other capacitance across the outputs, which is c_cm/2 (the two common-mode capacitors in series) and c_sense/2 (the two sense capacitors in series). The block's own device and wiring capacitance across the outputs is not subtracted, so the total C1 of the extracted block is larger than the sized one, and the printed loop figures are those of the filter alone.

Printed figures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - Zero, third pole
     - 1/(2 pi tz) and 1/(2 pi tp)
   * - Crossover, phase margin, continuous
     - where abs(G(j w)) = 1, and 180 degrees plus the phase of G there
   * - Sampling lag at crossover
     - wc T / 2 with T = 1/fref, the lag of a hold over one reference period
   * - Phase margin, discrete time
     - the margin of the sampled loop L(z) below, where abs(L) = 1 on the unit circle
   * - Largest closed-loop pole
     - the largest abs(z) of the roots of 1 + L(z)
   * - Settling
     - last time the VCO frequency leaves 0.1 % of the new frequency after N steps by one, from the continuous closed loop G/(1+G), worse of the step up (loop at N+1, band 0.1 % of (N+1) fref) and the step down (loop at N, band 0.1 % of N fref)
   * - Ripple per 10 nA of leak
     - 10 nA x T / C1, the step on C1 when the pump cancels a steady leak once per reference cycle

The pump charge arrives as a short pulse at each reference edge, so the sampled loop is the impulse-invariant transform of G(s):

.. code-block:: text

   L(z) = K T (T z/(z-1)^2 + (tz - tp) z/(z-1) - (tz - tp) z/(z-a))    a = exp(-T/tp)

Its closed-loop poles are the roots of a cubic in z, found in closed form (piloop::loop::dt_poles). Note that the discrete-time margin of the default design (53.8 degrees) lies well above the continuous margin less the sampling lag (43.4 degrees). The lag figure treats the pump current as held over the whole reference period, a delay of T/2 that the pulse does not have. The lag is printed because Piloop architecture, section Loop, quotes it, and the refusal uses the discrete-time loop.

The step response is summed from the residues at the three closed-loop poles. Two poles closer than a part in 1e4 are taken as one double pole, because the residues of a near pair grow as one over their distance and their rounding would dominate the sum.

Operating range
---------------

A filter is sized at N and the nominal Ip x Kvco, and then evaluated at every combination of N_min and N_max with gain_low and gain_high, the factors on Ip x Kvco left by calibration. The report gives the worst settling, the largest sampling lag and the least discrete-time margin over these points.

Inputs
------

A SPEC is a Tcl file of `set` lines, read in a safe interpreter that knows no command but `set`. Values are in SI units.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Input
     - Default
     - Meaning
   * - fref
     - required
     - reference frequency, Hz
   * - N, N_min, N_max
     - required, N, N
     - divide ratio and its range, whole numbers
   * - Kvco
     - required
     - VCO gain on Vd, Hz/V
   * - Ip
     - required
     - pump current, A
   * - fn, zeta
     - required
     - natural frequency (Hz) and damping of the second-order form
   * - c_over_c1
     - 10
     - C over the total C1, above 1
   * - gain_low, gain_high
     - 1, 1
     - factors on Ip x Kvco over the range, gain_low at most 1 and gain_high at least 1
   * - c_cm, c_sense
     - 2 pF, 0.2 pF
     - each common-mode capacitor and each sense capacitor
   * - r2_segments
     - 4
     - res_xhigh_po_0p35 segments in series for R2
   * - c1_units
     - 4
     - MiM units of the drawn C1, even

Refusals
--------

Every refusal names its input, prints nothing on stdout and exits with status 1. All are made before anything is printed. tests/cases holds one SPEC for each.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Input named
     - Refused when
   * - spec
     - the file is missing or unreadable, does not parse, or runs a command other than `set`
   * - any input
     - unknown, missing, not a number, not finite, or not positive
   * - N, N_min, N_max, r2_segments, c1_units
     - not a whole number
   * - c_over_c1
     - at most 1, or C1 no larger than c_cm/2 + c_sense/2
   * - c1_units
     - odd, or a unit side outside 2 to 30 um
   * - r2_segments
     - a segment shorter than 0.50 um
   * - N_min, N_max, gain_low, gain_high
     - a range that does not contain the nominal point
   * - fn
     - at any range point, for the sized or the mapped filter, a closed-loop pole on or outside the unit circle, a discrete-time margin under 35 degrees, or a loop gain above 1 up to fref/2

For the default spec the margin bound lies at fn = 880.7 kHz, set by the point N = 40 with Ip x Kvco 10 % high. Without a range, a discrete-time pole leaves the unit circle at fn = 1.534 MHz. Both were found by bisection on piloop::size::evaluate.

Device mapping
--------------

R2 is drawn as r2_segments equal sky130_fd_pr__res_xhigh_po_0p35 segments in series, each length snapped to the 0.005 um grid. C and the drawn C1 are square sky130_fd_pr__cap_mim_m3_1 units of one size, the side set by the drawn C1 over c1_units and snapped to the grid. C takes the even number of units nearest its value, because every capacitor is drawn as two anti-parallel halves. Values come from the kit's model expressions at the nominal process (continuous/models_resistors.spice and models_capacitors.spice under libs.tech/combined), at low bias and without temperature. The loop figures are then recomputed from the mapped R2, C and C1.

Default design
--------------

examples/fsk_transmitter.tcl holds the loop of Piloop architecture, section Loop. `bin/piloop size` printed the table below.

.. code-block:: text

   Figure                                      Sized                       Mapped
   -----------------------------------------   -------------------------   --------------------------
   C                                           15.83 pF                    15.94 pF
   R2                                          50.27 kOhm                  50.34 kOhm
   C1, total differential                      1.583 pF                    1.583 pF
   C1, drawn floating                          483.1 fF                    483.0 fF
   Zero                                        200.0 kHz                   198.4 kHz
   Third pole                                  2.200 MHz                   2.196 MHz
   Crossover                                   717.7 kHz                   718.5 kHz
   Phase margin, continuous                    56.4 deg                    56.4 deg
   Sampling lag at crossover                   12.9 deg                    12.9 deg
   Phase margin less sampling lag              43.4 deg                    43.5 deg
   Phase margin, discrete time                 53.8 deg                    53.9 deg
   Largest closed-loop pole, |z|               0.826                       0.829
   Settling to 0.1 %, N step of one            1.595 us up                 1.599 us up
   Ripple per 10 nA of leak                    632 uV                      632 uV
   Worst settling over the range               1.836 us at N = 60, x0.90   1.840 us at N = 60, x0.90
   Largest sampling lag over the range         16.9 deg at N = 40, x1.10   16.9 deg at N = 40, x1.10
   Least discrete-time margin over the range   51.1 deg at N = 40, x1.10   51.1 deg at N = 40, x1.10
   R2 segments, res_xhigh_po_0p35              -                           4 x l = 1.735 um in series
   MiM unit, cap_mim_m3_1                      -                           7.620 x 7.620 um, 120.7 fF
   C units                                     -                           132
   C1 units                                    -                           4

Every figure of the loop table in Piloop architecture, section Loop, is met to its printed precision but one. The table gives a sampling lag of 17 degrees at N = 40, which the loop reaches only with Ip x Kvco 10 % high (16.9 degrees). At the nominal gain the lag at N = 40 is 15.6 degrees. The test cases that hold the table's figure are kept and listed in tests/misses.

Checks of the sizing
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Check
     - Result
   * - tests/test_recompute.py, scipy recomputation of every printed value (checks/recompute_loop.py) over the default spec and four specs in tests/cases
     - largest relative difference 1.2e-14 (discrete-time crossover), settling 5.9e-12 against an ODE solve (solve_ivp) of the same loop
   * - tests/test_mapping_ngspice.py, ngspice-45 with the kit's models at tt and 25 C
     - R2 of the default mapping within 1e-6, one MiM unit, C and the drawn C1 equal to ten printed digits
   * - tests/loop.test and tests/test_recompute.py, a closed loop with a repeated pole
     - step error and settling against scipy's step response
   * - checks/derive_loop.py, sympy derivation from the block diagram
     - wn and zeta above, and the differences from the paper below

Cycle-by-cycle model
--------------------

checks/fsk_step.py runs an FSK step of one in an event-driven model of the loop with ideal blocks: a tri-state phase detector, an ideal pump, the exact filter and a linear VCO whose divider counts whole cycles. It checks the linear models above and estimates the peak of Vd, which includes the pump pulses across R2 and C1. tests/test_fsk_step.py holds its cycle averages against an independent impulse-invariant recursion built with scipy. The figures below were printed by `python3 checks/fsk_step.py`, with the sized filter and a step from N = 50 to 51.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 14 14 16 16

   * - Case
     - Kvco
     - Ip
     - Vd before
     - Vd peak
     - Overshoot
     - Settling
   * - nominal
     - 100 MHz/V
     - 50 uA
     - 0 V
     - 0.180 V
     - 22.4 %
     - 1.570 us
   * - slow VCO, code 7
     - 60 MHz/V
     - 81.25 uA
     - +0.70 V
     - 0.998 V
     - 22.4 %
     - 1.598 us
   * - fast VCO, code 0
     - 140 MHz/V
     - 37.5 uA
     - -0.85 V
     - -0.721 V
     - 22.2 %
     - 1.519 us

The impulse-invariant model gives 22.5 % and 1.567 us for the nominal case, so the discrete-time loop describes the pulsed pump closely. The continuous estimate of the table above (1.595 us) settles about 25 ns later than the cycle averages in every case. With the slowest VCO and the largest code, a step from the top of the lock window at +0.70 V brings Vd within 1.6 mV of the +1.0 V end of the control range, which leaves almost no room for the transistor pump.

Differences from the paper
--------------------------

Equations 3 to 5 of "A Programmable FSK-Modulator in 350nm CMOS Technology" (section II.B) differ from the derivation, which rules. The differences below are found by `python3 checks/derive_loop.py` and held by tests/test_derive_loop.py.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Equation
     - Difference
   * - 3
     - The numerator has (R2 C + 1) where the zero needs (s R2 C + 1). The denominator has no divide ratio and agrees with the derivation at N = 1.
   * - 4
     - R2 C stands under the root where the derivation has N C, which makes the radicand 1/(Ohm s^2) instead of 1/s^2. There is no divide ratio.
   * - 5
     - The same root as equation 4. The factor R2 C / 2 agrees.
