namespace eval piloop::cmfb {
    # sense and divider resistors as equal res_xhigh_po_0p35 segments, about 750 kOhm each
    variable sense_resistance 30e6
    variable sense_segments 40
    variable divider_segments 4

    # one MiM unit for every capacitor of the cell, so the array is one common centroid
    variable unit_capacitance 0.2e-12

    # MOS devices, sized in doc/sizing.rst, section Common-mode feedback; the common-mode
    # devices and their diodes are two series devices because the kit's models end at L = 20 um
    variable held {
        xfa_in {nfet_01v8 40 1 1}      xfa_ref {nfet_01v8 40 1 1}
        xfa_ld {pfet_01v8 2 1 1}       xfa_mr {pfet_01v8 2 1 1}
        xfa_tail {nfet_01v8 4 2 8}
        xs2_s {nfet_01v8 20 2 1}       xs2_r {nfet_01v8 20 2 1}
        xs2_tail {nfet_01v8 4 2 5}
        xs2_md {pfet_01v8 4 1 1}       xs2_mm {pfet_01v8 4 1 1}
        xx_p {pfet_01v8 4.4 2 2}       xx_n {nfet_01v8 4.4 2 2}
        xpb_n {nfet_01v8 4 2 2}        xpb_d {pfet_01v8 4 2 2}
        xd_p_1 {pfet_01v8 5 20 2}      xd_p_2 {pfet_01v8 5 20 2}
        xd_n_1 {nfet_01v8 2 20 1}      xd_n_2 {nfet_01v8 2 20 1}
        xcm_sp_1 {pfet_01v8 5 20 2}    xcm_sp_2 {pfet_01v8 5 20 2}
        xcm_sn_1 {pfet_01v8 5 20 2}    xcm_sn_2 {pfet_01v8 5 20 2}
        xcm_np_1 {nfet_01v8 2 20 1}    xcm_np_2 {nfet_01v8 2 20 1}
        xcm_nn_1 {nfet_01v8 2 20 1}    xcm_nn_2 {nfet_01v8 2 20 1}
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
    variable unit_capacitance

    set values $::piloop::spec::defaults
    foreach name {c_cm c_sense} {
        if {[dict exists $spec $name]} {
            dict set values $name [piloop::spec::number $name [dict get $spec $name]]
        }
    }

    set sizes $held
    set w $::piloop::devices::resistor_width
    set l [piloop::devices::snap [piloop::devices::xhigh_length [expr {$sense_resistance / $sense_segments}] $w]]
    foreach {name count} [list xrs_p $sense_segments xrs_n $sense_segments xrv_t $divider_segments xrv_b $divider_segments] {
        dict set sizes $name [list res_xhigh_po_0p35 $w $l $count]
    }

    set side [piloop::devices::snap [piloop::devices::mim_square_side $unit_capacitance]]
    set half [units c_cm [expr {[dict get $values c_cm] / 2.0}]]
    set sense [units c_sense [dict get $values c_sense]]
    foreach {name count} [list xccm_p $half xccm_n $half xcf_p $half xcf_n $half xcs_p $sense xcs_n $sense] {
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
    if {$device ne "res_xhigh_po_0p35"} {
        error "template cp_cmfb chains $name, which is a $device"
    }
    set lines {}
    for {set k 1} {$k <= $count} {incr k} {
        set a [expr {$k == 1 ? $from : "[string range $name 1 end]_[expr {$k - 1}]"}]
        set b [expr {$k == $count ? $to : "[string range $name 1 end]_$k"}]
        lappend lines "${name}_$k $a $b vss sky130_fd_pr__res_xhigh_po_0p35 l=[piloop::pump::number $l]"
    }
    join $lines \n
}
