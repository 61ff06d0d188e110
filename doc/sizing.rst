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

vcp comes from a triode pfet under a replica of the PMOS cascode at the cascode's current density (xvcp_tri, xvcp_rep). The replica holds the cascode's gate-source voltage, and the triode device adds a drop that sets the drain-source voltage of the up sources to 0.13 to 0.20 V at code 7 over the five corners, where the edge is 0.11 to 0.14 V. vcn is made the same way for the NMOS cascodes. The off rails are an NMOS diode above vcp and below vcn, about 0.5 to 0.7 V past the on rails. Every cascode transition moves the charge of one cascode gate from the off rail to the on rail, so the level-shift branches carry 10 uA, and each rail has a MOS reservoir in cp_core.
