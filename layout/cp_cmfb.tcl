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

# units of a pair in ABBA order, a dummy unit at each end. a long pair
# takes units of up to four fingers while each side keeps an even count,
# which saves pins
proc pair {a b} {
    set fingers [units_of [list $a $b]]
    set nf 1
    foreach k {4 3 2} {
        if {$fingers % $k == 0 && ($fingers / $k) % 2 == 0} {
            set nf $k
            break
        }
    }
    set units [expr {$fingers / $nf}]
    set dummy [wider [list $a $b]]
    set items [list [list dummy $dummy 1]]
    foreach name [join [rows::pattern [dict create $a $units $b $units] 1 [expr {2 * $units}]]] {
        lappend items [list unit $name $nf]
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

# one-finger units of devices in ratio, each device's units spread evenly
# over one half of the row and mirrored into the other, a dummy unit at
# each end. an odd count has no mirror image, so such a group is drawn at
# twice the fingers of half the width
proc ratio {names} {
    set widths [lsort -unique [lmap name $names {dict get [rows::device $name] w}]]
    if {[llength $widths] != 1} {
        error "cp_cmfb: [join $names {, }] have fingers of [join $widths {, }] um, not one width"
    }
    set odd 0
    foreach name $names {
        if {[dict get [rows::device $name] m] % 2} {
            set odd 1
        }
    }
    if {$odd} {
        foreach name $names {
            rows::fold $name 2
        }
    }
    set labels [dict create]
    set total 0
    foreach name $names {
        set units [expr {[dict get [rows::device $name] m] / 2}]
        dict set labels $name $units
        incr total $units
    }
    set half [join [rows::pattern $labels 1 $total]]
    set dummy [lindex $names 0]
    set items [list [list dummy $dummy 1]]
    foreach name [concat $half [lreverse $half]] {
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
set pairs {{xpa_s xpa_r} {xfa_a xfa_b} {xd_a xd_b} {xfa_ld xfa_mr} {xda_d xda_m} {xcc_np xcc_nn} {xcc_sp xcc_sn}
    {xrg_np xrg_nn} {xrg_sp xrg_sn}}
foreach pair $pairs {
    even $pair
}

# rows from the bottom: preamplifier, fast stage, driver and range
# devices, then the nmos cm stacks with the tails and the nmos mirror, the
# pmos cm stacks alone, which set the width, and the pmos loads, mirrors
# and single devices
set region {{region "amplifier and cm devices"}}
set gap {{gap 0.3}}
rows::row n N [concat $region [pair xpa_s xpa_r] $gap [pair xfa_a xfa_b] $gap [pair xd_a xd_b] \
    $gap [pair xcc_np xcc_nn] $gap [pair xrg_np xrg_nn] $gap [devices {xth_n xfl_n xrg_nd}]]
rows::row n FS [concat $region [centred {xcm_np_1 xd_n_1 xcm_nn_1}] $gap [devices {xpb_n xpa_tail xfa_tail xd_tail}]]
rows::row n N [concat $region [centred {xcm_np_2 xd_n_2 xcm_nn_2} 1] $gap [ratio {xna_d xna_m xna_r}]]
rows::row p N [concat $region [centred {xcm_sp_1 xd_p_1 xcm_sn_1}]]
rows::row p FS [concat $region [centred {xcm_sp_2 xd_p_2 xcm_sn_2} 1]]
rows::row p N [concat $region [pair xfa_ld xfa_mr] $gap [pair xda_d xda_m] $gap [ratio {xdb_d xdb_m xdb_r}] \
    $gap [pair xrg_sp xrg_sn] $gap [pair xcc_sp xcc_sn] $gap [devices {xfl_p xpb_d xth_p xrg_pd}]]

# resistor rows, one for each segment length, longest first. the long row
# holds the sense pair from outp and outn interleaved segment by segment.
# other chains pair up by name: two of one segment each go to the ends of
# their row, longer pairs stand in ABBA order
set resistors [dict get $netlist resistors]
set sense {}
set lengths {}
dict for {name resistor} $resistors {
    if {[dict get $resistor body] ne "vss"} {
        error "cp_cmfb: $name has its body on [dict get $resistor body], not vss"
    }
    if {[lindex [dict get $resistor ends] 0] in {outp outn} || [lindex [dict get $resistor ends] 1] in {outp outn}} {
        lappend sense $name
    }
    dict lappend lengths [dict get $resistor l] $name
}
if {[llength $sense] != 2} {
    error "cp_cmfb: sense resistors [join $sense {, }], not two"
}
set counts [lmap name $sense {llength [dict get $resistors $name segments]}]
if {[lindex $counts 0] != [lindex $counts 1]} {
    error "cp_cmfb: sense resistors of [join $counts { and }] segments"
}
set order [lsort -real -decreasing [dict keys $lengths]]
foreach name $sense {
    if {[dict get $resistors $name l] != [lindex $order 0]} {
        error "cp_cmfb: sense resistor $name is not of the longest segments"
    }
}

set resistor_rows {}
foreach l $order {
    set groups [dict create]
    foreach name [lsort [dict get $lengths $l]] {
        if {$name ni $sense} {
            dict lappend groups [regsub {_[^_]+$} $name {}] $name
        }
    }
    set left {}
    set middle {}
    set right {}
    if {$l == [lindex $order 0]} {
        for {set index 0} {$index < [lindex $counts 0]} {incr index} {
            lappend middle {*}$sense
        }
    }
    dict for {base names} $groups {
        set labels [dict create]
        foreach name $names {
            dict set labels $name [llength [dict get $resistors $name segments]]
        }
        set units [lsort -unique [dict values $labels]]
        if {[llength $names] == 2 && $units eq "1"} {
            lappend left [lindex $names 0]
            set right [concat [lindex $names 1] $right]
        } else {
            set total [tcl::mathop::+ {*}[dict values $labels]]
            lappend middle {*}[join [rows::pattern $labels 1 $total]]
        }
    }
    set kinds [lsort -unique [lmap name [dict get $lengths $l] {dict get $resistors $name device}]]
    if {[llength $kinds] != 1} {
        error "cp_cmfb: segments of $l um are [join $kinds { and }], not one device"
    }
    lappend resistor_rows $l [concat $left $middle $right] [lindex $kinds 0]
}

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
    # fewest cells, and the flattest grid of those, because the array
    # stands beside the resistor rows, which are taller
    set best {}
    for {set rows 1} {$rows <= $total} {incr rows} {
        set columns [expr {($total + $rows - 1) / $rows}]
        set key [list [expr {($rows + 2) * ($columns + 2)}] [expr {$columns - $rows}]]
        if {$best eq "" || [lindex $key 0] < [lindex $best 0] \
                || ([lindex $key 0] == [lindex $best 0] && [lindex $key 1] > [lindex $best 1])} {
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

# the two top-plate nets with the most units join on metal4, the rest on metal5
set load [dict create]
dict for {name capacitor} $capacitors {
    dict incr load [dict get $capacitor top] [dict get $capacitor units]
}
set over [lrange [dict keys [lsort -stride 2 -index 1 -integer -decreasing $load]] 2 end]

# passives in a cell of their own, so that their size is known before the
# rows are placed, side by side with their lower edges on one line
load cp_cmfb_passives
set x 0.0
set blocks {}
foreach {l pattern device} $resistor_rows {
    set row [passives::resistors $x 0 $l $pattern $device]
    lappend blocks $row
    set x [expr {[lindex [dict get $row box] 2] + 3.0}]
}
set mim [passives::capacitors $x 0 $side $matrix $plates $over]

# terminals on the lower edge of the passives by net
set above {}
foreach row $blocks {
    dict for {name pair} [dict get $row terminals] {
        foreach point $pair net [dict get $resistors $name ends] {
            lappend above [list $net {*}$point 0.4]
        }
    }
    lappend above [list vss {*}[dict get $row vss] 0.4]
}
dict for {net point} [dict get $mim terminals] {
    lappend above [list $net {*}$point 0.4]
}

# chain ends at the top of a row come down on metal3 beside its ring, one
# on each side
set index 0
set sides {}
foreach terminal $above {
    lassign $terminal net x y width
    if {$y > 0} {
        foreach row $blocks {
            lassign [dict get $row box] bx0 by0 bx1 by1
            if {$x > $bx0 && $x < $bx1} {
                break
            }
        }
        set down [expr {$x < ($bx0 + $bx1) / 2 ? $bx0 - 1.0 : $bx1 + 1.0}]
        if {$down in $sides} {
            error "cp_cmfb: two chain ends at the top of one row leave on one side"
        }
        lappend sides $down
        set rise [expr {$by1 + 1.0}]
        layout::wire m3 0.4 [list $x $y] [list $x $rise] [list $down $rise] [list $down [expr {$by0 + 0.2}]]
        lset above $index [list $net $down $by0 $width]
    }
    incr index
}
save cp_cmfb_passives
foreach cell [concat [lmap row $blocks {dict get $row cell}] [dict get $mim cell]] {
    load $cell
    save $cell
}

# size of the passives
load cp_cmfb_passives
select top cell
set scale [expr {[layout::internal] / 1000.0}]
lassign [lmap value [box values] {expr {$value * $scale}}] px0 py0 px1 py1
if {abs($px0) > 0.001 || abs($py0) > 0.001} {
    error "cp_cmfb: the passives reach past their lower left corner to $px0 $py0"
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
foreach row $blocks {l pattern device} $resistor_rows {
    set area [rows::area [dict get $row box]]
    lappend lines [list "$device of $l um" $area]
    set used [expr {$used + $area}]
}
set area [rows::area [dict get $mim box]]
lappend lines [list capacitors $area]
set used [expr {$used + $area}]
set whole [rows::area [dict get $result box]]
lappend lines [list "guard rings" [dict get $result ring_area]]
lappend lines [list "channels and edges" [expr {$whole - $used - [dict get $result ring_area]}]]
lappend lines [list "whole cell" $whole]
rows::write_areas [file join $out areas.txt] cp_cmfb $lines
quit -noprompt
