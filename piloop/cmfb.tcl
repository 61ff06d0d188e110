namespace eval piloop::cmfb {
    # sense and divider resistors as equal res_xhigh_po_0p35 segments, about 750 kOhm each;
    # the range low-pass uses the same segment
    variable sense_resistance 30e6
    variable sense_segments 40
    variable divider_segments 4
    variable filter_segments 8

    # res_high_po_0p35 segments of about 100 kOhm, one for each preamplifier load and two for
    # the dc path of the fast stage's output. These nodes hang from drains, and the voltage
    # term of res_xhigh_po ran Newton there to an overflow from a cold start (doc/ci.rst,
    # section Fault stage with the redesigned common-mode feedback)
    variable load_resistance 100e3
    variable vb_segments 2

    # one MiM unit for every capacitor of the cell, so the array is one common centroid
    variable unit_capacitance 0.2e-12
    variable filter_units 8

    # MOS devices, sized in doc/sizing.rst, section Common-mode feedback. Ratios are set by
    # counts of equal fingers: the 2.5 uA units of the bias mirrors, the 6 fingers of the
    # mirror diode on each driver side (1 to the gate line, 5 to the range copy) and the range
    # devices against their diodes. The matched devices and their diodes are two series
    # devices because the kit's models end at L = 20 um.
    variable held {
        xpb_n {nfet_01v8 4 2 2}        xpb_d {pfet_01v8 4 2 2}
        xpa_s {nfet_01v8 4 1 2}        xpa_r {nfet_01v8 4 1 2}
        xpa_tail {nfet_01v8 4 2 8}
        xfa_a {nfet_01v8 2 1 1}        xfa_b {nfet_01v8 2 1 1}
        xfa_tail {nfet_01v8 4 2 2}
        xfa_ld {pfet_01v8 2 2 1}       xfa_mr {pfet_01v8 2 2 1}
        xd_a {nfet_01v8 2 1 6}         xd_b {nfet_01v8 2 1 6}
        xd_tail {nfet_01v8 4 2 2}
        xda_d {pfet_01v8 2 2 6}        xda_m {pfet_01v8 2 2 6}
        xna_d {nfet_01v8 2 2 6}        xna_m {nfet_01v8 2 2 1}
        xna_r {nfet_01v8 2 2 5}
        xdb_d {pfet_01v8 2 2 6}        xdb_m {pfet_01v8 2 2 1}
        xdb_r {pfet_01v8 2 2 5}
        xfl_n {nfet_01v8 2 16 1}       xfl_p {pfet_01v8 2 16 1}
        xd_p_1 {pfet_01v8 5 20 4}      xd_p_2 {pfet_01v8 5 20 4}
        xd_n_1 {nfet_01v8 4 20 2}      xd_n_2 {nfet_01v8 4 20 2}
        xth_p {pfet_01v8 4 2 1}        xth_n {nfet_01v8 4 2 1}
        xrg_pd {pfet_01v8 2 1 1}       xrg_nd {nfet_01v8 2 1 1}
        xcm_sp_1 {pfet_01v8 5 20 4}    xcm_sp_2 {pfet_01v8 5 20 4}
        xcm_sn_1 {pfet_01v8 5 20 4}    xcm_sn_2 {pfet_01v8 5 20 4}
        xcm_np_1 {nfet_01v8 4 20 2}    xcm_np_2 {nfet_01v8 4 20 2}
        xcm_nn_1 {nfet_01v8 4 20 2}    xcm_nn_2 {nfet_01v8 4 20 2}
        xrg_sp {pfet_01v8 2 1 12}      xrg_sn {pfet_01v8 2 1 12}
        xrg_np {nfet_01v8 2 1 16}      xrg_nn {nfet_01v8 2 1 16}
        xcc_sp {pfet_01v8 20 0.5 1}    xcc_sn {pfet_01v8 20 0.5 1}
        xcc_np {nfet_01v8 10 1 1}      xcc_nn {nfet_01v8 10 1 1}
    }
}

# whole number of units for a capacitance, refused when it is not whole
proc piloop::cmfb::units {input capacitance} {
    variable unit_capacitance
    set count [expr {$capacitance / $unit_capacitance}]
    if {$count < 1 || abs($count - round($count)) > 1e-6} {
        piloop::pump::refuse $input [format "%s is not a whole number of %s MiM units" \
            [piloop::format::eng $capacitance F] [piloop::format::eng $unit_capacitance F]]
    }
    expr {int(round($count))}
}

# sizes of cp_cmfb as instance -> {device w l m}; a resistor's m is its segment count and
# a capacitor's its unit count. c_cm is each output's common-mode capacitance, half to vss
# and half to the fast amplifier's output.
proc piloop::cmfb::sizes {spec} {
    variable held
    variable sense_resistance
    variable sense_segments
    variable divider_segments
    variable filter_segments
    variable load_resistance
    variable vb_segments
    variable unit_capacitance
    variable filter_units

    set values $::piloop::spec::defaults
    foreach name {c_cm c_sense} {
        if {[dict exists $spec $name]} {
            dict set values $name [piloop::spec::number $name [dict get $spec $name]]
        }
    }

    set sizes $held
    set w $::piloop::devices::resistor_width
    set l [piloop::devices::snap [piloop::devices::xhigh_length [expr {$sense_resistance / $sense_segments}] $w]]
    foreach {name count} [list xrs_p $sense_segments xrs_n $sense_segments xrv_t $divider_segments \
            xrv_b $divider_segments xrf_p $filter_segments xrf_n $filter_segments] {
        dict set sizes $name [list res_xhigh_po_0p35 $w $l $count]
    }
    set short [piloop::devices::snap [piloop::devices::high_length $load_resistance $w]]
    foreach {name count} [list xrl_a 1 xrl_b 1 xrvb $vb_segments] {
        dict set sizes $name [list res_high_po_0p35 $w $short $count]
    }

    set side [piloop::devices::snap [piloop::devices::mim_square_side $unit_capacitance]]
    set half [units c_cm [expr {[dict get $values c_cm] / 2.0}]]
    set sense [units c_sense [dict get $values c_sense]]
    foreach {name count} [list xccm_p $half xccm_n $half xcf_p $half xcf_n $half xcs_p $sense xcs_n $sense \
            xcr_p $filter_units xcr_n $filter_units] {
        dict set sizes $name [list cap_mim_m3_1 $side $side $count]
    }
    return $sizes
}

# series segments of a resistor, one line each, from one net to the other
proc piloop::cmfb::chain {table name from to} {
    if {![dict exists $table $name]} {
        error "template cp_cmfb names $name, which has no size"
    }
    lassign [dict get $table $name] device w l count
    if {$device ni {res_xhigh_po_0p35 res_high_po_0p35}} {
        error "template cp_cmfb chains $name, which is a $device"
    }
    set lines {}
    for {set k 1} {$k <= $count} {incr k} {
        set a [expr {$k == 1 ? $from : "[string range $name 1 end]_[expr {$k - 1}]"}]
        set b [expr {$k == $count ? $to : "[string range $name 1 end]_$k"}]
        lappend lines "${name}_$k $a $b vss sky130_fd_pr__${device} l=[piloop::pump::number $l]"
    }
    join $lines \n
}
