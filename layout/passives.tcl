source [file join [file dirname [file normalize [info script]]] lib.tcl]

# the kit's generators draw these shapes, in nm about the device's middle;
# passives::check_box stops a run when the kit draws them otherwise
namespace eval passives {
    variable res_pitch 830
    variable res_half_width 175
    variable res_contact 2160
    variable res_delta 80
    variable mim_shift 730
    variable mim_bottom 200
    variable mim_contact 1660
    variable mim_column {1160 1640 140}
    variable mim_plate 195
    variable over_offset 2000
}

# subcell of a kit generator; the generator leaves magic in internal units
proc passives::generate {device args} {
    set saved [lindex [units] 0]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    units $saved
    return $cell
}

# instance of cell with its origin at x y in nm; gives the instance's box in nm
proc passives::place {cell x y} {
    set scale [layout::internal]
    box values [format %.3fum [layout::um $x]] [format %.3fum [layout::um $y]] \
        [format %.3fum [layout::um $x]] [format %.3fum [layout::um $y]]
    set instance [getcell $cell child 0 0 parent [format %.3fum [layout::um $x]] [format %.3fum [layout::um $y]]]
    select cell $instance
    set box [lmap value [box values] {expr {$value * $scale}}]
    select clear
    return $box
}

proc passives::check_box {what box expected} {
    if {$box ne $expected} {
        error "passives: the kit drew $what at $box nm, not $expected"
    }
}

proc passives::via3 {x y} {
    layout::square m3 $x $y 400
    layout::square via3 $x $y 320
    layout::square m4 $x $y 400
}

proc passives::via4 {x y} {
    layout::square via4 $x $y 1180
    layout::square m5 $x $y 1600
}

# interdigitated segments of length l (um) in one row, res_xhigh_po_0p35 unless
# device names res_high_po_0p35, whose generator draws the same shapes under
# another marker layer,
# labels from left to right, with a shorted dummy segment at each end and a
# p+ ring round the row. the segments of a label are its chain in order, the
# first link at the top, so a chain starts at the bottom of its first
# segment. links on li, metal1 and metal2 share one band at each end.
# gives box and ring in um, terminals: label -> first and last point, each
# on metal3 at the ring's outer edge, and vss: the ring's point there
proc passives::resistors {x y l pattern {device res_xhigh_po_0p35}} {
    variable res_pitch
    variable res_half_width
    variable res_contact
    variable res_delta
    if {[llength $pattern] == 0} {
        error "passives: a resistor row needs at least one segment"
    }
    if {![string is double -strict $l]} {
        error "passives: segment length $l is not a number"
    }
    set body [expr {[layout::nm $l] - 2 * $res_delta}]
    if {$body <= 0 || $body % 10 != 0} {
        error "passives: segment length $l um gives a body off the 5 nm grid or none"
    }
    set half [expr {$body / 2}]
    set end [expr {$half + $res_contact}]
    set count [expr {[llength $pattern] + 2}]
    set labels [concat [list {}] $pattern [list {}]]

    # chains and their links
    set positions [dict create]
    set index 0
    foreach label $labels {
        if {$index > 0 && $index < $count - 1} {
            if {$label eq ""} {
                error "passives: segment $index of the row has no label"
            }
            dict lappend positions $label $index
        }
        incr index
    }
    set links {top {} bottom {}}
    set ends [dict create]
    dict for {label chain} $positions {
        set number [llength $chain]
        for {set link 0} {$link < $number - 1} {incr link} {
            set side [expr {$link % 2 == 0 ? "top" : "bottom"}]
            dict lappend links $side [list [lindex $chain $link] [lindex $chain [expr {$link + 1}]]]
        }
        set last [expr {$number % 2 == 0 ? "bottom" : "top"}]
        dict set ends $label [list [list [lindex $chain 0] bottom] [list [lindex $chain end] $last]]
    }

    # footprint about the first segment's middle, then moved to x y
    set inner_x0 [expr {-$res_half_width - 700}]
    set inner_x1 [expr {($count - 1) * $res_pitch + $res_half_width + 700}]
    set inner_y1 [expr {$end + 800}]
    set inner_y0 [expr {-$inner_y1}]
    set dx [expr {[layout::nm $x] - ($inner_x0 - 410)}]
    set dy [expr {[layout::nm $y] - ($inner_y0 - 410)}]

    if {$device ni {res_xhigh_po_0p35 res_high_po_0p35}} {
        error "passives: no resistor row of $device"
    }
    set cell [generate $device l $l nx $count guard 0]
    set middle [expr {($count - 1) * $res_pitch / 2}]
    set box [place $cell [expr {$dx + $middle}] $dy]
    check_box "a resistor row" $box [list [expr {$dx - $res_half_width}] [expr {$dy - $end}] \
        [expr {$dx + 2 * $middle + $res_half_width}] [expr {$dy + $end}]]

    # links, one track per layer in a band beyond each end
    set layers {li m1 m2}
    foreach side {top bottom} {
        set sign [expr {$side eq "top" ? 1 : -1}]
        set tracks {}
        foreach link [lsort -integer -index 0 [dict get $links $side]] {
            lassign $link a b
            set track 0
            while {$track < [llength $tracks] && [lindex $tracks $track] >= $a} {
                incr track
            }
            if {$track == [llength $layers]} {
                error "passives: the row's links at the $side need more than [llength $layers] tracks"
            }
            if {$track == [llength $tracks]} {
                lappend tracks $b
            } else {
                lset tracks $track $b
            }
            set xa [expr {$dx + $a * $res_pitch}]
            set xb [expr {$dx + $b * $res_pitch}]
            set near [expr {$dy + $sign * ($end + 200)}]
            set far [expr {$dy + $sign * ($end + 490)}]
            switch -- [lindex $layers $track] {
                li {
                    layout::rect li [expr {$xa - 175}] $near [expr {$xb + 175}] $far
                    foreach column [list $xa $xb] {
                        layout::rect li [expr {$column - 175}] [expr {$dy + $sign * $end}] [expr {$column + 175}] $far
                    }
                }
                m1 {
                    layout::rect m1 [expr {$xa - 125}] $near [expr {$xb + 125}] $far
                    foreach column [list $xa $xb] {
                        layout::rect m1 [expr {$column - 125}] [expr {$dy + $sign * ($end - 30)}] [expr {$column + 125}] $far
                    }
                }
                m2 {
                    layout::rect m2 [expr {$xa - 150}] $near [expr {$xb + 150}] $far
                    foreach column [list $xa $xb] {
                        set pad [expr {$dy + $sign * ($end - 200)}]
                        layout::via m1 m2 [layout::um $column] [layout::um $pad]
                        layout::rect m2 [expr {$column - 150}] $pad [expr {$column + 150}] $far
                    }
                }
            }
        }
    }

    # chain ends out on metal3 across the ring
    set terminals [dict create]
    dict for {label pair} $ends {
        set points {}
        foreach item $pair {
            lassign $item position side
            set sign [expr {$side eq "top" ? 1 : -1}]
            set column [expr {$dx + $position * $res_pitch}]
            set pad [expr {$dy + $sign * ($half + $res_contact / 2)}]
            set edge [expr {$dy + $sign * ($inner_y1 + 410)}]
            layout::via m1 m3 [layout::um $column] [layout::um $pad]
            layout::rect m3 [expr {$column - 200}] $pad [expr {$column + 200}] $edge
            lappend points [list [layout::um $column] [layout::um $edge]]
        }
        dict set terminals $label $points
    }

    # dummies tied to the ring at both ends
    set right [expr {$dx + ($count - 1) * $res_pitch}]
    foreach sign {1 -1} {
        set y0 [expr {$dy + $sign * ($half + 500)}]
        set y1 [expr {$dy + $sign * ($half + $res_contact - 500)}]
        layout::rect li [expr {$dx + $inner_x0 - 200}] $y0 [expr {$dx - $res_half_width}] $y1
        layout::rect li [expr {$right + $res_half_width}] $y0 [expr {$dx + $inner_x1 + 200}] $y1
    }

    set ring [layout::ring ptap [layout::um [expr {$dx + $inner_x0}]] [layout::um [expr {$dy + $inner_y0}]] \
        [layout::um [expr {$dx + $inner_x1}]] [layout::um [expr {$dy + $inner_y1}]]]

    # the ring's own way out, under the left dummy
    set strip [expr {$dy + $inner_y0 - 205}]
    layout::via m1 m3 [layout::um $dx] [layout::um $strip]
    layout::rect m3 [expr {$dx - 200}] [expr {$dy + $inner_y0 - 410}] [expr {$dx + 200}] [expr {$dy + $inner_y0 + 210}]
    dict create cell $cell box [dict get $ring box] ring $ring terminals $terminals \
        vss [list [layout::um $dx] [layout::um [expr {$dy + $inner_y0 - 410}]]]
}

# cap_mim_m3_1 units of one side (um) on a grid from a matrix of labels, top
# row first, in a ring of dummy units. an empty label or - is a spare, drawn
# as a dummy. nets gives each label its top and bottom plate nets; a dummy's
# top plate is joined to its bottom plate, which is on vss. top plates join on
# metal4 in the channels between rows, the first top net's above its units
# and the second's below, so at most two top nets fit there. up to two more,
# those named in over, join on metal5 tracks across the middle of their rows.
# bottom plates drop to metal1 tracks under their row. gives box in um and
# terminals: net -> point on metal3 at the lower edge
proc passives::capacitors {x y side labels nets {over {}}} {
    variable mim_shift
    variable mim_bottom
    variable mim_contact
    variable mim_column
    variable mim_plate
    variable over_offset
    set half [expr {[layout::nm $side] / 2}]
    if {2 * $half != [layout::nm $side] || $half % 5 != 0} {
        error "passives: unit side $side um is off the 10 nm grid"
    }
    set inner_rows [llength $labels]
    set inner_columns [llength [lindex $labels 0]]
    if {$inner_rows == 0 || $inner_columns == 0} {
        error "passives: the capacitor matrix is empty"
    }

    # nets of every unit, dummies included, keyed by row and column from the lower left
    set rows [expr {$inner_rows + 2}]
    set columns [expr {$inner_columns + 2}]
    set top_nets {}
    set bottom_nets {vss}
    set units [dict create]
    set used [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set label -
            if {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1} {
                set line [lindex $labels [expr {$rows - 2 - $row}]]
                if {[llength $line] != $inner_columns} {
                    error "passives: row [expr {$rows - 1 - $row}] of the capacitor matrix has [llength $line] units, not $inner_columns"
                }
                set label [lindex $line [expr {$column - 1}]]
            }
            if {$label in {{} -}} {
                dict set units "$row $column" [list - vss vss]
                continue
            }
            if {![dict exists $nets $label]} {
                error "passives: capacitor $label has no nets"
            }
            lassign [dict get $nets $label] top bottom
            if {$top eq $bottom || $top eq "" || $bottom eq "" || $top eq "vss"} {
                error "passives: capacitor $label has top plate on '$top' and bottom plate on '$bottom'"
            }
            dict set units "$row $column" [list $label $top $bottom]
            dict set used $label 1
        }
    }
    set over_nets {}
    dict for {label pair} $nets {
        if {[dict exists $used $label]} {
            lassign $pair top bottom
            if {$top in $over} {
                if {$top ni $over_nets} {
                    lappend over_nets $top
                }
            } elseif {$top ni $top_nets} {
                lappend top_nets $top
            }
            if {$bottom ni $bottom_nets} {
                lappend bottom_nets $bottom
            }
        }
    }
    if {[llength $top_nets] > 2} {
        error "passives: top plates on [join $top_nets {, }], at most two nets fit"
    }
    if {[llength $over_nets] < [llength $over]} {
        error "passives: no unit has its top plate on [join $over {, }]"
    }
    if {[llength $over_nets] > 2} {
        error "passives: top plates on [join $over_nets {, }] over the units, at most two nets fit there"
    }
    if {[llength $over_nets] > 0 && $half < $over_offset + 1400} {
        error "passives: a unit of $side um is too small for metal5 tracks across it"
    }
    foreach net [concat $top_nets $over_nets] {
        if {$net in $bottom_nets} {
            error "passives: $net is on top and bottom plates"
        }
    }
    if {600 + [llength $bottom_nets] * 800 > 2 * $half - 400} {
        error "passives: [llength $bottom_nets] bottom plate tracks do not fit under a unit of $side um"
    }

    # local frame about the lower left unit's cap middle
    set pitch_x [expr {2 * $half + $mim_bottom + $mim_contact + 1200}]
    if {[llength $over_nets] > 0} {
        incr pitch_x 360
    }
    set pitch_y [expr {2 * $half + 2 * $mim_bottom + 1800}]
    set last_x [expr {($columns - 1) * $pitch_x}]
    set last_y [expr {($rows - 1) * $pitch_y}]
    set up_spine [expr {-$half - 750}]
    set down_spine [expr {$last_x + $half + 2200}]
    set bottom_spines {}
    foreach net $bottom_nets {
        lappend bottom_spines [expr {-$half - 1500 - 900 * [llength $bottom_spines]}]
    }
    set terminal_y [expr {-$half - $mim_bottom - 1600}]
    set edge_y [expr {$terminal_y - 500}]
    set left [expr {[lindex $bottom_spines end] - 700}]
    set right [expr {$down_spine + 700}]
    set over_spines [list [expr {[lindex $bottom_spines end] - 1600}] [expr {$down_spine + 1600}]]
    if {[llength $over_nets] > 0} {
        set left [expr {[lindex $over_spines 0] - 1200}]
    }
    if {[llength $over_nets] > 1} {
        set right [expr {[lindex $over_spines 1] + 1200}]
    }
    set ceiling [expr {$last_y + $half + $mim_bottom + 300}]
    set dx [expr {[layout::nm $x] - $left}]
    set dy [expr {[layout::nm $y] - $edge_y}]

    # units
    set cell [generate cap_mim_m3_1 w $side l $side nx 1 ny 1]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set cx [expr {$dx + $column * $pitch_x}]
            set cy [expr {$dy + $row * $pitch_y}]
            set box [place $cell [expr {$cx + $mim_shift}] $cy]
            if {$row == 0 && $column == 0} {
                check_box "a MiM unit" $box [list [expr {$cx - $half - $mim_bottom}] [expr {$cy - $half - $mim_bottom}] \
                    [expr {$cx + $half + $mim_contact}] [expr {$cy + $half + $mim_bottom}]]
            }
        }
    }

    # top plates: stubs to the channel tracks, tracks to the spines
    lassign $mim_column column0 column1 column_over
    set tracks [dict create]
    dict for {key unit} $units {
        lassign $key row column
        lassign $unit label top
        set cx [expr {$dx + $column * $pitch_x}]
        set cy [expr {$dy + $row * $pitch_y}]
        if {$label eq "-"} {
            layout::rect m4 [expr {$cx + $half - 2 * $mim_plate}] [expr {$cy - 1000}] \
                [expr {$cx + $half + $column1}] [expr {$cy + 1000}]
            continue
        }
        if {$top in $over_nets} {
            continue
        }
        if {[lsearch $top_nets $top] == 0} {
            set track [expr {$cy + $half + $column_over + 550}]
        } else {
            set track [expr {$cy - $half - $column_over - 550}]
        }
        layout::rect m4 [expr {$cx - 250}] [expr {min($cy, $track) - 250}] [expr {$cx + 250}] [expr {max($cy, $track) + 250}]
        dict lappend tracks [list $top $track] $cx
    }
    set spans [dict create]
    dict for {key xs} $tracks {
        lassign $key net track
        if {[lsearch $top_nets $net] == 0} {
            set spine [expr {$dx + $up_spine}]
            layout::rect m4 [expr {$spine - 250}] [expr {$track - 250}] [expr {[tcl::mathfunc::max {*}$xs] + 250}] [expr {$track + 250}]
        } else {
            set spine [expr {$dx + $down_spine}]
            layout::rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 250}] [expr {$track - 250}] [expr {$spine + 250}] [expr {$track + 250}]
        }
        dict lappend spans $net $track
        dict set spines $net $spine
    }
    set terminals [dict create]
    set via_y [expr {$dy + $terminal_y}]
    set edge [expr {$dy + $edge_y}]
    foreach net $top_nets {
        set spine [dict get $spines $net]
        layout::rect m4 [expr {$spine - 250}] [expr {$via_y - 250}] [expr {$spine + 250}] \
            [expr {[tcl::mathfunc::max {*}[dict get $spans $net]] + 250}]
        via3 $spine $via_y
        layout::rect m3 [expr {$spine - 200}] $edge [expr {$spine + 200}] [expr {$via_y + 200}]
        dict set terminals $net [list [layout::um $spine] [layout::um $edge]]
    }

    # over nets: a via4 left of each unit, joined to its top plate on metal4,
    # metal5 tracks to the spines, the first net's to the left and the
    # second's to the right. magic refuses a via4 over the capm contact
    set over_tracks [dict create]
    dict for {key unit} $units {
        lassign $key row column
        lassign $unit label top
        set number [lsearch $over_nets $top]
        if {$label eq "-" || $number < 0} {
            continue
        }
        set cx [expr {$dx + $column * $pitch_x}]
        set track [expr {$dy + $row * $pitch_y + ($number == 0 ? $over_offset : -$over_offset)}]
        set pad [expr {$cx - $half - 890}]
        via4 $pad $track
        layout::rect m4 $pad [expr {$track - 250}] [expr {$cx - $half + 400}] [expr {$track + 250}]
        dict lappend over_tracks [list $number $track] $pad
    }
    set over_reach [dict create]
    dict for {key xs} $over_tracks {
        lassign $key number track
        set spine [expr {$dx + [lindex $over_spines $number]}]
        set xs [concat $xs $spine]
        layout::rect m5 [expr {[tcl::mathfunc::min {*}$xs] - 800}] [expr {$track - 800}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 800}] [expr {$track + 800}]
        dict set over_reach $number [expr {max([value_or $over_reach $number $track], $track)}]
    }
    foreach net $over_nets number {0 1} {
        if {$net eq ""} {
            continue
        }
        set spine [expr {$dx + [lindex $over_spines $number]}]
        set foot [expr {$edge + 800}]
        layout::rect m5 [expr {$spine - 800}] $edge [expr {$spine + 800}] [expr {[dict get $over_reach $number] + 800}]
        via4 $spine $foot
        via3 $spine $foot
        layout::rect m3 [expr {$spine - 200}] $edge [expr {$spine + 200}] [expr {$foot + 200}]
        dict set terminals $net [list [layout::um $spine] [layout::um $edge]]
    }

    # bottom plates: a via stack on each unit's own track, tracks to the spines
    set reach [dict create]
    dict for {key unit} $units {
        lassign $key row column
        set bottom [lindex $unit 2]
        set number [lsearch $bottom_nets $bottom]
        set cx [expr {$dx + $column * $pitch_x}]
        set cy [expr {$dy + $row * $pitch_y - $half + 600 + 800 * $number}]
        layout::via m1 m3 [layout::um [expr {$cx + $half + 600}]] [layout::um $cy]
        set key [list $number $cy]
        dict set reach $key [expr {max([value_or $reach $key 0], $cx + $half + 600)}]
    }
    dict for {key far} $reach {
        lassign $key number cy
        set spine [expr {$dx + [lindex $bottom_spines $number]}]
        layout::rect m1 [expr {$spine - 200}] [expr {$cy - 200}] [expr {$far + 160}] [expr {$cy + 200}]
        layout::via m1 m2 [layout::um $spine] [layout::um $cy]
        dict lappend spans [list bottom $number] $cy
    }
    foreach net $bottom_nets spine $bottom_spines {
        set spine [expr {$dx + $spine}]
        set number [lsearch $bottom_nets $net]
        layout::rect m2 [expr {$spine - 200}] [expr {$via_y - 200}] [expr {$spine + 200}] \
            [expr {[tcl::mathfunc::max {*}[dict get $spans [list bottom $number]]] + 200}]
        layout::via m2 m3 [layout::um $spine] [layout::um $via_y]
        layout::rect m3 [expr {$spine - 200}] $edge [expr {$spine + 200}] [expr {$via_y + 200}]
        dict set terminals $net [list [layout::um $spine] [layout::um $edge]]
    }

    set box [list [expr {$dx + $left}] [expr {$dy + $edge_y}] [expr {$dx + $right}] [expr {$dy + $ceiling}]]
    dict create cell $cell box [layout::rect_um $box] terminals $terminals
}

proc passives::value_or {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}
