Pump sizing
===========

`chargepump` holds the pump core cp_core and its bias cp_bias (Piloop architecture, sections Block, Subcells and Trim). Each output half has a PMOS up source and an NMOS down sink that conduct all the time. The drain of every source feeds two steering cascodes, one into its output and one into the shared dump node, and the cascodes themselves do the steering. A driver moves each cascode gate between its on rail (vcp for PMOS, vcn for NMOS) and an off rail about 0.6 V past it (vcpoff, vcnoff), so no switch sits in series with a source and no node floats. The dump node is held by a clamp of two diode-connected devices. The netlists are netlists/cp_core.spice, netlists/cp_bias.spice and netlists/chargepump.spice, sized by the hand calculation below until the device tables take over.

Devices
-------

Widths and lengths are in um. A device of n fingers is drawn as n fingers of the given width and written with m = n in the netlist. Currents are at code 7 (Ip = 81.25 uA).

.. list-table::
   :header-rows: 1
   :widths: 26 10 8 8 8 40

   * - Instance
     - Device
     - W
     - L
     - Fingers
     - Role, current
   * - xsrc_p_up, xsrc_n_up
     - pfet
     - 10
     - 2
     - 40
     - up sources, Ip each
   * - xsrc_p_dn, xsrc_n_dn
     - nfet
     - 8
     - 2
     - 20
     - down sinks, Ip each
   * - xcas_*_up_out, xcas_*_up_dump
     - pfet
     - 6
     - 0.25
     - 10
     - steering cascodes of the up sources, Ip when on
   * - xcas_*_dn_out, xcas_*_dn_dump
     - nfet
     - 8
     - 0.15
     - 10
     - steering cascodes of the sinks, Ip when on
   * - xft_*_up, xft_*_dn
     - pfet, nfet
     - 3, 4
     - 0.25, 0.15
     - 10
     - feedthrough dummies, half an output cascode, source and drain on the output
   * - xdrv_*_up_*_n, _p, _h
     - nfet, pfet, nfet
     - 6
     - 0.15
     - 2, 2, 1
     - PMOS cascode drivers: pull-down to vcp, pull-up to vcpoff, nfet help on the pull-up
   * - xdrv_*_dn_*_h, _l
     - nfet
     - 6
     - 0.15
     - 4, 2
     - NMOS cascode drivers: pull-up to vcn, pull-down to vcnoff
   * - xup_*, xdn_*
     - nfet, pfet
     - 3 to 6
     - 0.15
     - 1 to 4
     - input inverters, NOR and NAND of the make-before-break logic, output inverters
   * - xres_*
     - nfet, pfet
     - 10
     - 10
     - 3
     - reservoirs of the four driver rails, about 2.4 pF each
   * - xclamp_p, xclamp_n
     - pfet, nfet
     - 5, 4
     - 1
     - 2, 1
     - dump clamp
   * - xibias
     - nfet
     - 4
     - 2
     - 4
     - ibias diode, 10 uA, 2.5 uA per finger
   * - xleg_base, xleg_trim0..2
     - nfet
     - 4
     - 2
     - 6, 1, 2, 4
     - trim legs, 2.5 uA per finger into vbp
   * - xsw_*
     - nfet
     - 0.42
     - 0.15
     - 6, 1, 2, 4
     - trim switches, one finger per leg finger
   * - xpump_p, xpump_p_cas
     - pfet
     - 10, 6
     - 2, 0.25
     - 16, 4
     - pump bias diode with its cascode, 2/5 of one up source, 32.5 uA
   * - xmirror_p, xmirror_p_cas
     - pfet
     - 10, 6
     - 2, 0.25
     - 16, 4
     - mirror leg into the NMOS pump bias diode, 32.5 uA
   * - xpump_n, xpump_n_cas
     - nfet
     - 8, 8
     - 2, 0.15
     - 8, 4
     - NMOS pump bias diode with its cascode, 2/5 of one sink
   * - xbias_n, xbias_p
     - nfet, pfet
     - 4
     - 2, 1
     - 4, 2
     - 10 uA PMOS bias for the rail generators
   * - xvcp_tri, xvcp_rep, xvcp_sink
     - pfet, pfet, nfet
     - 4.4, 5.5, 4
     - 1, 0.25, 2
     - 1, 1, 4
     - vcp: a triode device under a cascode replica, 10 uA
   * - xvcpoff_src, xvcpoff_shift
     - pfet, nfet
     - 2, 10
     - 1, 1
     - 1, 4
     - vcpoff: an NMOS diode above vcp, 2.5 uA
   * - xvcn_src, xvcn_tri, xvcn_rep
     - pfet, nfet, nfet
     - 4, 1.3, 7.5
     - 1, 1, 0.15
     - 2, 1, 1
     - vcn: the same form for the NMOS cascodes, 10 uA
   * - xvcnoff_shift, xvcnoff_sink
     - nfet
     - 10, 4
     - 1, 2
     - 4, 1
     - vcnoff: an NMOS diode below vcn, 2.5 uA

Headroom and the saturation edge
--------------------------------

Each output must work from 0.4 to 1.4 V, so the up stack has 0.4 V at the top of the range and the down stack 0.4 V at the bottom (Piloop architecture, section Headroom). The saturation edge of a device is the drain-source voltage at which its drain current falls 5 % below the straight line through its currents at 0.3 and 0.6 V of drain-source voltage, with the gate held. The line takes out channel-length modulation, so the edge measures how far the device is from triode and not how flat it is.

The sources are long devices (L = 2 um) for matching and output resistance, and wide enough for an edge under the 0.15 V budget at ss, 125 C and code 7. The cascodes are short (0.25 um PMOS, 0.15 um NMOS) to keep their gate charge small. A 0.15 um PMOS cascode was tried first and lost 2 to 3 % of its current between outputs of 0.9 and 1.4 V through drain-induced barrier lowering, against 0.5 % at 0.25 um, so the PMOS cascodes are 0.25 um long. The NMOS cascodes are 0.15 um long, because their gate rail vcn must stay low enough for the NMOS pull-up of the driver to conduct (see Drivers below).

Hand calculation of the up source
---------------------------------

The up source is checked at its worst corner, ss at 125 C, code 7 (Ip = 81.25 uA), with the EKV form of the drain current, I = Ispec (F(xs) - F(xd)), F(x) = ln^2(1 + e^(x/2)).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - u0
     - 0.01217 m2/Vs x 0.95
     - the kit's pfet bin for l = 2 um, times the ss factor of parameters_fet_ss.spice
   * - tox
     - 4.23 nm, so Cox = 8.16 mF/m2
     - toxe of the same bin
   * - mobility at 125 C
     - x (398 / 300)^-1.5 = 0.655
     - usual temperature exponent
   * - slope factor n
     - 1.3
     - assumed
   * - Ut
     - 34.3 mV
     - kT/q at 125 C
   * - Ispec = 2 n u Cox (W/L) Ut^2
     - 37.8 uA for W/L = 400/2
     -
   * - inversion coefficient IC = Ip / Ispec
     - 2.15
     - moderate inversion
   * - edge = 2 Ut (ln(e^sqrt(IC) - 1) - ln(e^sqrt(0.05 IC) - 1))
     - 0.148 V
     - drain voltage at which the reverse current is 5 % of the forward one

The calculation is held against the simulator by tests/test_sizing_ngspice.py (`python3 -m pytest -rA tests/test_sizing_ngspice.py`). It takes the operating point of the whole pump at ss, 125 C and code 7 with up held high and both outputs at 0.9 V, then sweeps the drain of the 40 fingers of xsrc_p_up alone with the gate at that point's vbp. The sweep gives an edge of 0.138 V and BSIM4 reports a vdsat of 0.132 V. The hand figure lies 7 % above the first and 12 % above the second, and the test holds it within 20 % of both. The source carries 82.1 uA at an operating drain-source voltage of 0.216 V, 78 mV above its edge.

Matching
--------

The up/down mismatch of one output is the mismatch of its up source against the mirror leg xmirror_p, times that of the pump bias diode xpump_n against its sink. The pump bias diode xpump_p is common to both paths and drops out. With the kit's Vth mismatch (sw_mm_vth0 = 5.856 mV um for pfet_01v8 and 3.356 mV um for nfet_01v8, in models_global.spice) and gm/Id of about 12 and 17 per volt at code 7, the 1-sigma mismatch is

.. code-block:: text

   pfet: 5.856 mV um x sqrt(1 / 800 um2 + 1 / 320 um2) = 0.39 mV,  x 12 /V = 0.5 %
   nfet: 3.356 mV um x sqrt(1 / 320 um2 + 1 / 128 um2) = 0.35 mV,  x 17 /V = 0.6 %

or 0.8 % together. Sources of L = 1 um and half the area gave about twice that in the same estimate, which left little room under the Monte Carlo row (mean plus 3 sigma of 6 %), so the sources are 2 um long. The schematic netlist writes each source as one instance with m = 40. ngspice applies the kit's mismatch to such an instance as one draw, with the spread of a single finger, so a Monte Carlo run on the schematic reads about sqrt(40) times too wide. The extracted netlist has every finger as its own device, and the rows are judged on it.

Every matched device is drawn in fingers of one width and length, so the kit's model bins, the extracted netlist and the schematic agree. An early form with the diode and mirror leg at a different finger width than the sources showed a systematic mismatch of 0.8 % from the bins alone.

Trim
----

The ibias diode is four fingers of 2.5 uA. The base leg of six fingers is always on, and trim0 to trim2 add one, two and four fingers, so the current into vbp is (6 + code) x 2.5 uA. The pump bias diode xpump_p is 2/5 of an up source, so Ip = (6 + code) x 6.25 uA, 37.5 uA at code 0 and 81.25 uA at code 7 (Piloop architecture, section Trim). The legs are 2 um long, so their drain voltage, which is vbp less the switch drop, changes their current by well under 0.1 % between codes. Each leg finger has its own switch finger of minimum size, so every leg sees the same drop, about 13 mV. A 2 um switch finger gave a drop of 3 mV, and at that drop ngspice needed a few hundred Newton iterations for every point of a DC sweep.

Steering logic and drivers
--------------------------

up and dn each pass two inverters (up_d is up delayed). The output steering signal up_out = OR(up, up_d) rises with up and falls with up_d, and the dump steering signal up_dump = NAND(up, up_d) falls with up_d and rises with up, so the cascode that turns on always moves before the one that turns off. A source is never left without a conducting cascode, and the overlap costs a fixed charge per edge, which the pulse gain does not see.

The PMOS cascode gates are pulled down to vcp by an nfet and up to vcpoff by a pfet, helped by an nfet whose gate takes the complement, because a pfet whose source sits at vcpoff (1.0 to 1.2 V) has little gate drive at ss and -40 C. The NMOS cascode gates are pulled up to vcn and down to vcnoff by nfets. A pfet cannot pass vcn, which lies 0.8 to 1.0 V above vss, so the pull-up is an nfet whose conductance at that source voltage is small at the cold corners. The NMOS cascodes are therefore kept small (W = 20 um, L = 0.2 um) and the pull-up large (16 fingers of 6 um).

Each output carries two feedthrough dummies, half an output cascode each, with source and drain on the output and the gate on the dump gate of the same source, which moves the other way.

Bias rails
----------

vcp comes from a triode pfet under a replica of the PMOS cascode at the cascode's current density (xvcp_tri, xvcp_rep). The replica holds the cascode's gate-source voltage, and the triode device adds a drop that sets the drain-source voltage of the up sources to 0.14 to 0.22 V at code 7, idle with the outputs at 0.9 V, over the five corners and ss -40 C and ff 125 C, where the edge is 0.11 to 0.14 V. The sinks sit at 0.13 to 0.22 V against an edge of 0.10 to 0.14 V. vcn is made the same way for the NMOS cascodes. The off rails are an NMOS diode above vcp and below vcn, 0.50 to 0.71 V past the on rails. Every cascode transition moves the charge of one cascode gate from the off rail to the on rail, so the level-shift branches carry 20 uA, and each rail has a MOS reservoir in cp_core. The replica branches carry 7.5 uA, the difference of the 27.5 uA sink and the level-shift current. The rails below were printed by `python3 checks/clamp_range.py --rails` (volts, code 7, pump idle, outputs at 0.9 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - vbp
     - vcp
     - vcpoff
     - vbn
     - vcn
     - vcnoff
     - s_p_up
     - s_p_dn
   * - tt, 27 C
     - 0.683
     - 0.437
     - 1.059
     - 0.634
     - 0.942
     - 0.346
     - 1.623
     - 0.168
   * - ss, 125 C
     - 0.823
     - 0.512
     - 1.088
     - 0.595
     - 0.972
     - 0.423
     - 1.582
     - 0.213
   * - ff, -40 C
     - 0.593
     - 0.407
     - 1.062
     - 0.660
     - 0.923
     - 0.297
     - 1.661
     - 0.136
   * - sf, 125 C
     - 0.794
     - 0.478
     - 1.004
     - 0.552
     - 0.898
     - 0.398
     - 1.582
     - 0.212
   * - fs, -40 C
     - 0.621
     - 0.443
     - 1.150
     - 0.703
     - 0.994
     - 0.319
     - 1.663
     - 0.138
   * - ss, -40 C
     - 0.571
     - 0.350
     - 1.025
     - 0.691
     - 0.968
     - 0.308
     - 1.643
     - 0.132
   * - ff, 125 C
     - 0.845
     - 0.575
     - 1.132
     - 0.563
     - 0.921
     - 0.407
     - 1.601
     - 0.220

Dump clamp
----------

The dump node carries only the difference of the up and down currents. xclamp_p (a pfet diode from vdd) supplies it when the sinks are strong and xclamp_n (an nfet diode to vss) sinks it when the sources are, and the node must stay between 0.45 and 1.35 V so that every dump cascode stays in saturation. The table gives the idle dump voltage at code 7 with a share of Ip drawn from each sink node (sinks strong, positive) or fed into it (sinks weak), printed by `python3 checks/clamp_range.py`. At +6 % the clamp's pfet supplies 9.75 uA, and the node stays at 0.545 V or above at ss and -40 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - -6 %
     - -3 %
     - 0
     - +3 %
     - +6 %
   * - tt, 27 C
     - 0.736
     - 0.710
     - 0.683
     - 0.655
     - 0.626
   * - ss, 125 C
     - 0.768
     - 0.749
     - 0.728
     - 0.708
     - 0.687
   * - ff, -40 C
     - 0.729
     - 0.696
     - 0.654
     - 0.608
     - 0.569
   * - sf, 125 C
     - 0.726
     - 0.707
     - 0.688
     - 0.669
     - 0.650
   * - fs, -40 C
     - 0.775
     - 0.740
     - 0.693
     - 0.642
     - 0.600
   * - ss, -40 C
     - 0.762
     - 0.723
     - 0.661
     - 0.591
     - 0.545
   * - ff, 125 C
     - 0.755
     - 0.739
     - 0.722
     - 0.705
     - 0.687

Results after extraction
------------------------

`signoff run signoff/chargepump.toml` judged the extracted block at the five corners and over 30 Monte Carlo samples at tt (the run at commit f4044c5, which dropped these rows from signoff/pending).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
   * - mismatch.worst_pct (limit 3 %)
     - 1.03
     - 1.00
     - 1.46
     - 1.20
     - 1.30
   * - mismatch.dump_v (V)
     - 0.683
     - 0.728
     - 0.654
     - 0.688
     - 0.693
   * - trim.step_error_lsb (limit 0.5)
     - 0.0022
     - 0.0016
     - 0.0031
     - 0.0022
     - 0.0035
   * - trim.first_step_error_lsb (design 0.3)
     - 0.0022
     - 0.0016
     - 0.0028
     - 0.0022
     - 0.0030
   * - trim.ip0_ua (design 39 at most)
     - 37.75
     - 38.04
     - 37.37
     - 38.27
     - 37.22
   * - trim.ip7_ua
     - 81.47
     - 82.23
     - 80.60
     - 82.57
     - 80.31

The worst mismatch lies at code 7 with an output at 1.4 V at every corner. trim.monotonic is 1 at every corner. Over the 30 samples the mismatch row reads a mean plus 3 sigma of 3.93 % against 6 %.

Pulse gain
----------

The mismatch bench gives the pulse gain from up pulses 100 ns apart, as in lock, after one pulse that settles the rails. Each output's charge is integrated by the simulator onto 1 pF, and the gain is (Q(T + 50 ps) - Q(T - 50 ps)) / (100 ps x I_dc), with I_dc the DC current of the same source at the same code and output voltage. On the extracted block in the run above:

.. list-table::
   :header-rows: 1

   * - Width
     - Up source into outp
     - Down sink out of outn
   * - 0.3 ns
     - 0.767 to 0.961
     - 1.019 to 1.377
   * - 1 ns
     - 0.927 to 0.990
     - 0.995 to 1.086
   * - 3 ns
     - 0.979 to 1.086
     - 0.978 to 1.031

The 5 % of the plan is met at no corner for 0.3 ns and at some corners only for 1 and 3 ns. The cause is the source node (s_p_up and the others). While the two cascodes of a source hand the current over, that node moves, by the split of the current between them, by the cascode's drain-induced barrier lowering when its drain moves from the dump node to the output, and, on the sinks, by the slow last tens of mV of the NMOS cascode gate, whose nfet pull-up has little overdrive at vcn. The node then settles through the conducting cascode with a time constant of its capacitance over the cascode's gm, 0.1 to 0.4 ns for the 0.2 to 0.3 pF that the extracted sources, cascodes and wiring give it, and the charge of that settling is still arriving at 0.25 to 0.35 ns. The deviation falls with the node capacitance, so smaller sources would help, but the sources are sized by matching and headroom. A separate study, whose scripts are not committed, ran more than 40 size sets of drivers, logic, cascodes, rails and reservoirs on the schematic with junction areas added. The sizes drawn here are the best of them that keeps the 2 um sources, and on that schematic they moved the 1 ns figures from 0.87 to 1.03 to 0.94 to 1.07. A set with 0.5 um sources came to 0.92 to 1.18 at 0.3 ns. Its sources have an eighth of the area, and the estimate of the Matching section then gives a Monte Carlo figure of about 8 %, over the row's 6 %, so it was not drawn. That set was not simulated in Monte Carlo.

Steering against a series switch
--------------------------------

Before the layout was drawn, the steering form was compared at schematic level with a series-switch form, checks/steering/cp_core_series.spice. That form keeps the sources, the logic, the cascode sizes and the dump clamp of cp_core. Each source feeds two branches, each a switch (pfet W = 6 um x 2 for the up sources, nfet W = 3 um for the sinks, sized for about 35 mV of drop at code 7, ss and 125 C) followed by a cascode whose gate is held at vcp or vcn. While a switch is off, the node between it and its cascode floats.

`python3 checks/steering/compare.py` runs both forms at tt, 27 C and ss, 125 C, codes 0 and 7, with cp_bias and a top cell like netlists/chargepump.spice. The pulse gain is that of the mismatch bench, each measured pulse following a pulse of the same width 100 ns earlier, with outp at 0.45, 0.9 and 1.35 V and outn at 1.8 V less that. The step of Vd is taken with 1.58 pF across the outputs and each output held at 0.9 V through 100 MOhm to an ideal source, a stand-in for the CMFB, which is not built yet. Up pulses of 1 ns follow every 100 ns, and the table gives the second. The peak-to-peak value covers the pulse event from 1 ns before it to 20 ns after, spikes included, and the step is Vd 20 ns after the pulse less Vd before it. These runs are on the schematic without junction areas, so they read the pulse gain closer to 1 than the extracted block.

.. list-table::
   :header-rows: 1

   * - Form
     - Pulse gain, 0.3 ns
     - 1 ns
     - 3 ns
     - Vd peak-to-peak, step, ideal step (mV), tt code 7
   * - steering
     - 0.896 to 1.028
     - 0.979 to 1.015
     - 0.977 to 0.995
     - 52.92, 51.64, 51.56
   * - series switch
     - 0.576 to 1.005
     - 0.856 to 1.009
     - 0.973 to 0.993
     - 52.20, 50.82, 50.99

The steering form is better and is the one drawn, which is the form of Piloop architecture, section Block. The series form's floating node is refilled at every pulse, so its short pulses deliver 0.58 to 0.75 of their width's charge, and part of the rest arrives tens of ns later. The peak-to-peak value of Vd exceeds the step by 0.5 to 1.4 mV in the steering form and by 1.1 to 1.6 mV in the series form (both corners, both codes), and the series form's step is still growing 20 ns after the pulse.

Layout and area
---------------

layout/cp_core.tcl and layout/cp_bias.tcl draw the two cells in Magic Tcl, and layout/chargepump.tcl places them and labels every port of the Ports table on metal. layout/devices.tcl reads the device sizes from the netlists, so the layout follows them, and layout/rows.tcl paints each transistor's diffusion, poly, contacts and wells itself. Magic's sky130 device generators are not used, which is a departure from the wording of Piloop architecture, section Layout. Nothing is copied from the kit's cell libraries. The devices stand in rows with metal 2 channels between them and metal 3 risers. The source arrays of both halves share one common-centroid array each for the up sources and the down sinks, the output cascodes stand in common-centroid pair rows, and every array has a dummy row above and below and a dummy column at each end. A p+ ring tied to vss encloses the pump core and an n-well ring tied to vdd encloses its PMOS rows.

`make layout` writes build/layout/areas.txt. Each region's area is the sum of the boxes of its rows' devices. The channels, the row ends and the space left in rows are counted apart, and the pump core is the whole of cp_core less the dump clamp. The figures below are from the build of commit 4b5ba9f, whose layout is that of f4044c5. signoff reads the whole block as 44,707 um2 (its own box, which includes the labels), against the 50,000 of the stretch row.

.. list-table::
   :header-rows: 1

   * - Region of Piloop architecture, section Layout
     - Drawn (um2)
     - Budget (um2)
   * - Pump core (cp_core less the clamp)
     - 22,925: source arrays 6,571, output-cascode arrays 1,194, dump cascodes 686, drivers 703, logic 1,521, reservoirs 1,555, guard rings 428, channels and edges 10,267
     - 9,500
   * - Dump clamp
     - 41
     - 500
   * - Bias and trim (cp_bias)
     - 11,260: devices 3,811, guard rings 307, channels and edges 7,142
     - 2,000
   * - Whole block, pump only
     - 44,632 (areas.txt), 44,707 (signoff)
     - about 46,500 with CMFB, sense resistors and filter

The pump core is 2.4 times its budget and the bias and trim cell 5.6 times. Half of each is routing channels and row ends: every device has its own pins on metal 2, and the rows keep the widths of their widest members. The budget of Piloop architecture, section Layout, leaves 33,500 um2 for the CMFB, the sense resistors and the filter, so with the pump as drawn the block would come to about 78,000 um2, over the stretch row's 50,000. The area row passes now only because those parts are not built yet. Shrinking the pump means sharing channels between rows, abutting devices with common diffusion, and cp_bias drawn as one interleaved array rather than rows. None of that was tried in this change.
