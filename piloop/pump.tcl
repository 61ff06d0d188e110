namespace eval piloop::pump {
    # currents in uA, widths and lengths in um
    variable ip_unit 6.25
    variable mirror_unit 2.5
    variable codes {0 7}

    # a source carries 5/2 of its pump bias diode, so finger counts step by 5
    variable ratio 2.5
    variable step 5
    variable most 200

    # current source and cascode of each stack: device, finger width, length, budget input
    variable stacks {
        up {
            source  {device pfet_01v8 finger 10 l 2 budget source_edge}
            cascode {device pfet_01v8 finger 3 l 0.5 budget cascode_edge}
            margin up_margin
        }
        dn {
            source  {device nfet_01v8 finger 8 l 2 budget sink_edge}
            cascode {device nfet_01v8 finger 2 l 0.2 budget sink_cascode_edge}
            margin dn_margin
        }
    }

    # design inputs that a SPEC may set, from Piloop architecture, sections Headroom and Trim
    variable defaults {
        source_edge 0.15 cascode_edge 0.15 up_margin 0.10
        sink_edge 0.12 sink_cascode_edge 0.12 dn_margin 0.16
        stack_voltage 0.4 mismatch_limit 4.0
    }

    # mirror units of 2.5 uA: ibias diode, always-on base leg, trim legs, bias branches
    variable units {
        xibias 4 xleg_base 6 xleg_trim0 1 xleg_trim1 2 xleg_trim2 4
        xbias_n 4 xvcp_sink 11 xvcnoff_sink 8
    }
    variable unit {device nfet_01v8 w 4 l 2}

    # cascode bias replicas run at a fixed multiple of their cascode's current density,
    # the multiple of the hand design (27.5 uA in 2.75 um against 81.25 uA in 30 um, and
    # 27.5 uA in 1.875 um against 81.25 uA in 20 um), so the source keeps its drain voltage
    variable replicas {
        xvcp_rep {stack up current 27.5 multiple 3.692}
        xvcn_rep {stack dn current 27.5 multiple 3.610}
    }

    # devices whose size is a design choice of doc/sizing.rst, not a current density
    variable held {
        xup_inv1n {nfet_01v8 4 0.2 4}      xup_inv1p {pfet_01v8 4 0.15 8}
        xup_inv2n {nfet_01v8 3 0.2 4}      xup_inv2p {pfet_01v8 3 0.15 8}
        xup_nor1 {nfet_01v8 4 0.2 1}       xup_nor2 {nfet_01v8 4 0.2 1}
        xup_nor3 {pfet_01v8 4 0.15 8}       xup_nor4 {pfet_01v8 4 0.15 8}
        xup_outn {nfet_01v8 6 0.2 4}       xup_outp {pfet_01v8 6 0.15 8}
        xup_nand1 {nfet_01v8 4 0.2 4}      xup_nand2 {nfet_01v8 4 0.2 4}
        xup_nand3 {pfet_01v8 4 0.15 2}      xup_nand4 {pfet_01v8 4 0.15 2}
        xup_dumpn {nfet_01v8 6 0.2 4}      xup_dumpp {pfet_01v8 6 0.15 8}
        xdn_inv1n {nfet_01v8 4 0.2 4}      xdn_inv1p {pfet_01v8 4 0.15 8}
        xdn_inv2n {nfet_01v8 3 0.2 4}      xdn_inv2p {pfet_01v8 3 0.15 8}
        xdn_nor1 {nfet_01v8 4 0.2 1}       xdn_nor2 {nfet_01v8 4 0.2 1}
        xdn_nor3 {pfet_01v8 4 0.15 8}       xdn_nor4 {pfet_01v8 4 0.15 8}
        xdn_outn {nfet_01v8 6 0.2 4}       xdn_outp {pfet_01v8 6 0.15 8}
        xdn_nand1 {nfet_01v8 4 0.2 4}      xdn_nand2 {nfet_01v8 4 0.2 4}
        xdn_nand3 {pfet_01v8 4 0.15 2}      xdn_nand4 {pfet_01v8 4 0.15 2}
        xdn_dumpn {nfet_01v8 6 0.2 4}      xdn_dumpp {pfet_01v8 6 0.15 8}
        xdrv_p_up_out_n {nfet_01v8 6 0.2 2}  xdrv_p_up_out_p {pfet_01v8 6 0.15 2}
        xdrv_p_up_out_h {nfet_01v8 6 0.2 1}  xdrv_p_up_dump_n {nfet_01v8 6 0.2 2}
        xdrv_p_up_dump_p {pfet_01v8 6 0.15 2} xdrv_p_up_dump_h {nfet_01v8 6 0.2 1}
        xdrv_n_up_out_n {nfet_01v8 6 0.2 2}  xdrv_n_up_out_p {pfet_01v8 6 0.15 2}
        xdrv_n_up_out_h {nfet_01v8 6 0.2 1}  xdrv_n_up_dump_n {nfet_01v8 6 0.2 2}
        xdrv_n_up_dump_p {pfet_01v8 6 0.15 2} xdrv_n_up_dump_h {nfet_01v8 6 0.2 1}
        xdrv_p_dn_out_h {nfet_01v8 6 0.2 16} xdrv_p_dn_out_l {nfet_01v8 6 0.2 1}
        xdrv_p_dn_dump_h {nfet_01v8 6 0.2 16} xdrv_p_dn_dump_l {nfet_01v8 6 0.2 1}
        xdrv_n_dn_out_h {nfet_01v8 6 0.2 16} xdrv_n_dn_out_l {nfet_01v8 6 0.2 1}
        xdrv_n_dn_dump_h {nfet_01v8 6 0.2 16} xdrv_n_dn_dump_l {nfet_01v8 6 0.2 1}
        xres_vcp {pfet_01v8 10 10 3}        xres_vcpoff {nfet_01v8 10 10 3}
        xres_vcn {nfet_01v8 10 10 3}        xres_vcnoff {pfet_01v8 10 10 3}
        xclamp_p {pfet_01v8 5 1 2}          xclamp_n {nfet_01v8 4 1 1}
        xsw_base {nfet_01v8 0.42 0.2 6}    xsw_trim0 {nfet_01v8 0.42 0.2 1}
        xsw_trim1 {nfet_01v8 0.42 0.2 2}   xsw_trim2 {nfet_01v8 0.42 0.2 4}
        xbias_p {pfet_01v8 4 1 2}
        xvcp_tri {pfet_01v8 3.8 2 1}
        xvcpoff_src {pfet_01v8 2 1 8}       xvcpoff_shift {nfet_01v8 10 1 32}
        xvcn_src {pfet_01v8 2 1 11}         xvcn_tri {nfet_01v8 1.85 1 1}
        xvcnoff_shift {nfet_01v8 10 1 32}
    }

    variable cells {cp_core cp_bias cp_cmfb chargepump}
}

proc piloop::pump::refuse {input message} {
    return -code error -errorcode [list PILOOP REFUSED $input] "$input: $message"
}

proc piloop::pump::ip {code} {
    variable ip_unit
    expr {(6 + $code) * $ip_unit}
}

# every process and temperature of the device tables
proc piloop::pump::corners {} {
    set result {}
    foreach process $::piloop::tables::processes {
        foreach temp $::piloop::tables::temperatures {
            lappend result [list $process $temp]
        }
    }
    return $result
}

# entry with the greatest value of a list of {name value}; the first wins a tie
proc piloop::pump::greatest {entries} {
    if {[llength $entries] == 0} {
        error "greatest: no entries"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[lindex $entry 1] > [lindex $best 1]} {
            set best $entry
        }
    }
    return $best
}

proc piloop::pump::least {entries} {
    set negated {}
    foreach entry $entries {
        lappend negated [list [lindex $entry 0] [expr {-[lindex $entry 1]}]]
    }
    lassign [greatest $negated] name value
    list $name [expr {-$value}]
}

# table point of a device carrying current uA over total width um
proc piloop::pump::point {device process temp l current width} {
    set density [expr {double($current) / $width}]
    set row [piloop::tables::at $device $process $temp $l id_w $density]
    if {[dict get $row vdsat] eq ""} {
        refuse $device "no saturation edge at $process $temp C, L $l, [format %.4g $density] uA/um: the device is in triode at 0.3 V"
    }
    dict set row density $density
    return $row
}

# saturation edge at every corner, and the corner where it is greatest
proc piloop::pump::worst_edge {device l current width} {
    set edges {}
    foreach corner [corners] {
        lassign $corner process temp
        lappend edges [list $corner [dict get [point $device $process $temp $l $current $width] vdsat]]
    }
    greatest $edges
}

proc piloop::pump::check_edge {name edge budget} {
    if {$edge > $budget} {
        refuse $name "saturation edge [format %.4g $edge] V is past its budget of $budget V"
    }
    return $edge
}

# least finger count, in steps, whose edge meets the budget at every corner
proc piloop::pump::fingers {name part current limit} {
    variable step
    variable most
    set device [dict get $part device]
    set finger [dict get $part finger]
    set l [dict get $part l]
    for {set m $step} {$m <= $most} {incr m $step} {
        set width [expr {$m * $finger}]
        set density [expr {double($current) / $width}]
        lassign [piloop::tables::bounds $device tt 27 $l id_w] low high
        if {$density > $high} {
            continue
        }
        lassign [worst_edge $device $l $current $width] corner edge
        if {$edge <= $limit} {
            return $m
        }
    }
    refuse $name "no count of up to $most fingers of $finger um brings the saturation edge under $limit V"
}

# edges of source and cascode at every corner, and the corner of least headroom
proc piloop::pump::stack_headroom {stack sizes inputs} {
    variable stacks
    set current [ip 7]
    set parts [dict get $stacks $stack]
    set total [dict get $inputs stack_voltage]
    set entries {}
    set edges [dict create]
    foreach corner [corners] {
        lassign $corner process temp
        set sum 0.0
        foreach role {source cascode} {
            set part [dict get $parts $role]
            set m [dict get $sizes $stack $role]
            set width [expr {$m * [dict get $part finger]}]
            set edge [dict get [point [dict get $part device] $process $temp [dict get $part l] $current $width] vdsat]
            dict set edges $corner $role $edge
            set sum [expr {$sum + $edge}]
        }
        lappend entries [list $corner [expr {$total - $sum}]]
    }
    lassign [least $entries] corner headroom
    dict create corner $corner headroom $headroom \
        source [dict get $edges $corner source] cascode [dict get $edges $corner cascode]
}

# up/down mismatch of one output at tt: source against mirror leg, sink against pump bias diode
proc piloop::pump::mismatch {sizes code} {
    variable stacks
    variable ratio
    set current [ip $code]
    set variance 0.0
    foreach stack {up dn} {
        set part [dict get $stacks $stack source]
        set m [dict get $sizes $stack source]
        set width [expr {$m * [dict get $part finger]}]
        set density [expr {$current / $width}]
        foreach w [list $width [expr {$width / $ratio}]] {
            set sigma [piloop::mismatch::device_sigma [dict get $part device] $w [dict get $part l] $density]
            set variance [expr {$variance + $sigma ** 2}]
        }
    }
    expr {sqrt($variance)}
}

proc piloop::pump::inputs {spec} {
    variable defaults
    set inputs $defaults
    foreach name [dict keys $defaults] {
        if {[dict exists $spec $name]} {
            dict set inputs $name [piloop::spec::number $name [dict get $spec $name]]
        }
    }
    return $inputs
}

# finger counts of both stacks, grown until the mismatch prediction meets its limit
proc piloop::pump::size_stacks {inputs} {
    variable stacks
    variable step
    variable most
    variable codes
    set current [ip 7]
    set sizes [dict create]
    foreach stack {up dn} {
        foreach role {source cascode} {
            set part [dict get $stacks $stack $role]
            set budget [dict get $inputs [dict get $part budget]]
            dict set sizes $stack $role [fingers "$stack $role" $part $current $budget]
        }
    }

    set limit [dict get $inputs mismatch_limit]
    while 1 {
        set worst [greatest [lmap code $codes {list $code [expr {3 * [mismatch $sizes $code]}]}]]
        if {[lindex $worst 1] <= $limit} {
            break
        }
        # grow the source whose pair contributes more
        set shares {}
        foreach stack {up dn} {
            set trial $sizes
            dict set trial $stack source [expr {[dict get $sizes $stack source] + $step}]
            lappend shares [list $stack [expr {-[mismatch $trial [lindex $worst 0]]}]]
        }
        set stack [lindex [greatest $shares] 0]
        if {[dict get $sizes $stack source] + $step > $most} {
            refuse mismatch_limit "no source of up to $most fingers brings 3 sigma under $limit %"
        }
        dict set sizes $stack source [expr {[dict get $sizes $stack source] + $step}]
    }

    foreach stack {up dn} {
        set margin [dict get $inputs [dict get $stacks $stack margin]]
        set headroom [stack_headroom $stack $sizes $inputs]
        if {[dict get $headroom headroom] < $margin} {
            refuse [dict get $stacks $stack margin] "the $stack stack keeps [format %.4g [dict get $headroom headroom]] V at [dict get $headroom corner], under $margin V"
        }
    }
    return $sizes
}

# sizes of every device of cp_core and cp_bias as instance -> {device w l m}
proc piloop::pump::sizes {stack_sizes} {
    variable stacks
    variable held
    variable units
    variable unit
    variable ratio

    set core [dict create]
    set bias [dict create]
    foreach {name value} $held {
        dict set core $name $value
    }

    foreach {stack role names} {
        up source {xsrc_p_up xsrc_n_up}
        dn source {xsrc_p_dn xsrc_n_dn}
        up cascode {xcas_p_up_out xcas_p_up_dump xcas_n_up_out xcas_n_up_dump}
        dn cascode {xcas_p_dn_out xcas_p_dn_dump xcas_n_dn_out xcas_n_dn_dump}
    } {
        set part [dict get $stacks $stack $role]
        set m [dict get $stack_sizes $stack $role]
        foreach name $names {
            dict set core $name [list [dict get $part device] [dict get $part finger] [dict get $part l] $m]
        }
    }

    # feedthrough dummies are half an output cascode
    foreach {name cascode} {xft_p_up xcas_p_up_out xft_n_up xcas_n_up_out xft_p_dn xcas_p_dn_out xft_n_dn xcas_n_dn_out} {
        lassign [dict get $core $cascode] device w l m
        dict set core $name [list $device [expr {$w / 2.0}] $l $m]
    }

    # pump bias diodes and mirror leg at 2/5 of a source and its cascode
    foreach {name stack role} {
        xpump_p up source xmirror_p up source xpump_p_cas up cascode xmirror_p_cas up cascode
        xpump_n dn source xpump_n_cas dn cascode
    } {
        set part [dict get $stacks $stack $role]
        set m [expr {[dict get $stack_sizes $stack $role] / $ratio}]
        if {$m != floor($m)} {
            refuse $name "[dict get $stack_sizes $stack $role] fingers do not divide by $ratio"
        }
        dict set bias $name [list [dict get $part device] [dict get $part finger] [dict get $part l] [expr {int($m)}]]
    }
    foreach {name count} $units {
        dict set bias $name [list [dict get $unit device] [dict get $unit w] [dict get $unit l] $count]
    }

    variable replicas
    foreach {name replica} $replicas {
        set part [dict get $stacks [dict get $replica stack] cascode]
        set density [expr {[ip 7] / ([dict get $stack_sizes [dict get $replica stack] cascode] * [dict get $part finger])}]
        set w [expr {[dict get $replica current] / ([dict get $replica multiple] * $density)}]
        dict set bias $name [list [dict get $part device] [expr {round($w / 0.005) * 0.005}] [dict get $part l] 1]
    }

    # the rest of cp_bias is held
    foreach name {xsw_base xsw_trim0 xsw_trim1 xsw_trim2 xbias_p xvcp_tri xvcpoff_src
            xvcpoff_shift xvcn_src xvcn_tri xvcnoff_shift} {
        dict set bias $name [dict get $core $name]
        dict unset core $name
    }
    dict create cp_core $core cp_bias $bias
}

proc piloop::pump::number {value} {
    set text [format %.4g $value]
    if {[string first e $text] >= 0} {
        error "number: $value does not print plainly"
    }
    return $text
}

proc piloop::pump::render {cell sizes header} {
    set path [file join [file dirname $::piloop::home] templates $cell.spice.tcl]
    if {![file exists $path]} {
        error "netlist template $path is missing"
    }
    set handle [open $path]
    set template [read $handle]
    close $handle

    set interp [interp create -safe]
    try {
        interp alias $interp header {} apply {{text} {return $text}} $header
        set table [expr {[dict exists $sizes $cell] ? [dict get $sizes $cell] : {}}]
        interp alias $interp size {} piloop::pump::size_text $cell $table
        interp alias $interp chain {} piloop::cmfb::chain $table
        set text [interp eval $interp [list subst -nobackslashes -novariables $template]]
    } finally {
        interp delete $interp
    }
    return $text
}

proc piloop::pump::size_text {cell table name} {
    if {![dict exists $table $name]} {
        error "template $cell names $name, which has no size"
    }
    lassign [dict get $table $name] device w l m
    set text "w=[number $w] l=[number $l]"
    if {$m != 1} {
        append text " m=$m"
    }
    return $text
}

# sizes file for the layout generators: cell, instance, w l m
proc piloop::pump::sizes_text {sizes header} {
    set lines [list "# [string trimleft $header {* }]"]
    foreach cell {cp_core cp_bias cp_cmfb} {
        if {![dict exists $sizes $cell]} {
            continue
        }
        foreach name [lsort [dict keys [dict get $sizes $cell]]] {
            lassign [dict get $sizes $cell $name] device w l m
            lappend lines "$cell $name $device [number $w] [number $l] $m"
        }
    }
    join $lines \n
}

# every figure of the sizing at the corner where each device's edge is greatest
proc piloop::pump::run {spec} {
    variable stacks
    variable ratio
    set inputs [inputs $spec]
    set stack_sizes [size_stacks $inputs]
    set sizes [sizes $stack_sizes]
    dict set sizes cp_cmfb [piloop::cmfb::sizes $spec]

    set headroom [dict create]
    foreach stack {up dn} {
        dict set headroom $stack [stack_headroom $stack $stack_sizes $inputs]
    }
    set mismatch [dict create]
    variable codes
    foreach code $codes {
        dict set mismatch $code [mismatch $stack_sizes $code]
    }
    dict create inputs $inputs stacks $stack_sizes sizes $sizes headroom $headroom \
        mismatch $mismatch rows [device_rows $sizes $inputs]
}

# report rows of the current-carrying devices, each at its worst corner; headroom is
# the budget less the edge for stack devices, the gate voltage less the edge for the
# mirror, whose drains sit at or above their gates
proc piloop::pump::device_rows {sizes inputs} {
    variable ratio
    variable mirror_unit
    set current7 [ip 7]
    set diode [expr {$current7 / $ratio}]
    set rows {}
    foreach {cell name current budget} [list \
            cp_core xsrc_p_up $current7 source_edge cp_core xsrc_p_dn $current7 sink_edge \
            cp_core xcas_p_up_out $current7 cascode_edge cp_core xcas_p_dn_out $current7 sink_cascode_edge \
            cp_bias xpump_p $diode source_edge cp_bias xpump_p_cas $diode cascode_edge \
            cp_bias xpump_n $diode sink_edge cp_bias xpump_n_cas $diode sink_cascode_edge \
            cp_bias xibias [expr {4 * $mirror_unit}] {} cp_bias xleg_trim0 $mirror_unit {}] {
        lassign [dict get $sizes $cell $name] device w l m
        set width [expr {$w * $m}]
        lassign [worst_edge $device $l $current $width] corner edge
        lassign $corner process temp
        set row [point $device $process $temp $l $current $width]
        if {$budget eq {}} {
            set headroom [expr {[dict get $row vgs] - $edge}]
        } else {
            set headroom [expr {[dict get $inputs $budget] - $edge}]
        }
        lappend rows [dict create name $name device $device w $w l $l m $m current $current \
            corner $corner gm_id [dict get $row gm_id] vgs [dict get $row vgs] edge $edge headroom $headroom]
    }
    return $rows
}

proc piloop::pump::write {result folder spec_path} {
    set header "* generated by piloop netlist (piloop/pump.tcl, templates/) from $spec_path"
    file mkdir $folder
    set written {}
    variable cells
    foreach cell $cells {
        set path [file join $folder $cell.spice]
        set handle [open $path w]
        puts -nonewline $handle [render $cell [dict get $result sizes] $header]
        close $handle
        lappend written $path
    }
    set path [file join $folder sizes.txt]
    set handle [open $path w]
    puts $handle [sizes_text [dict get $result sizes] $header]
    close $handle
    lappend written $path
}

proc piloop::pump::report {result} {
    set lines {}
    lappend lines "Pump sizing at code 7 (Ip [format %.4g [ip 7]] uA) from the device tables"
    lappend lines ""
    lappend lines [format "%-15s %-10s %6s %5s %4s %8s %-10s %6s %6s %6s %8s" \
        device type W L m "I (uA)" corner gm/Id vgs edge headroom]
    foreach row [dict get $result rows] {
        dict with row {
            lappend lines [format "%-15s %-10s %6s %5s %4d %8.4g %-10s %6.4g %6.4g %6.4g %8.4g" \
                $name $device [number $w] [number $l] $m $current "[lindex $corner 0] [lindex $corner 1]" \
                $gm_id $vgs $edge $headroom]
        }
    }
    lappend lines ""
    foreach stack {up dn} {
        set headroom [dict get $result headroom $stack]
        lappend lines [format "%s stack: least headroom %.4g V at %s (source edge %.4g V, cascode edge %.4g V)" \
            $stack [dict get $headroom headroom] [dict get $headroom corner] \
            [dict get $headroom source] [dict get $headroom cascode]]
    }
    foreach code [dict keys [dict get $result mismatch]] {
        set sigma [dict get $result mismatch $code]
        lappend lines [format "up/down mismatch at tt, code %d: sigma %.4g %%, 3 sigma %.4g %%" $code $sigma [expr {3 * $sigma}]]
    }
    join $lines \n
}
