source [file join [file dirname [file normalize [info script]]] rows.tcl]
source [file join [file dirname [file normalize [info script]]] passives.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out
# cells saved by an earlier run would be painted over
foreach file [concat {cp_cmfb.mag cp_cmfb_passives.mag} [glob -nocomplain sky130_fd_pr__*.mag]] {
    file delete -force $file
}
rows::begin cp_cmfb [file join $root netlists cp_cmfb.spice]
set netlist [rows::netlist]
rows::width {outp outn} 0.5

# fingers no wider than widest um
proc fold_to {name widest} {
    set w [layout::nm [dict get [rows::device $name] w]]
    for {set k 1} {$k <= 64} {incr k} {
        if {$w <= $k * [layout::nm $widest] && $w % (5 * $k) == 0} {
            if {$k > 1} {
                rows::fold $name $k
            }
            return
        }
    }
    error "cp_cmfb: no folding of $name keeps its fingers within $widest um"
}

# members of a common-centroid group need an even count of one-finger units
proc even {names} {
    foreach name $names {
        if {[dict get [rows::device $name] m] % 2} {
            rows::fold $name 2
        }
    }
}

proc units_of {names} {
    set counts [lmap name $names {dict get [rows::device $name] m}]
    if {[llength [lsort -unique $counts]] != 1} {
        error "cp_cmfb: [join $names {, }] have [join $counts {, }] fingers, not one count"
    }
    lindex $counts 0
}

proc wider {names} {
    set widest [lindex $names 0]
    foreach name $names {
        if {[dict get [rows::device $name] w] > [dict get [rows::device $widest] w]} {
            set widest $name
        }
    }
    return $widest
}

# one-finger units of a pair in ABBA order, a dummy unit at each end
proc pair {a b} {
    set units [units_of [list $a $b]]
    set dummy [wider [list $a $b]]
    set items [list [list dummy $dummy 1]]
    foreach name [join [rows::pattern [dict create $a $units $b $units] 1 [expr {2 * $units}]]] {
        lappend items [list unit $name 1]
    }
    lappend items [list dummy $dummy 1]
}

# one-finger units of equal devices interleaved, mirrored about the middle
# for an even count; reversed gives the row that completes an odd count's
# centroid with the second devices of series stacks
proc centred {names {reversed 0}} {
    set units [units_of $names]
    set sequence {}
    set half [expr {$units % 2 ? $units : $units / 2}]
    for {set index 0} {$index < $half} {incr index} {
        lappend sequence {*}$names
    }
    if {$units % 2 == 0} {
        lappend sequence {*}[lreverse $sequence]
    } elseif {$reversed} {
        set sequence [lreverse $sequence]
    }
    set dummy [wider $names]
    set items [list [list dummy $dummy 1]]
    foreach name $sequence {
        lappend items [list unit $name 1]
    }
    lappend items [list dummy $dummy 1]
}

proc devices {names} {
    set items {}
    foreach name $names {
        lappend items [list device $name] {gap 0.3}
    }
    return $items
}

# folding to fingers of at most 5 um keeps the rows low
set widest 5
foreach name [dict keys [dict get $netlist devices]] {
    fold_to $name $widest
}
set pairs {{xfa_in xfa_ref} {xs2_s xs2_r} {xfa_ld xfa_mr} {xs2_md xs2_mm} {xcc_np xcc_nn} {xcc_sp xcc_sn}}
foreach pair $pairs {
    even $pair
}

# rows from the bottom: amplifier and cascodes, then the cm stacks with their
# diodes, nmos below pmos
set region {{region "amplifier and cm devices"}}
rows::row n N [concat $region [pair xfa_in xfa_ref] {{gap 0.3}} [pair xs2_s xs2_r]]
rows::row n FS [concat $region [pair xcc_np xcc_nn] {{gap 0.3}} [devices {xfa_tail xs2_tail xx_n xpb_n}]]
rows::row n N [concat $region [centred {xcm_np_1 xd_n_1 xcm_nn_1}]]
rows::row n FS [concat $region [centred {xcm_np_2 xd_n_2 xcm_nn_2} 1]]
rows::row p N [concat $region [centred {xcm_sp_1 xd_p_1 xcm_sn_1}]]
rows::row p FS [concat $region [centred {xcm_sp_2 xd_p_2 xcm_sn_2} 1]]
rows::row p N [concat $region [pair xcc_sp xcc_sn] {{gap 0.3}} [pair xfa_ld xfa_mr] {{gap 0.3}} \
    [pair xs2_md xs2_mm] {{gap 0.3}} [devices {xx_p xpb_d}]]

# resistor row: the sense pair from outp and outn interleaved segment by
# segment, the vcm divider beside it in ABBA order
set resistors [dict get $netlist resistors]
set sense {}
set divider {}
dict for {name resistor} $resistors {
    if {[dict get $resistor body] ne "vss"} {
        error "cp_cmfb: $name has its body on [dict get $resistor body], not vss"
    }
    if {[lindex [dict get $resistor ends] 0] in {outp outn} || [lindex [dict get $resistor ends] 1] in {outp outn}} {
        lappend sense $name
    } else {
        lappend divider $name
    }
}
if {[llength $sense] != 2 || [llength $divider] != 2} {
    error "cp_cmfb: sense resistors [join $sense {, }] and divider [join $divider {, }], not two of each"
}
set lengths [lsort -unique [lmap name [dict keys $resistors] {dict get $resistors $name l}]]
if {[llength $lengths] != 1} {
    error "cp_cmfb: resistor segments of lengths [join $lengths {, }] share one row"
}
set counts [lmap name $sense {llength [dict get $resistors $name segments]}]
if {[lindex $counts 0] != [lindex $counts 1]} {
    error "cp_cmfb: sense resistors of [join $counts { and }] segments"
}
set pattern {}
for {set index 0} {$index < [lindex $counts 0]} {incr index} {
    lappend pattern {*}$sense
}
set labels [dict create]
foreach name $divider {
    dict set labels $name [llength [dict get $resistors $name segments]]
}
set total [tcl::mathop::+ {*}[dict values $labels]]
lappend pattern {*}[join [rows::pattern $labels 1 $total]]

# mim matrix: every p capacitor point-symmetric to its n partner about the
# middle, pairs spread evenly over the cells from the middle outwards
proc mim_matrix {capacitors} {
    set pairs {}
    set total 0
    dict for {name capacitor} $capacitors {
        if {[regexp {^(.*)_p$} $name -> base]} {
            set partner ${base}_n
            if {![dict exists $capacitors $partner] || [dict get $capacitors $partner units] != [dict get $capacitor units]} {
                error "cp_cmfb: capacitor $name has no partner $partner of [dict get $capacitor units] units"
            }
            lappend pairs [list $name $partner [dict get $capacitor units]]
            incr total [expr {2 * [dict get $capacitor units]}]
        } elseif {![regexp {_n$} $name]} {
            error "cp_cmfb: capacitor $name is not one of a _p and _n pair"
        }
    }
    set best {}
    for {set rows 1} {$rows <= $total} {incr rows} {
        set columns [expr {($total + $rows - 1) / $rows}]
        set key [list [expr {($rows + 2) * ($columns + 2)}] [expr {$columns - $rows}]]
        if {$columns <= $rows && ($best eq "" || [lindex $key 0] < [lindex $best 0] \
                || ([lindex $key 0] == [lindex $best 0] && [lindex $key 1] > [lindex $best 1]))} {
            set best [list {*}$key $rows $columns]
        }
    }
    lassign $best - - rows columns
    set middle_r [expr {($rows - 1) / 2.0}]
    set middle_c [expr {($columns - 1) / 2.0}]

    # cells paired with their mirror images, nearest the middle first
    set cells {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set mirror [list [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]
            if {[list $r $c] ne $mirror && $r * $columns + $c < [lindex $mirror 0] * $columns + [lindex $mirror 1]} {
                lappend cells [list [expr {hypot($r - $middle_r, $c - $middle_c)}] $r $c {*}$mirror]
            }
        }
    }
    set cells [lsort -real -index 0 $cells]

    # unit pairs spread evenly along that order; a capacitor of one unit
    # cannot share the middle, so it takes the cells nearest it
    set wanted {}
    foreach pair $pairs {
        lassign $pair p n units
        for {set index 0} {$index < $units} {incr index} {
            lappend wanted [list [expr {$units == 1 ? -1.0 : ($index + 0.5) / $units}] $p $n]
        }
    }
    set taken [dict create]
    foreach token [lsort -real -index 0 $wanted] cell [lrange $cells 0 [expr {[llength $wanted] - 1}]] {
        lassign $token - p n
        dict lappend taken [list $p $n] [lrange $cell 1 end]
    }

    # each pair's units turned so that the p capacitor's centroid comes
    # nearest the middle, every way tried up to 2^12
    set grid [lrepeat $rows [lrepeat $columns -]]
    dict for {pair places} $taken {
        lassign $pair p n
        set count [llength $places]
        if {$count > 12} {
            error "cp_cmfb: $p has $count units, more than the turns tried"
        }
        set best {}
        for {set turns 0} {$turns < (1 << $count)} {incr turns} {
            set sr 0.0
            set sc 0.0
            set index 0
            foreach place $places {
                lassign $place r c mr mc
                if {($turns >> $index) & 1} {
                    lassign [list $mr $mc] r c
                }
                set sr [expr {$sr + $r - $middle_r}]
                set sc [expr {$sc + $c - $middle_c}]
                incr index
            }
            set distance [expr {hypot($sr, $sc)}]
            if {$best eq "" || $distance < [lindex $best 0] - 1e-9} {
                set best [list $distance $turns]
            }
        }
        set turns [lindex $best 1]
        set index 0
        foreach place $places {
            lassign $place r c mr mc
            if {($turns >> $index) & 1} {
                lassign [list $mr $mc $r $c] r c mr mc
            }
            lset grid $r $c $p
            lset grid $mr $mc $n
            incr index
        }
    }
    return $grid
}

set capacitors [dict get $netlist capacitors]
set side [lsort -unique [concat {*}[lmap name [dict keys $capacitors] {list [dict get $capacitors $name w] [dict get $capacitors $name l]}]]]
if {[llength $side] != 1} {
    error "cp_cmfb: capacitor units of sides [join $side {, }], not one square"
}
set matrix [mim_matrix $capacitors]
set plates [dict map {name capacitor} $capacitors {list [dict get $capacitor top] [dict get $capacitor bottom]}]

# passives in a cell of their own, so that their size is known before the rows are placed
load cp_cmfb_passives
set resistor_row [passives::resistors 0 0 [lindex $lengths 0] $pattern]
set mim_x [expr {[lindex [dict get $resistor_row box] 2] + 3.0}]
set mim [passives::capacitors $mim_x 0 $side $matrix $plates]
save cp_cmfb_passives
foreach cell [list [dict get $resistor_row cell] [dict get $mim cell]] {
    load $cell
    save $cell
}

# size of the passives, and their terminals on the lower edge by net
load cp_cmfb_passives
select top cell
set scale [expr {[layout::internal] / 1000.0}]
lassign [lmap value [box values] {expr {$value * $scale}}] px0 py0 px1 py1
set above {}
dict for {name pair} [dict get $resistor_row terminals] {
    foreach point $pair net [dict get $resistors $name ends] {
        lappend above [list $net {*}$point 0.4]
    }
}
lappend above [list vss {*}[dict get $resistor_row vss] 0.4]
dict for {net point} [dict get $mim terminals] {
    lappend above [list $net {*}$point 0.4]
}
set tops [lsearch -all -inline -not -exact [lsort -unique [lmap terminal $above {lindex $terminal 0}]] vss]
set channel [rows::channel_between $above {} {{vss 0}} 0]

load cp_cmfb
rows::top [expr {$px1 - $px0}] [expr {$py1 - $py0 + $channel + 1.0}] $tops
set result [rows::finish]
foreach line [dict get $result summary] {
    puts "cp_cmfb: row [join $line { }]"
}

# passives over the channel at the foot of the region
set top [dict get $result top]
lassign [dict get $top region] rx0 ry0 rx1 ry1
set placed [layout::instance cp_cmfb_passives $rx0 [expr {$ry0 + $channel}]]
set upper {}
foreach terminal $above {
    lassign $terminal net x y width
    lappend upper [list $net {*}[layout::map $placed [list $x $y]] $width]
}
set lower {}
dict for {net exit} [dict get $top exits] {
    lassign $exit x y width
    lappend lower [list $net $x $width]
}
rows::channel_between [lmap terminal $upper {lreplace $terminal 2 2}] $lower \
    [list [list vss [dict get $top vss_x]]] $ry0 [expr {$ry0 + $channel}]

# written before the check, see layout::write
save cp_cmfb
layout::write cp_cmfb $out
set count [layout::check]
puts "cp_cmfb: magic drc $count"
rows::write_exits [file join $out cp_cmfb.exits] [dict get $result exits]

# areas of the regions, the rings and the whole cell
set lines [rows::region_areas [dict get $result regions]]
set used 0.0
foreach line $lines {
    set used [expr {$used + [lindex $line 1]}]
}
foreach {name box} [list "sense resistors and divider" [dict get $resistor_row box] capacitors [dict get $mim box]] {
    set area [rows::area $box]
    lappend lines [list $name $area]
    set used [expr {$used + $area}]
}
set whole [rows::area [dict get $result box]]
lappend lines [list "guard rings" [dict get $result ring_area]]
lappend lines [list "channels and edges" [expr {$whole - $used - [dict get $result ring_area]}]]
lappend lines [list "whole cell" $whole]
rows::write_areas [file join $out areas.txt] cp_cmfb $lines
quit -noprompt
