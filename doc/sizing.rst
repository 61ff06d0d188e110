Pump sizing
===========

`chargepump` holds the pump core cp_core and its bias cp_bias (Piloop architecture, sections Block, Subcells and Trim). Each output half has a PMOS up source and an NMOS down sink that conduct all the time. The drain of every source feeds two steering cascodes, one into its output and one into the shared dump node, and the cascodes themselves do the steering. A driver moves each cascode gate between its on rail (vcp for PMOS, vcn for NMOS) and an off rail about 0.6 V past it (vcpoff, vcnoff), so no switch sits in series with a source and no node floats. The dump node is held by a clamp of two diode-connected devices. The netlists are netlists/cp_core.spice, netlists/cp_bias.spice and netlists/chargepump.spice, written by `piloop netlist` from the device tables.

Sizing from the device tables
-----------------------------

`piloop netlist` writes netlists/cp_core.spice, netlists/cp_bias.spice and netlists/chargepump.spice from the templates in templates/, and netlists/sizes.txt, from which the Magic generators under layout/ take every width, length and finger count. The sizes come from the device tables of tables/ (see Device tables below) and the budgets of Piloop architecture, section Headroom. A SPEC may set the budgets (source_edge, cascode_edge, up_margin, sink_edge, sink_cascode_edge, dn_margin, stack_voltage and mismatch_limit). examples/fsk_transmitter.tcl sets none, so the plan's values hold.

Every stack is sized at code 7 (Ip = 81.25 uA). For each of the fifteen corners of the tables (tt, ss, ff, sf and fs at -40, 27 and 125 C), the saturation edge of a candidate device is read at its current density. The least finger count whose greatest edge meets the budget is taken, in steps of five fingers so that the pump bias diodes, at 2/5 of a source, stay whole. The source and its cascode then leave a headroom of 0.4 V less both edges at each corner, and the stack is refused where the least of these falls under its margin. The least headroom lies at 125 C for both stacks, because at a fixed current density the edge follows temperature and hardly moves with process. The tables do not model the body effect of a cascode, whose source sits about 0.2 V from its bulk.

The matched pairs are then checked against the mismatch table. The up/down mismatch of one output is that of its up source against the mirror leg xmirror_p, combined with that of the NMOS pump bias diode xpump_n against its sink. The 1-sigma of each device is read from the table at its width, length and current density, and the four are added in quadrature at codes 0 and 7. The source whose pair contributes more is grown until three sigma meets mismatch_limit (4 %). The mean of the random mismatch is zero, so this leaves the rest of the specification's 6 % for systematic error. At the default budgets no source had to grow.

The pump bias diodes and the mirror leg are 2/5 of a source and its cascode. The ibias diode, the trim legs and the rail branches are counted in units of 2.5 uA. The cascode bias replicas (xvcp_rep, xvcn_rep) run at 3.69 and 3.61 times the current density of their cascodes, the ratios of the hand design. The remaining devices (logic, drivers, reservoirs, clamp, trim switches, the rail level shifts and the triode devices of the cascode bias) are design choices held in piloop/pump.tcl and explained in the sections below.

Devices
-------

Widths and lengths are in um. A device of n fingers is drawn as n fingers of the given width and written with m = n in the netlist. Currents are at code 7. gm/Id, edge and headroom are read from the tables at the corner where the device's edge is greatest, which is ss at 125 C for every sized device. For a stack device the headroom is its budget less its edge. For the ibias diode and the legs it is the gate voltage less the edge, because their drains sit at or above their gates. The figures are those printed by `tclsh bin/piloop netlist` with the committed tables.

.. list-table::
   :header-rows: 1
   :widths: 22 7 6 5 6 7 7 7 8 25

   * - Instance
     - Device
     - W
     - L
     - Fingers
     - I (uA)
     - gm/Id (1/V)
     - Edge (V)
     - Headroom (V)
     - Role
   * - xsrc_p_up, xsrc_n_up
     - pfet
     - 10
     - 2
     - 30
     - 81.25
     - 10.55
     - 0.1482
     - 0.0018
     - up sources
   * - xsrc_p_dn, xsrc_n_dn
     - nfet
     - 8
     - 2
     - 40
     - 81.25
     - 15.94
     - 0.1169
     - 0.0031
     - down sinks
   * - xcas_*_up_out, xcas_*_up_dump
     - pfet
     - 3
     - 0.5
     - 30
     - 81.25
     - 10.94
     - 0.1490
     - 0.0010
     - steering cascodes of the up sources, Ip when on
   * - xcas_*_dn_out, xcas_*_dn_dump
     - nfet
     - 2
     - 0.2
     - 45
     - 81.25
     - 16.80
     - 0.1187
     - 0.0013
     - steering cascodes of the down sinks
   * - xpump_p, xmirror_p
     - pfet
     - 10
     - 2
     - 12
     - 32.5
     - 10.55
     - 0.1482
     - 0.0018
     - pump bias diode and mirror leg
   * - xpump_p_cas, xmirror_p_cas
     - pfet
     - 3
     - 0.5
     - 12
     - 32.5
     - 10.94
     - 0.1490
     - 0.0010
     - their cascodes
   * - xpump_n
     - nfet
     - 8
     - 2
     - 16
     - 32.5
     - 15.94
     - 0.1169
     - 0.0031
     - NMOS pump bias diode
   * - xpump_n_cas
     - nfet
     - 2
     - 0.2
     - 18
     - 32.5
     - 16.80
     - 0.1187
     - 0.0013
     - its cascode
   * - xibias
     - nfet
     - 4
     - 2
     - 4
     - 10
     - 13.45
     - 0.1448
     - 0.4626
     - ibias diode, 2.5 uA per finger
   * - xleg_base, xleg_trim0..2
     - nfet
     - 4
     - 2
     - 6, 1, 2, 4
     - 2.5 per finger
     - 13.45
     - 0.1448
     - 0.4626
     - trim legs into vbp
   * - xbias_n, xvcp_sink, xvcnoff_sink
     - nfet
     - 4
     - 2
     - 4, 11, 8
     - 10, 27.5, 20
     - 13.45
     - 0.1448
     -
     - mirror units for the rail branches
   * - xvcp_rep, xvcn_rep
     - pfet, nfet
     - 8.25, 8.44
     - 0.5, 0.2
     - 1
     - 27.5
     -
     -
     -
     - cascode bias replicas, at 3.69 and 3.61 times their cascode's density
   * - xft_*_up, xft_*_dn
     - pfet, nfet
     - 1.5, 1
     - 0.5, 0.2
     - 30, 45
     -
     -
     -
     -
     - feedthrough dummies, half an output cascode
   * - xvcp_tri, xvcn_tri
     - pfet, nfet
     - 3.8, 1.85
     - 2, 1
     - 1
     -
     -
     -
     -
     - triode devices of the cascode bias, held (see Bias rails)
   * - xbias_p, xvcpoff_src, xvcn_src
     - pfet
     - 4, 2, 2
     - 1
     - 2, 8, 11
     - 10, 20, 27.5
     -
     -
     -
     - PMOS bias and its mirrors, held
   * - xvcpoff_shift, xvcnoff_shift
     - nfet
     - 10
     - 1
     - 32
     - 20
     -
     -
     -
     - level shifts to the off rails, held
   * - xsw_*
     - nfet
     - 0.42
     - 0.15
     - 6, 1, 2, 4
     -
     -
     -
     -
     - trim switches, one finger per leg finger, held
   * - xdrv_*_up_*_n, _p, _h
     - nfet, pfet, nfet
     - 6
     - 0.15
     - 2, 2, 1
     -
     -
     -
     -
     - PMOS cascode drivers, held
   * - xdrv_*_dn_*_h, _l
     - nfet
     - 6
     - 0.15
     - 16, 1
     -
     -
     -
     -
     - NMOS cascode drivers, held
   * - xup_*, xdn_*
     - nfet, pfet
     - 3 to 6
     - 0.15
     - 1 to 8
     -
     -
     -
     -
     - steering logic, held
   * - xres_*
     - nfet, pfet
     - 10
     - 10
     - 3
     -
     -
     -
     -
     - reservoirs of the four driver rails, held
   * - xclamp_p, xclamp_n
     - pfet, nfet
     - 5, 4
     - 1
     - 2, 1
     -
     -
     -
     -
     - dump clamp, held

The up stack keeps 0.1027 V of its 0.4 V at ss and 125 C (source edge 0.1482 V, cascode edge 0.1490 V) against a margin of 0.10 V. The down stack keeps 0.1644 V (0.1169 and 0.1187 V) against 0.16 V. The mismatch table predicts a 1-sigma up/down mismatch of 0.82 % at code 7 and 0.92 % at code 0, or 2.46 % and 2.77 % at three sigma.

Device tables
-------------

The device tables give the DC behaviour of one 10 um finger of nfet_01v8 and pfet_01v8 at 1.8 V, for the processes tt, ss, ff, sf and fs at -40, 27 and 125 C. `piloop tables` fills templates/table.sp.tcl once per device, process and temperature. Each deck holds seven devices of L = 0.15, 0.2, 0.5, 1, 2, 4 and 8 um, each with its own drain ammeter. The drain is swept from 0 to 0.6 V in 5 mV steps inside a gate sweep from 0 to 1.8 V in 10 mV steps. The pfet is described by magnitudes, with source and body at 1.8 V. Each deck runs in its own folder under build/tables/run/ with one ngspice thread, and the decks run side by side up to the number of cores (`--jobs`). One CSV is written per device and process (tables/nfet_01v8_tt.csv and so on), and it opens with a comment line that names the generator. Every number is written with four significant digits, so repeated runs give the same bytes. The ten files hold 1.47 MB together.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Meaning
   * - temp
     - C
     - temperature
   * - l
     - um
     - channel length
   * - vgs
     - V
     - gate-source voltage magnitude
   * - id_w
     - uA/um
     - drain current per um of width at \|vds\| = 0.3 V
   * - gm_id
     - 1/V
     - gm/Id, central difference over the gate steps, one-sided at the ends
   * - gds_id
     - 1/V
     - gds/Id, central difference between 0.295 and 0.305 V
   * - vdsat
     - V
     - saturation edge, empty where the device is in triode at 0.3 V

The saturation edge is defined under Headroom and the saturation edge below. In the tables it is interpolated linearly between the 5 mV grid points, and left empty where the line through the currents at 0.3 and 0.6 V is not positive at 0 V or where no grid point below 0.3 V reaches 95 % of it.

piloop/tables.tcl looks up a device, process, temperature and length at a given id_w, gm_id or vgs, and interpolates linearly between the two rows that bracket the value. A gm_id is searched only above the gate voltage of the block's largest gm_id, where gm/Id falls with the gate voltage. A length between two table lengths is interpolated in ln(L). The temperature must be one of the table's. A value or length outside the table is refused with its bounds and never extrapolated. Below about 1e-7 uA/um the current is set by the simulator's minimum conductance (gmin, 1e-12 S), not by the device, and the columns there are not used for sizing.

The tables are taken at a finger width of 10 um, the width of the up sources. The other sized devices use fingers of 8 um (sinks), 3 um (PMOS cascodes), 2 um (NMOS cascodes) and 4 um (mirror units), which fall in other model bins, so their figures carry the difference between bins. That difference was not measured.

The tables were held against an operating point of the pump's schematic at ss, 125 C and code 7, with up held high and both outputs at 0.9 V (`python3 -m pytest -rP tests/test_sizing_ngspice.py`). At the up source's current density of 0.2734 uA/um the tables give a gate voltage of 1.0027 V against 1.0039 V, gm/Id 10.52 against 10.39 /V, and a saturation edge of 0.1486 V against 0.1500 V from a drain sweep of the source alone. At the operating gate voltage they give 83.09 uA against 82.03 uA. The test holds the voltages to 10 mV and the rest to 5 %. The source sits at 0.218 V, where the tables are taken at 0.3 V.

Mismatch table
--------------

`piloop tables --mismatch` writes tables/mismatch_tt.csv. It gives the 1-sigma current mismatch of two equal devices, sigma of (I1 - I2)/((I1 + I2)/2) in %, for nfet_01v8 and pfet_01v8 at tt, 27 C and 1.8 V, at total widths W of 10, 40, 160 and 640 um (m fingers of 10 um), lengths of 0.5, 1, 2 and 4 um and current densities of 0.05, 0.2 and 0.8 uA/um, with the drains at \|vds\| = 0.3 V. The gate of each pair is set by a diode-connected reference of the same size, forced with Id/W x W. Mismatch is applied with the header that `signoff sim ... --samples N` writes (MC_MM_SWITCH = 1, the continuous models of the kit and `.option seed`). Seeds 1 to 20 each carry 5 pairs per point, for 100 pairs per point and a sigma good to about 7 %. The decks run in build/tables/run/mismatch_s*/ with one ngspice thread each.

The kit divides its Vth mismatch by the square root of its own mult parameter, which m= leaves at 1. The extracted netlist lists every finger as its own instance with its own draw, so the pair devices carry mult = m to average alike. A Monte Carlo run of the schematic netlists, whose sources are single instances with m =, reads about sqrt(m) times too wide. The rows of the specification are judged on the extracted netlist.

A lookup interpolates A = sigma x sqrt(W L) linearly in ln W, ln L and ln Id/W and divides by sqrt(W L). A point outside the grid is refused with its bounds. At one point the table was held against the kit's Vth mismatch alone (sw_mm_vth0 = 5.856 mV um for pfet_01v8 and 3.356 mV um for nfet_01v8), sigma = 100 x gm/Id x sqrt(2) x sw_mm_vth0 / sqrt(W L), with gm/Id from an operating point. For one finger of 10 x 2 um at 0.2 uA/um the formula gives 2.22 % for the nfet and 2.59 % for the pfet (gm/Id of 20.87 and 13.96 /V), against 2.44 % and 2.50 % in the table. A run of 1000 pairs of the same deck, made with a driver script under build/ that is not committed, gave 2.26 % and 2.67 %. The mobility and oxide terms of the kit's mismatch are commented out in models_fet.spice, so the Vth term is the whole of it.

Headroom and the saturation edge
--------------------------------

Each output must work from 0.4 to 1.4 V, so the up stack has 0.4 V at the top of the range and the down stack 0.4 V at the bottom (Piloop architecture, section Headroom). The saturation edge of a device is the drain-source voltage at which its drain current falls 5 % below the straight line through its currents at 0.3 and 0.6 V of drain-source voltage, with the gate held. The line takes out channel-length modulation, so the edge measures how far the device is from triode and not how flat it is.

The sources are long devices (L = 2 um) for matching and output resistance, and `piloop netlist` makes them wide enough for an edge under the 0.15 V budget (0.12 V for the sinks) at every corner. The cascodes are short (0.5 um PMOS, 0.2 um NMOS) to keep their gate charge small, and wide enough for their own budgets. Against the hand design of the earlier issue the tables gave fewer up source fingers (30 against 40), twice the sink fingers (40 against 20) and three and four and a half times the cascode fingers (30 and 45 against 10). The hand design had its cascodes at edges of 0.20 and 0.15 V at ss and 125 C, past their budgets.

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
     - 28.4 uA for W/L = 300/2
     -
   * - inversion coefficient IC = Ip / Ispec
     - 2.86
     - moderate inversion
   * - edge = 2 Ut (ln(e^sqrt(IC) - 1) - ln(e^sqrt(0.05 IC) - 1))
     - 0.155 V
     - drain voltage at which the reverse current is 5 % of the forward one

The calculation is held against the simulator by tests/test_sizing_ngspice.py (`python3 -m pytest -rA tests/test_sizing_ngspice.py`). It takes the operating point of the whole pump at ss, 125 C and code 7 with up held high and both outputs at 0.9 V, then sweeps the drain of the 30 fingers of xsrc_p_up alone with the gate at that point's vbp. The sweep gives an edge of 0.150 V, the tables 0.148 V, and BSIM4 reports a vdsat of 0.148 V. The hand figure lies 4 % above the sweep and 5 % above vdsat, and the test holds it within 20 % of both. The source carries 82.0 uA at an operating drain-source voltage of 0.218 V, 68 mV above its swept edge.

Matching
--------

The up/down mismatch of one output is the mismatch of its up source against the mirror leg xmirror_p, combined with that of the pump bias diode xpump_n against its sink. The pump bias diode xpump_p is common to both paths and drops out. With the kit's Vth mismatch (sw_mm_vth0 = 5.856 mV um for pfet_01v8 and 3.356 mV um for nfet_01v8, in models_global.spice) and the tables' gm/Id of 12.8 and 20.2 per volt at tt, 27 C and code 7, the 1-sigma mismatch is

.. code-block:: text

   pfet: 5.856 mV um x sqrt(1 / 600 um2 + 1 / 240 um2) = 0.45 mV,  x 12.8 /V = 0.57 %
   nfet: 3.356 mV um x sqrt(1 / 640 um2 + 1 / 256 um2) = 0.25 mV,  x 20.2 /V = 0.50 %

or 0.76 % together, against 0.82 % from the mismatch table. The sources are 2 um long, because sources of 1 um and half the area give about twice that. The schematic writes each source as one instance with m = 30 or 40, and ngspice applies the kit's mismatch to such an instance as one draw with the spread of a single finger (see Mismatch table). The extracted netlist has every finger as its own device, and the rows are judged on it.

Every matched device is drawn in fingers of one width and length, so the kit's model bins, the extracted netlist and the schematic agree. An early form with the diode and mirror leg at a different finger width than the sources showed a systematic mismatch of 0.8 % from the bins alone.

Trim
----

The ibias diode is four fingers of 2.5 uA. The base leg of six fingers is always on, and trim0 to trim2 add one, two and four fingers, so the current into vbp is (6 + code) x 2.5 uA. The pump bias diode xpump_p is 2/5 of an up source, so Ip = (6 + code) x 6.25 uA, 37.5 uA at code 0 and 81.25 uA at code 7 (Piloop architecture, section Trim). The legs are 2 um long, so their drain voltage, which is vbp less the switch drop, changes their current by well under 0.1 % between codes. Each leg finger has its own switch finger of minimum size, so every leg sees the same drop, about 13 mV. A 2 um switch finger gave a drop of 3 mV, and at that drop ngspice needed a few hundred Newton iterations for every point of a DC sweep. That came from the switch's length of 0.15 um, and the switches are now 0.2 um long (doc/ci.rst, section Convergence).

Steering logic and drivers
--------------------------

up and dn each pass two inverters (up_d is up delayed). The output steering signal up_out = OR(up, up_d) rises with up and falls with up_d, and the dump steering signal up_dump = NAND(up, up_d) falls with up_d and rises with up, so the cascode that turns on always moves before the one that turns off. A source is never left without a conducting cascode.

The benches that measure the charge of a pulse (the long form of the mismatch bench and checks/steering/compare.py) drive up and dn with edges of 50 ps, and the block's figures hold for such drive. With it, the overlap costs a fixed charge per edge, which the pulse gain does not see. A small driver such as sky130_fd_sc_hd__buf_2 leaves a dead zone, in which short pulses deliver no charge.

The PMOS cascode gates are pulled down to vcp by an nfet and up to vcpoff by a pfet, helped by an nfet whose gate takes the complement, because a pfet whose source sits at vcpoff (1.0 to 1.2 V) has little gate drive at ss and -40 C. The NMOS cascode gates are pulled up to vcn and down to vcnoff by nfets. A pfet cannot pass vcn, which lies 0.8 to 1.0 V above vss, so the pull-up is an nfet whose conductance at that source voltage is small at the cold corners, and it is large (16 fingers of 6 um). The hand design kept the NMOS cascodes small (W = 20 um) for this pull-up. The tables now make them 90 um wide for their 0.12 V budget, and the drivers were not resized with them (see Pulse gain).

Each output carries two feedthrough dummies, half an output cascode each, with source and drain on the output and the gate on the dump gate of the same source, which moves the other way.

Every nfet of the logic, the drivers and the trim switches is 0.2 um long, the widths unchanged. At 0.15 um the kit's model of nfet_01v8 does not let Newton find an on device with a small drain-source voltage at ff and fs at -40 C, which every logic gate at rest is, so no operating point of the block converged there without gmin stepping (doc/ci.rst, section Convergence). The longer devices are slower; the pulse gain below shows what that cost.

Bias rails
----------

vcp comes from a triode pfet under a replica of the PMOS cascode (xvcp_tri, xvcp_rep). The replica holds about the cascode's gate-source voltage, and the triode device adds a drop that sets the drain-source voltage of the up sources. The replica's width hardly moves that voltage (8.25 to 24 um changed it by 6 mV at ss and 125 C), so the triode device sets it. With the sizes from the tables the hand design's triode devices (1.8 um and 1.4 um) left the up sources at 0.30 V at ss and 125 C, which starves the cascode at an output of 1.4 V. They were widened to 3.8 and 1.85 um, which puts both sources near 0.22 V there. Operating points of the schematic at outputs of 0.9 V, run for triode widths of 1.8 to 5 um, made with scripts outside the project that are not committed, gave that choice. At ss and 125 C this leaves the up source 71 mV above its edge and its cascode, at an output of 1.4 V, 32 mV above its own. The up sources now sit at 0.149 to 0.219 V over the five corners and ss -40 C and ff 125 C, against a table edge of 0.118 to 0.148 V. The sinks sit at 0.128 to 0.233 V against 0.087 to 0.117 V. The triode devices are held in piloop/pump.tcl, because the tables hold no triode currents. vcn is made the same way for the NMOS cascodes. The off rails are an NMOS diode above vcp and below vcn, 0.49 to 0.72 V past the on rails. Every cascode transition moves the charge of one cascode gate from the off rail to the on rail, so the level-shift branches carry 20 uA, and each rail has a MOS reservoir in cp_core. The replica branches carry 7.5 uA, the difference of the 27.5 uA sink and the level-shift current. The rails below were printed by `python3 checks/clamp_range.py --rails` (volts, code 7, pump idle, outputs at 0.9 V).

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
     - 0.661
     - 0.531
     - 1.170
     - 0.597
     - 0.865
     - 0.282
     - 1.619
     - 0.170
   * - ss, 125 C
     - 0.796
     - 0.629
     - 1.227
     - 0.549
     - 0.877
     - 0.344
     - 1.581
     - 0.213
   * - ff, -40 C
     - 0.575
     - 0.477
     - 1.146
     - 0.628
     - 0.856
     - 0.242
     - 1.651
     - 0.141
   * - sf, 125 C
     - 0.767
     - 0.597
     - 1.145
     - 0.505
     - 0.817
     - 0.331
     - 1.583
     - 0.223
   * - fs, -40 C
     - 0.603
     - 0.511
     - 1.230
     - 0.672
     - 0.914
     - 0.254
     - 1.649
     - 0.132
   * - ss, -40 C
     - 0.553
     - 0.434
     - 1.124
     - 0.660
     - 0.892
     - 0.245
     - 1.642
     - 0.128
   * - ff, 125 C
     - 0.819
     - 0.676
     - 1.252
     - 0.517
     - 0.842
     - 0.341
     - 1.589
     - 0.233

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

`signoff run signoff/chargepump.toml` judged the extracted block of the netlists from the tables at the five corners and over 30 Monte Carlo samples at tt. The run was made in the working tree of commit 94e5edf (the netlists and layout of that commit) on 8 cores. Its spec stage took 1538 s, where the hand design's took 577 s on the same machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
   * - mismatch.worst_pct (limit 3 %)
     - 0.86
     - 0.71
     - 1.17
     - 0.77
     - 1.12
   * - mismatch.dump_v (V)
     - 0.683
     - 0.728
     - 0.653
     - 0.689
     - 0.692
   * - trim.step_error_lsb (limit 0.5)
     - 0.0028
     - 0.0020
     - 0.0033
     - 0.0025
     - 0.0032
   * - trim.first_step_error_lsb (design 0.3)
     - 0.0028
     - 0.0020
     - 0.0032
     - 0.0025
     - 0.0031
   * - trim.ip0_ua (design 39 at most)
     - 37.70
     - 38.02
     - 37.32
     - 38.23
     - 37.18
   * - trim.ip7_ua
     - 81.32
     - 82.14
     - 80.44
     - 82.46
     - 80.20

The worst mismatch lies at code 7 with an output at 1.4 V at every corner. trim.monotonic is 1 at every corner. Over the 30 samples the mismatch row reads a mean plus 3 sigma of 3.14 % against 6 %. The hand design of the earlier issue read 1.00 to 1.46 % at the corners and 3.93 % over the samples.

The mismatch table's prediction was held against these samples by `python3 checks/mismatch_compare.py REPORT build/signoff/chargepump/spec/mismatch`, with REPORT the output of `tclsh bin/piloop netlist`. It takes the signed up/down mismatch of the outp half at code 7 and an output of 0.9 V in each sample. The 30 samples gave a sigma of 0.851 % (mean -0.10 %) against the predicted 0.820 %, a ratio of 1.037. After the nfets of the logic moved to 0.2 um, the extracted netlist lists its devices in another order and the same 30 seeds give 0.527 % (mean -0.42 %), a ratio of 0.642, while 300 samples give 0.725 %, a ratio of 0.884, and updown_mismatch_mc reads 2.96 % over them (doc/ci.rst, section Mismatch samples after the netlist change). Sets of 30 of those samples read 0.53 to 0.86 %, so 30 samples cannot hold the prediction to 30 %. `make characterise` holds it to 30 % against 300 samples, and `make compare` prints the comparison for the 30 samples of the last sign-off.

Pulse gain
----------

The mismatch bench gives the pulse gain from up pulses 100 ns apart, as in lock, after one pulse that settles the rails. Each output's charge is integrated by the simulator onto 1 pF, and the gain is (Q(T + 50 ps) - Q(T - 50 ps)) / (100 ps x I_dc), with I_dc the DC current of the same source at the same code and output voltage. On the extracted block in the run above:

.. list-table::
   :header-rows: 1

   * - Width
     - Up source into outp
     - Down sink out of outn
   * - 0.3 ns
     - 0.744 to 1.133
     - 0.704 to 1.263
   * - 1 ns
     - 0.935 to 1.018
     - 0.923 to 1.109
   * - 3 ns
     - 0.988 to 1.024
     - 0.977 to 1.042

The 5 % of the plan is met at no corner for 0.3 ns, at some corners for 1 ns, and for 3 ns everywhere but one sink figure of 1.042. The hand design of the earlier issue read 0.767 to 1.377 at 0.3 ns, 0.927 to 1.086 at 1 ns and 0.978 to 1.086 at 3 ns. The cascodes from the tables are three and four and a half times wider, and the drivers and rails were not resized with them. The cause is the source node (s_p_up and the others). While the two cascodes of a source hand the current over, that node moves, by the split of the current between them, by the cascode's drain-induced barrier lowering when its drain moves from the dump node to the output, and, on the sinks, by the slow last tens of mV of the NMOS cascode gate, whose nfet pull-up has little overdrive at vcn. The node then settles through the conducting cascode with a time constant of its capacitance over the cascode's gm, 0.1 to 0.4 ns for the 0.2 to 0.3 pF that the extracted sources, cascodes and wiring give it, and the charge of that settling is still arriving at 0.25 to 0.35 ns. The deviation falls with the node capacitance, so smaller sources would help, but the sources are sized by matching and headroom. A separate study, whose scripts are not committed, ran more than 40 size sets of drivers, logic, cascodes, rails and reservoirs on the schematic with junction areas added. The sizes drawn here are the best of them that keeps the 2 um sources, and on that schematic they moved the 1 ns figures from 0.87 to 1.03 to 0.94 to 1.07. A set with 0.5 um sources came to 0.92 to 1.18 at 0.3 ns. Its sources have an eighth of the area, and the estimate of the Matching section then gives a Monte Carlo figure of about 8 %, over the row's 6 %, so it was not drawn. That set was not simulated in Monte Carlo.

With the nfets of the logic and drivers at 0.2 um, the long form of the mismatch bench (`make characterise`, doc/characterisation.rst) reads pulse gains of 0.695 to 1.359 over all widths, codes, outputs and corners, against 0.704 to 1.263 in the table above. On the schematic at tt the figure farthest from 1 moved from 1.279 to 1.332, and the same nfets made 4/3 as wide gave 1.342, so width does not buy the speed back. These schematic runs were made with scripts outside the project (not committed).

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

Common-mode feedback
--------------------

cp_cmfb holds the outputs' common mode at VDD/2 (templates/cp_cmfb.spice.tcl, sized by piloop/cmfb.tcl). Two 30 MOhm sense resistors average outp and outn onto the node sense, each with a 0.2 pF MiM capacitor across it, and a divider of two 3 MOhm resistors makes vcm. The long resistors are chains of equal res_xhigh_po_0p35 segments of 101.7 um, whose length piloop/devices.tcl finds from the kit's resistance as it does for R2, and the short ones, the preamplifier loads and the DC path of vb, are res_high_po_0p35 segments of 99.39 um (100 kOhm, piloop/devices.tcl high_length). Their nodes hang from drains, and from a cold start the voltage term of a res_xhigh_po body there drove Newton to an overflow (doc/ci.rst, section Fault stage with the redesigned common-mode feedback); the res_high_po model has no voltage term. At the 0.93 V across a load, the res_xhigh_po term moves a 13.59 um segment by 0.02 % (hand value from the model card: Efac 0.0416 per um, body factor 0.99984), so at one temperature the change of model leaves the loads where they were. The two models differ in temperature coefficient, and the figures in this manual are those of the res_high_po loads. Every capacitor of the cell is made of 0.2 pF MiM units (9.85 um square).

One NMOS input pair compares sense with vcm, and every path to the outputs starts at its two outputs, so the paths share one offset.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Role
   * - Preamplifier
     - xpa_s, xpa_r (4/1, two fingers each, 20 uA tail), loads xrl_a and xrl_b of 100 kOhm; outputs pa_a and pa_b
     - A gain of about 6 ahead of every path.
   * - Fast stage
     - xfa_a, xfa_b (5 uA tail) with a PMOS mirror, output vb; xrvb, 200 kOhm from vb to the mirror node; xcf_p and xcf_n, 1 pF from vb to each output
     - Sets the crossover through the coupling capacitors. xrvb gives vb its DC level.
   * - Driver
     - xd_a, xd_b (six fingers each, 5 uA tail) into the PMOS diodes xda_d and xdb_d; the mirrors xna_m and xdb_m take one sixth of each side into the gate lines gp and gn, and xna_r and xdb_r take five sixths into the range lines rp and rn
     - The gate lines set the matched devices. The range lines carry their copy less a threshold of one 2.5 uA unit (xth_p, xth_n), so they conduct only when a side carries more than 3 uA of its 2.5 uA at rest.
   * - Matched devices
     - xcm_sp/sn (pfet 5/20, four fingers, two in series) and xcm_np/nn (nfet 4/20, two fingers, two in series), each a 1:1 copy of its diode xd_p or xd_n; floor currents xfl_n and xfl_p of about 0.2 uA in the gate lines
     - A source and a sink on each output, 0.56 to 0.59 uA each at rest. They set the idle leak.
   * - Range devices
     - xrg_sp/sn (pfet 2/1, twelve fingers) and xrg_np/nn (nfet 2/1, sixteen fingers) beside the matched devices under the same cascodes; gates behind a low-pass of 6 MOhm (xrf_p, xrf_n) and 1.6 pF (xcr_p to vdd, xcr_n to vss) from the range diodes xrg_pd and xrg_nd
     - Off at rest: at most 1 pA in the sources and 4 nA in the sinks (sf_hot), on the schematic. They supply the correction beyond the matched devices.
   * - Cascodes and capacitors
     - xcc_* on vcp and vcn; xccm_p and xccm_n, 1 pF from each output to vss
     - Each output carries 2 pF of common-mode capacitance, half to vss and half to vb.

Every current that sets a quiescent point is a ratio of equal fingers: the tails and thresholds are units of the ibias mirror, and the gate lines take a fixed share of the driver through mirrors. The matched devices rest at the line current, one twelfth of the driver's 5 uA plus the floor, about 0.58 uA at every corner in place of the plan's 1 uA, because the idle leak of SR-1 scales with it: a draft at 1.0 uA read 5.37 nA at 3 sigma on the extracted block. Because the driver's sides end in diodes and the split is made by mirrors, the split does not depend on the region of the driver devices, which matters when the preamplifier is driven hard. Every node has a DC path: vb through xrvb, the range gates through their low-pass, and the range lines through their threshold devices, which hold them at the rail when the copy is below the threshold.

The range path is slow on purpose. A range device conducts as the copy crosses its threshold, and beyond it the path gives several hundred uA/V per output. Without the 6 MOhm and 1.6 pF low-pass (about 10 us), the loop rings past 60 % at every corner with 5 uA drawn from both outputs (schematic runs with 2 segments and 0.4 pF). With it, the range path is negligible near the crossover, which the fast stage sets.

The gate load on sense is the input device xpa_s, 38.5 to 41.6 fF of Cgg at the five corners in the schematic operating point, against 0.4 pF of sense capacitance, a ratio of 9.6 to 10.4.

Figures
~~~~~~~

`signoff sim signoff/chargepump.toml cm` on the extracted block of commit e07904a (corners with --samples 0, and --corner tt with the 30 fixed-seed samples). The supply figures are from `signoff run` on the extracted block of the tree of commit 91bfeda, whose supply bench and netlists are those of e07904a.

.. list-table::
   :header-rows: 1

   * - Corner
     - error_mv
     - range_error_mv (5 uA)
     - ringing_pct
     - idd_ua
   * - tt
     - 1.129
     - 3.106
     - 7.11
     - 179.1
   * - ss_hot
     - 1.820
     - 4.444
     - 1.72
     - 187.7
   * - ff_cold
     - 1.038
     - 2.755
     - 8.84
     - 173.7
   * - sf_hot
     - 1.381
     - 3.902
     - 2.59
     - 195.4
   * - fs_cold
     - 1.078
     - 2.734
     - 11.00
     - 177.0

Over the 30 samples at tt, cm_error_mc reads 0.657 to 11.45 mV (sample 5), cm_ringing_mc 3.58 to 9.82 % (sample 10), and the idle leak has a mean and 3 sigma of -3.51 and +3.26 nA against 5 nA (cm_leak_mc). Every row of the common-mode feedback is met.

Loop margin
~~~~~~~~~~~

The loop was broken at sense, at the gate of the input device, with `python3 checks/cm_loop.py`, which runs the schematic netlists with the models of each corner of the specification, resistors and capacitors included. The gain is -v(sense)/v(sense_in) with the pump idle at code 7 and Vd = 0. A copy of the input transistor, its drain tied to its source, keeps the gate load on sense.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossover (MHz)
     - Phase margin (deg)
     - Least phase above unity gain (deg)
   * - tt
     - 12.45
     - 52.8
     - -125.8
   * - ss_hot
     - 6.87
     - 67.2
     - -111.8
   * - ff_cold
     - 15.52
     - 45.5
     - -133.5
   * - sf_hot
     - 9.54
     - 61.5
     - -117.0
   * - fs_cold
     - 15.05
     - 46.3
     - -132.2

The margin is least at ff_cold, 45.5 deg at 15.5 MHz, where the preamplifier has most gain. These runs are on the schematic netlists of commit 91bfeda, not on the extracted block. With --ringing the script computes the common-mode impedance of the closed loop at tt and turns it into the response to a charge impulse: it predicts an undershoot of 11.49 % after a 20 fC kick, against 12.24 % from the transient of the long form of the cm bench on the same schematic (tests/test_cm_ringing_ngspice.py, which holds the two within a factor of 1.45).

On the extracted block (`python3 checks/cm_loop.py --extracted FILE --ringing`, FILE the cells.spice that `signoff run` of commit e807c66 wrote for the cm bench at tt) the loop reads as below. The corner sets the models, and the netlist is the same at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossover (MHz)
     - Phase margin (deg)
     - Least phase above unity gain (deg)
   * - tt
     - 6.684
     - 58.6
     - -123.6
   * - ss_hot
     - 3.563
     - 67.5
     - -119.9
   * - ff_cold
     - 8.367
     - 54.8
     - -128.7
   * - sf_hot
     - 5.295
     - 63.1
     - -122.4
   * - fs_cold
     - 8.201
     - 52.8
     - -126.1

The extracted block crosses over at about half the schematic's frequency with 7 to 9 deg more margin, and the least margin is 52.8 deg at fs_cold. Its ringing prediction at tt is 2.43 %, against 7.87 % from the transient of the short cm bench on the extracted block (CI run of 41b2b45): a factor of 3.2, outside the 1.45 that holds on the schematic. The closed-loop impedance there is resistive at 4.35 kOhm up to 5 kHz and capacitive at 3.4 pF (both outputs together) at 50 and 100 MHz, which matches the 11.6 mV excursion of the bench's 2 x 20 fC. Where the extracted prediction loses the rest of the undershoot was not found. The tests hold the schematic comparison above.

Layout and area
---------------

layout/cp_core.tcl and layout/cp_bias.tcl draw the two cells in Magic Tcl, and layout/chargepump.tcl places them and labels every port of the Ports table on metal. layout/devices.tcl reads the device sizes from the netlists, so the layout follows them, and layout/rows.tcl paints each transistor's diffusion, poly, contacts and wells itself. Magic's sky130 device generators are not used, which is a departure from the wording of Piloop architecture, section Layout. Nothing is copied from the kit's cell libraries. The devices stand in rows with metal 2 channels between them and metal 3 risers. The source arrays of both halves share one common-centroid array each for the up sources and the down sinks, the output cascodes stand in common-centroid pair rows, and every array has a dummy row above and below and a dummy column at each end. A p+ ring tied to vss encloses the pump core and an n-well ring tied to vdd encloses its PMOS rows.

`make layout` writes build/layout/areas.txt. Each region's area is the sum of the boxes of its rows' devices. The channels, the row ends and the space left in rows are counted apart, and the pump core is the whole of cp_core less the dump clamp. The figures below are from the build of the netlists of commit 94e5edf. signoff reads the whole block as 58,587 um2 (its own box, which includes the labels), over the 50,000 of the stretch row. The hand design of the earlier issue read 44,707 um2.

.. list-table::
   :header-rows: 1

   * - Region of Piloop architecture, section Layout
     - Drawn (um2)
     - Budget (um2)
   * - Pump core (cp_core less the clamp)
     - 35,464: source arrays 8,604, output-cascode arrays 3,818, dump cascodes 2,328, drivers 663, logic 1,521, reservoirs 1,555, guard rings 566, channels and edges 16,409
     - 9,500
   * - Dump clamp
     - 41
     - 500
   * - Bias and trim (cp_bias)
     - 11,601: devices 3,936, guard rings 324, channels and edges 7,341
     - 2,000
   * - Whole block, pump only
     - 58,501 (areas.txt), 58,587 (signoff)
     - about 46,500 with CMFB, sense resistors and filter
   * - CMFB (cp_cmfb), amplifiers, common-mode and range devices
     - 8,979
     - 2,500
   * - Sense resistors with the vcm divider and the range low-pass (res_xhigh_po, segments of 101.7 um), and the short resistors (res_high_po, 99.39 um)
     - 9,715 and 712
     - 12,000
   * - Sense, coupling, common-mode and low-pass capacitors with their dummy ring
     - 12,002
     - part of the filter's 19,000
   * - cp_cmfb whole
     - 56,951 (areas.txt): the regions above, guard rings 665, channels and edges 24,878; 57,036 (signoff)
     - 2,500 + 12,000 + its share of 19,000
   * - Whole block with cp_cmfb, no filter yet
     - 135,070 (signoff)
     - about 46,500 with the filter, stretch row 50,000

layout/cp_cmfb.tcl draws cp_cmfb with the kit's generators for its resistors and MiM units (layout/passives.tcl). The long segments stand in one row, the sense pair interleaved A B A B and the divider and the low-pass pair each A B B A, with a shorted dummy segment at each end. The short res_high_po segments stand in a second row, xrl_a, xrvb, xrvb, xrl_b, with a dummy at each end. The kit's generator draws them with the same shapes as res_xhigh_po under another marker layer, so the row fits in the channel beside the long row and the cell's outline did not change. The MiM units form one array of 5 by 8 in a complete ring of dummy units tied to vss, each capacitor of outp point-symmetric to its partner on outn and xcr_p to xcr_n. Each common-mode stack shares a common centroid with its diode stack, the matched pairs stand in A B B A order with a dummy at each end, the ratio groups of the driver's mirrors are interleaved about their middle with end dummies (a group with an odd finger count is drawn at twice the fingers of half the width), the PMOS rows sit in an n-well ring tied to vdd, and the whole cell is inside one p+ ring tied to vss. The cp_cmfb figures are from the build of commit e807c66 (build/layout/areas.txt and `signoff run --only drawn`). The wide PMOS common-mode stacks (14 units of about 21 um in a row) set the cell's width at 293 um, and a little under half of the cell is channels and row ends beside narrower rows.

The pump core is 3.7 times its budget and the bias and trim cell 5.8 times. About half of each is routing channels and row ends: every device has its own pins on metal 2, and the rows keep the widths of their widest members. The wider cascodes and sinks that the tables ask for added about 12,500 um2 to the pump core. The budget of Piloop architecture, section Layout, leaves 33,500 um2 for the CMFB, the sense resistors and the filter, so with the pump as drawn the block would come to about 92,000 um2. Shrinking the pump means sharing channels between rows, abutting devices with common diffusion, and cp_bias drawn as one interleaved array rather than rows. None of that was tried in this change.
