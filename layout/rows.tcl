source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] devices.tcl]

# a pin runs on metal3 from its via stack to a metal2 track in the next open
# channel, and a net in several channels or a port gets a metal3 riser. a
# metal3 column must stay clear of every other one on the levels it passes:
# the channel under row k is level 3k, the lower and upper halves of row k
# are 3k+1 and 3k+2, the p+ ring band is -1 and the lower edge -2. all
# lengths are in nm
namespace eval rows {
    variable band 410
    variable spacing 300
    variable pitch_gap 160
    variable channel_margin 250
    variable ring_gap 600
    variable vdd_width 800
    variable edge_length 500
}

proc rows::begin {cell netlist} {
    variable state
    set state [dict create cell $cell netlist [devices::read $netlist $cell] \
        rows {} widths {} placed {} top {width 0 height 0 nets {}}]
    foreach {name device} [dict get $state netlist devices] {
        set expected [expr {[dict get $device type] eq "nfet_01v8" ? "vss" : "vdd"}]
        if {[dict get $device b] ne $expected} {
            error "rows: $name has its body on [dict get $device b], not $expected"
        }
    }
}

proc rows::device {name} {
    variable state
    if {![dict exists $state netlist devices $name]} {
        error "rows: no device $name in [dict get $state cell]"
    }
    dict get $state netlist devices $name
}

proc rows::width {nets value} {
    variable state
    foreach net $nets {
        dict set state widths $net [layout::nm $value]
    }
}

# a device drawn with k times its fingers at 1/k of the finger width, which
# the schematic's parallel merge takes back
proc rows::fold {name k} {
    variable state
    set device [device $name]
    set w [layout::nm [dict get $device w]]
    if {$k < 1 || $w % (5 * $k) != 0 || $w / $k < 420} {
        error "rows: $name of w [dict get $device w] cannot be drawn as $k fingers"
    }
    dict set state netlist devices $name w [layout::um [expr {$w / $k}]]
    dict set state netlist devices $name m [expr {[dict get $device m] * $k}]
}

# an empty region of width by height um above the rows, inside the p+ ring,
# with nets that leave the rows through its lower edge
proc rows::top {width height nets} {
    variable state
    dict set state top [dict create width [layout::nm $width] height [layout::nm $height] nets $nets]
}

proc rows::netlist {} {
    variable state
    dict get $state netlist
}

proc rows::net_width {net} {
    variable state
    if {[dict exists $state widths $net]} {
        return [dict get $state widths $net]
    }
    return 300
}

proc rows::supply {kind} {
    expr {$kind eq "nfet_01v8" ? "vss" : "vdd"}
}

# unit geometry with the options its nets need, cached
proc rows::geometry {type w l nf options} {
    variable cache
    set key [list $type $w $l $nf $options]
    if {![info exists cache($key)]} {
        set cache($key) [layout::mos_geometry $type $w $l $nf $options]
    }
    return $cache($key)
}

# rows: kind n or p, orient N (tap strip below) or FS (tap strip above).
# shared 1 puts the row straight on the strip of the FS row under it
proc rows::row {kind orient items {options {}}} {
    variable state
    variable band
    set options [dict merge [dict create shared 0 band [layout::um $band] region {}] $options]
    set kind [dict get {n nfet_01v8 p pfet_01v8} $kind]
    set supply [supply $kind]
    set units {}
    set region [dict get $options region]
    foreach item $items {
        set what [lindex $item 0]
        switch -- $what {
            gap {
                lappend units [dict create gap [layout::nm [lindex $item 1]]]
                continue
            }
            region {
                set region [lindex $item 1]
                continue
            }
            device {
                set name [lindex $item 1]
                set nf [dict get [device $name] m]
                set extra [lrange $item 2 end]
            }
            unit - dummy {
                set name [lindex $item 1]
                set nf [lindex $item 2]
                set extra [lrange $item 3 end]
            }
            default {error "rows: unknown item $item"}
        }
        set device [device $name]
        if {[dict get $device type] ne $kind} {
            error "rows: $name is a [dict get $device type] in a $kind row"
        }
        set extra [dict merge [dict create flip 0 region $region like {}] $extra]
        set dummy [expr {$what eq "dummy"}]
        set w [dict get $device w]
        if {$dummy && [dict get $extra like] ne ""} {
            set w [dict get [device [dict get $extra like]] w]
        }
        set tie 0
        set pads both
        set reach 0
        if {!$dummy} {
            dict set state placed $name [expr {[dict_get_or [dict get $state placed] $name 0] + $nf}]
            set tie [expr {[dict get $device s] eq [dict get $device d]}]
            # room for a drain tap clear of the left gate pad
            set plain [mos_probe [dict get $device type] $w [dict get $device l] $nf]
            if {$plain < 1005} {
                set reach 1005
            }
        }
        set geometry [geometry $kind $w [dict get $device l] $nf [dict create pads $pads tie $tie reach $reach]]
        lassign [dict get $geometry footprint] f0 g0 f1 g1
        set flip [dict get $extra flip]
        if {$flip && !$dummy && [dict get $device s] eq $supply} {
            error "rows: $name has its source on $supply and cannot face away from the strip"
        }
        lappend units [dict create name $name nf $nf dummy $dummy flip $flip \
            geometry $geometry width [expr {$f1 - $f0}] height [expr {$g1 - $g0}] \
            device $device region [dict get $extra region] tie $tie reach $reach]
    }
    dict lappend state rows [dict create kind $kind orient $orient units $units \
        shared [dict get $options shared] band [layout::nm [dict get $options band]]]
}

proc rows::dict_get_or {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

# footprint width in um of a unit as rows::row would draw it
proc rows::unit_width {name {nf {}}} {
    set device [device $name]
    if {$nf eq ""} {
        set nf [dict get $device m]
    }
    set tie [expr {[dict get $device s] eq [dict get $device d]}]
    set reach 0
    if {[mos_probe [dict get $device type] [dict get $device w] [dict get $device l] $nf] < 1005} {
        set reach 1005
    }
    set geometry [geometry [dict get $device type] [dict get $device w] [dict get $device l] $nf \
        [dict create pads both tie $tie reach $reach]]
    lassign [dict get $geometry footprint] f0 g0 f1 g1
    layout::um [expr {$f1 - $f0}]
}

# right end of the drain bar as drawn without reach
proc rows::mos_probe {type w l nf} {
    set length [expr {290 * ($nf + 1) + $nf * [layout::nm $l]}]
    expr {$length - 30}
}

# common-centroid array of equal units with a dummy column at both ends of
# every row and a dummy row below and above. gives row specs, bottom first,
# as {orient shared items}; rows alternate N and FS so that each pair faces
# one channel and shares its strips with the next pair
proc rows::array {names nf count {options {}}} {
    set options [dict merge [dict create region {} edge $nf] $options]
    set region [dict get $options region]
    set edge [dict get $options edge]
    set labels {}
    set total 0
    set widest [lindex $names 0]
    foreach name $names {
        set m [dict get [device $name] m]
        if {$m % $nf != 0} {
            error "rows: $name has m=$m, not a multiple of $nf fingers per unit"
        }
        dict set labels $name [expr {$m / $nf}]
        incr total [expr {$m / $nf}]
        if {[dict get [device $name] w] > [dict get [device $widest] w]} {
            set widest $name
        }
    }
    if {$total % $count != 0} {
        error "rows: $total units of [join $names {, }] do not fill $count rows"
    }
    set columns [expr {$total / $count}]
    set grid [pattern $labels $count $columns]

    set result {}
    set dummy_row [list [list dummy $widest $edge region $region]]
    for {set column 0} {$column < $columns} {incr column} {
        lappend dummy_row [list dummy $widest $nf region $region]
    }
    lappend dummy_row [list dummy $widest $edge region $region]
    lappend result [list FS 0 $dummy_row]
    for {set row 0} {$row < $count} {incr row} {
        set items [list [list dummy $widest $edge region $region]]
        foreach name [lindex $grid $row] {
            lappend items [list unit $name $nf region $region]
        }
        lappend items [list dummy $widest $edge region $region]
        if {$row % 2 == 0} {
            lappend result [list N 1 $items]
        } else {
            lappend result [list FS 0 $items]
        }
    }
    if {$count % 2 == 0} {
        lappend result [list N 1 $dummy_row]
    } else {
        lappend result [list FS 0 $dummy_row]
    }
    return $result
}

# placement of unit labels over rows by columns. two labels of equal count
# get a checkerboard that is point symmetric about the middle, one row an
# ABBA sequence; anything else is spread evenly along each row
proc rows::pattern {labels count columns} {
    set names [dict keys $labels]
    set counts [dict values $labels]
    if {[llength $names] == 2 && [lindex $counts 0] == [lindex $counts 1]} {
        set grid {}
        for {set row 0} {$row < $count} {incr row} {
            set line {}
            for {set column 0} {$column < $columns} {incr column} {
                if {$count == 1} {
                    set pick [expr {(($column + 1) / 2) % 2}]
                } elseif {$row < ($count + 1) / 2} {
                    set pick [expr {($row + $column) % 2}]
                } else {
                    set pick [lindex $grid [expr {$count - 1 - $row}] [expr {$columns - 1 - $column}]]
                    set pick [lsearch $names $pick]
                }
                lappend line [lindex $names $pick]
            }
            lappend grid $line
        }
        set tally [dict create]
        foreach line $grid {
            foreach name $line {
                dict incr tally $name
            }
        }
        if {[dict get $tally [lindex $names 0]] == [lindex $counts 0]} {
            return $grid
        }
    }

    # even spread: each label's units aim at equal steps along the sequence
    set total [expr {$count * $columns}]
    set wanted {}
    foreach name $names count_one $counts {
        for {set index 0} {$index < $count_one} {incr index} {
            lappend wanted [list [expr {($index + 0.5) * $total / double($count_one)}] $name]
        }
    }
    set sequence [lmap pair [lsort -real -index 0 $wanted] {lindex $pair 1}]
    set grid {}
    for {set row 0} {$row < $count} {incr row} {
        set line [lrange $sequence [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
        if {$row % 2 == 1} {
            set line [lreverse $line]
        }
        lappend grid $line
    }
    return $grid
}

# occupancy of metal3 columns, per level: {x half net}
proc rows::occupied {level} {
    variable occupancy
    if {[dict exists $occupancy $level]} {
        return [dict get $occupancy $level]
    }
    return {}
}

proc rows::occupy {low high x half net} {
    variable occupancy
    for {set level $low} {$level <= $high} {incr level} {
        dict lappend occupancy $level [list $x $half $net]
    }
}

# nearest x to preferred in [low_x, high_x] that keeps clear of everything on
# levels low..high, or {} when there is none
proc rows::free_x {low high half preferred low_x high_x} {
    variable spacing
    set blocked {}
    for {set level $low} {$level <= $high} {incr level} {
        foreach entry [occupied $level] {
            lassign $entry x other
            set reach [expr {$half + $other + $spacing}]
            lappend blocked [list [expr {$x - $reach}] [expr {$x + $reach}]]
        }
    }
    set candidates [list $preferred $low_x $high_x]
    foreach interval $blocked {
        lappend candidates {*}$interval
    }
    set best {}
    foreach candidate $candidates {
        set candidate [expr {int(round($candidate / 5.0)) * 5}]
        if {$candidate < $low_x || $candidate > $high_x} {
            continue
        }
        set clear 1
        foreach interval $blocked {
            lassign $interval a b
            if {$candidate > $a && $candidate < $b} {
                set clear 0
                break
            }
        }
        if {$clear && ($best eq "" || abs($candidate - $preferred) < abs($best - $preferred))} {
            set best $candidate
        }
    }
    return $best
}

# units that face down are turned over by half a turn, so that their gate
# pads land at the other end from those of an upright unit opposite
proc rows::facing {row unit} {
    expr {([dict get $row orient] eq "N") != [dict get $unit flip] ? "N" : "S"}
}

proc rows::local_x {unit facing x} {
    lassign [dict get $unit geometry footprint] f0 g0 f1
    if {$facing eq "N"} {
        return [expr {[dict get $unit x] + $x - $f0}]
    }
    expr {[dict get $unit x] + $f1 - $x}
}

proc rows::local_range {unit facing a b} {
    lsort -integer [list [local_x $unit $facing $a] [local_x $unit $facing $b]]
}

# level of a channel, and of the lower and upper half of a row
proc rows::channel_level {channel} {
    expr {3 * $channel + 3}
}

proc rows::row_level {row half} {
    expr {3 * $row + ($half eq "lower" ? 1 : 2)}
}

# channel a pin in row reaches going up or down, past shared strips
proc rows::target {row direction} {
    variable state
    set rows [dict get $state rows]
    set count [llength $rows]
    if {$direction eq "up"} {
        set channel $row
        while {$channel + 1 < $count && [dict get [lindex $rows [expr {$channel + 1}]] shared]} {
            incr channel
        }
    } else {
        set channel [expr {$row - 1}]
        while {$channel >= 0 && [dict get [lindex $rows [expr {$channel + 1}]] shared]} {
            incr channel -1
        }
    }
    return $channel
}

# routing that finds no room for a pin opens a gap before its unit and
# tries again
proc rows::finish {} {
    variable state
    for {set attempt 0} {$attempt < 400} {incr attempt} {
        if {![catch {attempt} result options]} {
            if {$attempt > 0} {
                puts "rows: [dict get $state cell] placed after $attempt gaps"
            }
            return $result
        }
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "ROWS"} {
            return -options $options $result
        }
        lassign $code - row item shift
        set shift [expr {max(340, (($shift + 9) / 10) * 10)}]
        set units [dict get [lindex [dict get $state rows] $row] units]
        set units [linsert $units $item [dict create gap $shift]]
        set all [dict get $state rows]
        lset all $row [dict replace [lindex $all $row] units $units]
        dict set state rows $all
    }
    error "rows: no placement for [dict get $state cell] after $attempt gaps"
}

proc rows::attempt {} {
    variable state
    variable band
    variable ring_gap
    variable vdd_width
    variable occupancy
    variable edge_length
    variable channel_margin
    variable pitch_gap
    set occupancy [dict create]
    set pad_column [dict create]
    set rows [dict get $state rows]
    set count [llength $rows]
    set ports [dict get $state netlist ports]
    set top_nets [dict get $state top nets]
    set top_level [channel_level $count]

    # every finger of the schematic placed once
    foreach {name device} [dict get $state netlist devices] {
        set placed [dict_get_or [dict get $state placed] $name 0]
        if {$placed != [dict get $device m]} {
            error "rows: $name has m=[dict get $device m] in the schematic and $placed fingers placed"
        }
    }

    # checks on shared strips and well groups
    for {set index 0} {$index < $count} {incr index} {
        set row [lindex $rows $index]
        if {[dict get $row shared]} {
            set below [lindex $rows [expr {$index - 1}]]
            if {$index == 0 || [dict get $below orient] ne "FS" || [dict get $row orient] ne "N" \
                    || [dict get $below kind] ne [dict get $row kind]} {
                error "rows: row $index shares a strip with a row that has none to share"
            }
        }
    }
    set groups {}
    set start -1
    for {set index 0} {$index <= $count} {incr index} {
        set pfet [expr {$index < $count && [dict get [lindex $rows $index] kind] eq "pfet_01v8"}]
        if {$pfet && $start < 0} {
            set start $index
        } elseif {!$pfet && $start >= 0} {
            lappend groups [list $start [expr {$index - 1}]]
            set start -1
        }
    }
    set first_in_group {}
    set last_in_group {}
    foreach group $groups {
        lappend first_in_group [lindex $group 0]
        lappend last_in_group [lindex $group 1]
    }

    # x placement and bands
    set right 0
    for {set index 0} {$index < $count} {incr index} {
        set row [lindex $rows $index]
        set x 0
        set height 0
        set units {}
        set item -1
        foreach unit [dict get $row units] {
            incr item
            if {[dict exists $unit gap]} {
                incr x [dict get $unit gap]
                continue
            }
            dict set unit x $x
            dict set unit item $item
            incr x [dict get $unit width]
            set height [expr {max($height, [dict get $unit height])}]
            lappend units $unit
        }
        set right [expr {max($right, $x)}]
        set strip [dict get $row band]
        set lower 0
        set upper 0
        set pfet [expr {[dict get $row kind] eq "pfet_01v8"}]
        if {[dict get $row orient] eq "N"} {
            if {![dict get $row shared]} {
                set lower $strip
            }
            if {$pfet && $index in $last_in_group} {
                set upper $band
            }
        } else {
            set upper $strip
            if {$pfet && $index in $first_in_group} {
                set lower $band
            }
        }
        if {$pfet && $index in $first_in_group && [dict get $row orient] eq "N"} {
            set lower $band
        }
        if {$pfet && $index in $last_in_group && [dict get $row orient] eq "FS"} {
            set upper $band
        }
        dict set row units $units
        dict set row height $height
        dict set row lower $lower
        dict set row upper $upper
        lset rows $index $row
    }
    set x_right $right

    # the vdd riser runs left of the n-well rings and ties them together
    set ring_inner_left [expr {-$ring_gap}]
    set ring_outer_left [expr {$ring_inner_left - $band}]
    set ring_inner_right [expr {$x_right + $ring_gap}]
    set ring_outer_right [expr {$ring_inner_right + $band}]
    set vdd_x [expr {$ring_outer_left - 300 - $vdd_width / 2}]
    occupy -2 [channel_level $count] $vdd_x [expr {$vdd_width / 2}] vdd

    # pins
    set pins {}
    for {set index 0} {$index < $count} {incr index} {
        set row [lindex $rows $index]
        set supply [supply [dict get $row kind]]
        foreach unit [dict get $row units] {
            if {[dict get $unit dummy]} {
                continue
            }
            set device [dict get $unit device]
            set geometry [dict get $unit geometry]
            set facing [facing $row $unit]
            set high [expr {$facing eq "N" ? "upper" : "lower"}]
            set low [expr {$facing eq "N" ? "lower" : "upper"}]
            set tie [expr {[dict get $device s] eq [dict get $device d]}]
            set name [dict get $unit name]
            set base [dict create row $index unit [dict get $unit x] name $name item [dict get $unit item]]

            # gate, on a pad over any source column
            set columns [dict get $geometry columns]
            if {$tie && [dict get $unit nf] % 2 == 0} {
                set columns [lrange $columns 0 end-1]
            }
            set pads [lmap x $columns {local_x $unit $facing $x}]
            lappend pins [dict merge $base [dict create net [dict get $device g] half $high \
                terminal gate choices $pads local [lindex [dict get $geometry gates] 0 1]]]

            # drain
            lassign [dict get $geometry drain_bar] b0 c0 b1 c1
            if {!($tie && [dict get $device s] eq $supply)} {
                lappend pins [dict merge $base [dict create net [dict get $device d] half $high \
                    terminal drain range [local_range $unit $facing [expr {$b0 + 160}] [expr {$b1 - 160}]] \
                    local [expr {($c0 + $c1) / 2}]]]
            }

            # source
            lassign [dict get $geometry source_bar] b0 c0 b1 c1
            if {!$tie && [dict get $device s] ne $supply} {
                lappend pins [dict merge $base [dict create net [dict get $device s] half $low \
                    terminal source range [local_range $unit $facing [expr {$b0 + 160}] [expr {$b1 - 160}]] \
                    local [expr {($c0 + $c1) / 2}]]]
            }
        }
    }
    set index 0
    foreach pin $pins {
        set direction [expr {[dict get $pin half] eq "upper" ? "up" : "down"}]
        set channel [target [dict get $pin row] $direction]
        set pin_level [row_level [dict get $pin row] [dict get $pin half]]
        set channel_at [channel_level $channel]
        dict set pin channel $channel
        dict set pin low [expr {min($pin_level, $channel_at)}]
        dict set pin high [expr {max($pin_level, $channel_at)}]
        lset pins $index $pin
        incr index
    }

    # gate pins first, each on the first pad that is clear
    set index 0
    foreach pin $pins {
        if {[dict exists $pin choices]} {
            set chosen {}
            foreach x [dict get $pin choices] {
                if {[free_x [dict get $pin low] [dict get $pin high] 185 $x $x $x] ne ""} {
                    set chosen $x
                    break
                }
            }
            if {$chosen eq ""} {
                set first [lindex [dict get $pin choices] 0]
                set clear [free_x [dict get $pin low] [dict get $pin high] 185 $first $first [expr {$first + 20000}]]
                return -code error -errorcode [list ROWS [dict get $pin row] [dict get $pin item] [expr {$clear - $first}]] \
                    "rows: no clear gate pad for [dict get $pin name] in row [dict get $pin row]"
            }
            dict set pin x $chosen
            dict set pad_column [list [dict get $pin row] [dict get $pin unit]] [lsearch [dict get $pin choices] $chosen]
            occupy [dict get $pin low] [dict get $pin high] $chosen 185 [dict get $pin net]
            lset pins $index $pin
        }
        incr index
    }

    # flexible pins packed from the left, those whose bar ends first taken first
    set order {}
    set index 0
    foreach pin $pins {
        if {![dict exists $pin x]} {
            lappend order [list [lindex [dict get $pin range] 1] $index]
        }
        incr index
    }
    foreach entry [lsort -integer -index 0 $order] {
        set index [lindex $entry 1]
        set pin [lindex $pins $index]
        lassign [dict get $pin range] a b
        set x [free_x [dict get $pin low] [dict get $pin high] 185 $a $a $b]
        if {$x eq ""} {
            set near {}
            for {set level [dict get $pin low]} {$level <= [dict get $pin high]} {incr level} {
                foreach entry [occupied $level] {
                    if {[lindex $entry 0] > $a - 1000 && [lindex $entry 0] < $b + 1000} {
                        lappend near "$level:$entry"
                    }
                }
            }
            set clear [free_x [dict get $pin low] [dict get $pin high] 185 $a $a [expr {$b + 20000}]]
            return -code error -errorcode [list ROWS [dict get $pin row] [dict get $pin item] [expr {$clear - $b}]] \
                "rows: no clear tap for the [dict get $pin terminal] of [dict get $pin name] in row [dict get $pin row] within $a..$b, near [join $near {, }]"
        }
        dict set pin x $x
        occupy [dict get $pin low] [dict get $pin high] $x 185 [dict get $pin net]
        lset pins $index $pin
    }

    # channels per net
    set nets [dict create]
    foreach pin $pins {
        set net [dict get $pin net]
        if {$net in {vdd vss}} {
            continue
        }
        dict set nets $net [lsort -unique -integer [concat [dict_get_or $nets $net {}] [dict get $pin channel]]]
    }

    foreach net $top_nets {
        if {$net ne "vdd" && ![dict exists $nets $net]} {
            error "rows: $net leaves [dict get $state cell] at the top but has no pin in the rows"
        }
    }

    # risers, the tallest first
    set risers [dict create]
    set wanted {}
    foreach {net channels} $nets {
        set levels [lmap channel $channels {channel_level $channel}]
        if {$net in $ports} {
            lappend levels -2
        }
        if {$net in $top_nets} {
            lappend levels $top_level
        }
        if {[llength $levels] < 2} {
            continue
        }
        set low [tcl::mathfunc::min {*}$levels]
        set high [tcl::mathfunc::max {*}$levels]
        set xs {}
        foreach pin $pins {
            if {[dict get $pin net] ne $net} continue
            if {[dict exists $pin x]} {
                lappend xs [dict get $pin x]
            } else {
                lassign [dict get $pin range] a b
                lappend xs [expr {($a + $b) / 2}]
            }
        }
        set xs [lsort -integer $xs]
        set preferred [lindex $xs [expr {[llength $xs] / 2}]]
        lappend wanted [list [expr {$high - $low}] $net $low $high $preferred $channels]
    }
    foreach request [lsort -integer -decreasing -index 0 $wanted] {
        lassign $request span net low high preferred channels
        set half [expr {max([net_width $net], 370) / 2}]
        set x [free_x $low $high $half $preferred -1000000 1000000]
        occupy $low $high $x $half $net
        dict set risers $net [dict create x $x low $low high $high channels $channels half $half]
    }

    # vss leaves through the p+ ring, next to the vdd riser
    set vss_half [expr {$vdd_width / 2}]
    set vss_x [free_x -2 -1 $vss_half [expr {$vdd_x - $vdd_width - 400}] -1000000 1000000]
    occupy -2 -1 $vss_x $vss_half vss

    # p+ ring outside everything that was used
    set left [expr {$ring_outer_left - 180}]
    set right_edge [expr {$ring_outer_right + 180}]
    dict for {level entries} $occupancy {
        foreach entry $entries {
            lassign $entry x half
            set left [expr {min($left, $x - $half)}]
            set right_edge [expr {max($right_edge, $x + $half)}]
        }
    }
    set p_inner_left [expr {(($left - 400) / 5) * 5}]
    set p_inner_right [expr {((max($right_edge, [dict get $state top width]) + 400) / 5) * 5}]
    set vss_attach [expr {$p_inner_left - $band / 2}]

    # segments per channel
    set segments [dict create]
    foreach pin $pins {
        set key [list [dict get $pin channel] [dict get $pin net]]
        dict lappend segments $key [dict get $pin x]
    }
    dict for {net riser} $risers {
        foreach channel [dict get $riser channels] {
            dict lappend segments [list $channel $net] [dict get $riser x]
        }
    }
    foreach key [dict keys $segments] {
        lassign $key channel net
        if {$net eq "vss"} {
            dict lappend segments $key $vss_attach
        } elseif {$net eq "vdd"} {
            dict lappend segments $key $vdd_x
        }
    }

    # tracks by the left edge algorithm
    set tracks [dict create]
    set track_of [dict create]
    foreach key [dict keys $segments] {
        lassign $key channel net
        set xs [dict get $segments $key]
        set half [expr {max([net_width $net], 370) / 2}]
        dict lappend by_channel $channel [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net $half]
    }
    set channel_heights [dict create]
    for {set channel -1} {$channel < $count} {incr channel} {
        set lines {}
        if {[info exists by_channel] && [dict exists $by_channel $channel]} {
            foreach segment [lsort -integer -index 0 [dict get $by_channel $channel]] {
                lassign $segment a b net half
                set placed 0
                set number 0
                foreach line $lines {
                    lassign $line end line_half
                    if {$end + $line_half + 400 + $half <= $a} {
                        lset lines $number [list $b [expr {max($line_half, $half)}]]
                        dict set track_of [list $channel $net] $number
                        set placed 1
                        break
                    }
                    incr number
                }
                if {!$placed} {
                    dict set track_of [list $channel $net] [llength $lines]
                    lappend lines [list $b $half]
                }
            }
        }
        # track heights from the widest net on each
        set halves [lmap line $lines {lindex $line 1}]
        foreach key [dict keys $track_of [list $channel *]] {
            set number [dict get $track_of $key]
            set half [expr {max([net_width [lindex $key 1]], 370) / 2}]
            lset halves $number [expr {max([lindex $halves $number], $half)}]
        }
        set offsets {}
        set y $channel_margin
        set previous 0
        foreach half $halves {
            if {[llength $offsets] > 0} {
                set y [expr {$y + $previous + $pitch_gap + $half}]
            } else {
                set y [expr {$y + $half}]
            }
            lappend offsets $y
            set previous $half
        }
        if {[llength $offsets] > 0} {
            set height [expr {$y + $previous + $channel_margin}]
        } else {
            set height 0
        }
        # wells of different kinds and the p+ ring keep apart
        set below [expr {$channel >= 0 ? [dict get [lindex $rows $channel] kind] : "ring"}]
        set above [expr {$channel + 1 < $count ? [dict get [lindex $rows [expr {$channel + 1}]] kind] : "ring"}]
        if {$channel + 1 < $count && [dict get [lindex $rows [expr {$channel + 1}]] shared]} {
            if {[llength $offsets] > 0} {
                error "rows: channel $channel is shut by a shared strip but holds tracks"
            }
            set minimum 0
        } elseif {$below ne $above} {
            set minimum 400
        } else {
            set minimum 300
        }
        dict set channel_heights $channel [list [expr {max($height, $minimum)}] $offsets]
    }

    # y placement
    set y 0
    set p_ring_bottom $y
    set y [expr {$y + $band}]
    set channel_y [dict create]
    lassign [dict get $channel_heights -1] height offsets
    dict set channel_y -1 [list $y $offsets]
    set y [expr {$y + $height}]
    for {set index 0} {$index < $count} {incr index} {
        set row [lindex $rows $index]
        dict set row y $y
        dict set row units_y [expr {$y + [dict get $row lower]}]
        set y [expr {$y + [dict get $row lower] + [dict get $row height] + [dict get $row upper]}]
        dict set row top $y
        lset rows $index $row
        lassign [dict get $channel_heights $index] height offsets
        dict set channel_y $index [list $y $offsets]
        set y [expr {$y + $height}]
    }
    set region_y [expr {$y + 1500}]
    set p_inner_top $y
    if {[dict get $state top height] > 0} {
        set p_inner_top [expr {$region_y + [dict get $state top height]}]
    }
    set edge_y [expr {$p_ring_bottom - 600}]

    # units, strips and source ties
    set regions [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set row [lindex $rows $index]
        set kind [dict get $row kind]
        set supply [supply $kind]
        set tap [expr {$kind eq "nfet_01v8" ? "ptap" : "ntap"}]
        set units_y [dict get $row units_y]
        set units_top [expr {$units_y + [dict get $row height]}]
        if {$kind eq "nfet_01v8"} {
            set strip_x0 $p_inner_left
            set strip_x1 $p_inner_right
        } else {
            set strip_x0 $ring_inner_left
            set strip_x1 $ring_inner_right
        }
        set first [expr {$index in $first_in_group}]
        set last [expr {$index in $last_in_group}]
        if {[dict get $row orient] eq "N"} {
            set strip [list [expr {$units_y - [dict get $row band]}] $units_y]
            set draw_strip [expr {![dict get $row shared] && !($kind eq "pfet_01v8" && $first)}]
        } else {
            set strip [list $units_top [expr {$units_top + [dict get $row band]}]]
            set draw_strip [expr {!($kind eq "pfet_01v8" && $last)}]
        }
        if {$draw_strip} {
            if {$kind eq "pfet_01v8"} {
                layout::rect nwell $strip_x0 [expr {[lindex $strip 0] - 180}] $strip_x1 [expr {[lindex $strip 1] + 180}]
            }
            layout::tap_strip $tap $strip_x0 [lindex $strip 0] $strip_x1 [lindex $strip 1] 120
        }
        foreach unit [dict get $row units] {
            set geometry [dict get $unit geometry]
            set facing [facing $row $unit]
            if {[dict get $row orient] eq "N"} {
                set unit_y $units_y
            } else {
                set unit_y [expr {$units_top - [dict get $unit height]}]
            }
            set transform [layout::placement [dict get $geometry footprint] $facing [dict get $unit x] $unit_y]
            set key [list $index [dict get $unit x]]
            if {[dict exists $pad_column $key]} {
                set device [dict get $unit device]
                set painted [geometry [dict get $row kind] [dict get $device w] [dict get $device l] [dict get $unit nf] \
                    [dict create pads [list [dict get $pad_column $key]] tie [dict get $unit tie] reach [dict get $unit reach]]]
            } else {
                set painted $geometry
            }
            layout::paint_geometry $painted $transform [dict get $unit dummy]
            set device [dict get $unit device]
            if {[dict get $unit dummy] || [dict get $device s] eq $supply} {
                lassign [layout::transform_rect $transform {*}[dict get $geometry source_bar]] s0 t0 s1 t1
                if {[dict get $row orient] eq "N"} {
                    layout::rect m1 $s0 [lindex $strip 1] $s1 $t1
                } else {
                    layout::rect m1 $s0 $t0 $s1 [lindex $strip 0]
                }
            }
            set region [dict get $unit region]
            if {$region ne ""} {
                lassign [layout::transform_rect $transform {*}[dict get $geometry footprint]] r0 q0 r1 q1
                set key [list $region $index]
                if {[dict exists $regions $key]} {
                    lassign [dict get $regions $key] a0 b0 a1 b1
                    dict set regions $key [list [expr {min($a0, $r0)}] $units_y [expr {max($a1, $r1)}] $units_top]
                } else {
                    dict set regions $key [list $r0 $units_y $r1 $units_top]
                }
            }
            # the pins of this unit are drawn once the tracks are known
            dict set unit_transform [list $index [dict get $unit x]] $transform
        }
    }

    # n-well rings round each pfet group, p+ ring round everything
    set ring_area 0
    foreach group $groups {
        lassign $group first last
        set y0 [dict get [lindex $rows $first] units_y]
        set top_row [lindex $rows $last]
        set y1 [expr {[dict get $top_row units_y] + [dict get $top_row height]}]
        layout::ring ntap [layout::um $ring_inner_left] [layout::um $y0] [layout::um $ring_inner_right] [layout::um $y1]
        set ring_area [expr {$ring_area + ($ring_outer_right - $ring_outer_left) * ($y1 - $y0 + 2 * $band) \
            - ($ring_inner_right - $ring_inner_left) * ($y1 - $y0)}]
        # ties to the vdd riser on every row of the group
        for {set index $first} {$index <= $last} {incr index} {
            set row [lindex $rows $index]
            set tie_y [expr {[dict get $row units_y] + [dict get $row height] / 2}]
            set tie_y [expr {($tie_y / 5) * 5}]
            layout::rect m1 [expr {$vdd_x - 200}] [expr {$tie_y - 200}] [expr {$ring_inner_left - 100}] [expr {$tie_y + 200}]
            layout::via m1 m3 [layout::um $vdd_x] [layout::um $tie_y]
        }
    }
    layout::ring ptap [layout::um $p_inner_left] [layout::um [expr {$p_ring_bottom + $band}]] \
        [layout::um $p_inner_right] [layout::um $p_inner_top]
    set p_outer_left [expr {$p_inner_left - $band}]
    set p_outer_right [expr {$p_inner_right + $band}]
    set ring_area [expr {$ring_area + ($p_outer_right - $p_outer_left) * ($p_inner_top + $band - $p_ring_bottom) \
        - ($p_inner_right - $p_inner_left) * ($p_inner_top - $p_ring_bottom - $band)}]

    # track heights
    set track_y [dict create]
    dict for {key number} $track_of {
        lassign $key channel net
        lassign [dict get $channel_y $channel] base offsets
        dict set track_y $key [expr {$base + [lindex $offsets $number]}]
    }

    # pin stacks and their stubs
    foreach pin $pins {
        set transform [dict get $unit_transform [list [dict get $pin row] [dict get $pin unit]]]
        set y [lindex [layout::transform $transform 0 [dict get $pin local]] 1]
        set x [dict get $pin x]
        set net [dict get $pin net]
        set to [dict get $track_y [list [dict get $pin channel] $net]]
        layout::via m1 m3 [layout::um $x] [layout::um $y]
        layout::wire m3 0.3 [list [layout::um $x] [layout::um $y]] [list [layout::um $x] [layout::um $to]]
        layout::via m2 m3 [layout::um $x] [layout::um $to]
    }

    # tracks
    dict for {key xs} $segments {
        lassign $key channel net
        set y [dict get $track_y $key]
        set a [tcl::mathfunc::min {*}$xs]
        set b [tcl::mathfunc::max {*}$xs]
        set width [layout::um [net_width $net]]
        if {$a != $b} {
            layout::wire m2 $width [list [layout::um $a] [layout::um $y]] [list [layout::um $b] [layout::um $y]]
        }
        if {$net eq "vss"} {
            layout::via m1 m2 [layout::um $vss_attach] [layout::um $y]
        } elseif {$net eq "vdd"} {
            layout::via m2 m3 [layout::um $vdd_x] [layout::um $y]
        }
    }

    # risers
    set exits [dict create]
    set top_exits [dict create]
    if {"vdd" in $top_nets} {
        dict set top_exits vdd [list [layout::um $vdd_x] [layout::um $region_y] [layout::um $vdd_width]]
    }
    dict for {net riser} $risers {
        set x [dict get $riser x]
        set ys {}
        foreach channel [dict get $riser channels] {
            set y [dict get $track_y [list $channel $net]]
            lappend ys $y
            layout::via m2 m3 [layout::um $x] [layout::um $y]
        }
        if {[dict get $riser low] == -2} {
            lappend ys [expr {$edge_y + max([net_width $net], 300) / 2}]
            dict set exits $net [list $x [net_width $net]]
        }
        if {[dict get $riser high] == $top_level} {
            lappend ys [expr {$region_y - max([net_width $net], 300) / 2}]
            dict set top_exits $net [list [layout::um $x] [layout::um $region_y] [layout::um [net_width $net]]]
        }
        set width [layout::um [expr {max([net_width $net], 300)}]]
        layout::wire m3 $width [list [layout::um $x] [layout::um [tcl::mathfunc::min {*}$ys]]] \
            [list [layout::um $x] [layout::um [tcl::mathfunc::max {*}$ys]]]
    }

    # vdd riser from the edge to the top of the last group
    set vdd_wire [layout::um $vdd_width]
    layout::wire m3 $vdd_wire [list [layout::um $vdd_x] [layout::um [expr {$edge_y + $vdd_width / 2}]]] \
        [list [layout::um $vdd_x] [layout::um [expr {$p_inner_top - $vdd_width / 2}]]]
    dict set exits vdd [list $vdd_x $vdd_width]

    # vss from the p+ ring to the edge
    set vss_y [expr {$p_ring_bottom + $band / 2}]
    layout::rect m3 [expr {$vss_x - $vdd_width / 2}] $edge_y [expr {$vss_x + $vdd_width / 2}] [expr {$vss_y + 185}]
    layout::rect m2 [expr {$vss_x - $vdd_width / 2}] [expr {$vss_y - 185}] [expr {$vss_x + $vdd_width / 2}] [expr {$vss_y + 185}]
    foreach offset [list [expr {-$vdd_width / 4}] [expr {$vdd_width / 4}]] {
        layout::via m1 m3 [layout::um [expr {$vss_x + $offset}]] [layout::um $vss_y]
    }
    dict set exits vss [list $vss_x $vdd_width]

    # ports at the lower edge, in the order of the subcircuit
    foreach port $ports {
        if {![dict exists $exits $port]} {
            error "rows: port $port of [dict get $state cell] has no way out"
        }
        lassign [dict get $exits $port] x width
        set half [expr {max($width, 300) / 2}]
        layout::pin $port m3 [layout::um [expr {$x - $half}]] [layout::um $edge_y] \
            [layout::um [expr {$x + $half}]] [layout::um [expr {$edge_y + $edge_length}]]
    }

    set summary {}
    for {set index 0} {$index < $count} {incr index} {
        set row [lindex $rows $index]
        set last [lindex [dict get $row units] end]
        lappend summary [list $index [dict get $row kind] [dict get $row orient] \
            [layout::um [expr {[dict get $last x] + [dict get $last width]}]] \
            [layout::um [expr {[dict get $row top] - [dict get $row y]}]] \
            [layout::um [lindex [dict get $channel_heights $index] 0]]]
    }
    set box [list $p_outer_left $edge_y $p_outer_right [expr {$p_inner_top + $band}]]
    set region [list 0 $region_y [dict get $state top width] $p_inner_top]
    dict create box [layout::rect_um $box] \
        top [dict create region [layout::rect_um $region] exits $top_exits vss_x [layout::um $vss_attach]] \
        regions [region_rects $regions] \
        ring_area [expr {$ring_area / 1.0e6}] summary $summary \
        exits [dict map {net exit} $exits {list [layout::um [lindex $exit 0]] [layout::um $edge_y] [layout::um [lindex $exit 1]]}]
}

# regions as lists of rectangles in um, one for each row they use
proc rows::region_rects {regions} {
    set result [dict create]
    dict for {key rect} $regions {
        dict lappend result [lindex $key 0] [layout::rect_um $rect]
    }
    return $result
}

proc rows::area {rect} {
    lassign $rect x0 y0 x1 y1
    expr {($x1 - $x0) * ($y1 - $y0)}
}

# region areas of a cell into build/layout/areas.txt, keeping other cells' lines
proc rows::write_areas {file cell lines} {
    set kept {}
    if {[file exists $file]} {
        set handle [open $file]
        foreach line [split [string trim [::read $handle]] \n] {
            if {$line ne "" && [lindex $line 0] ne $cell && ![string match "#*" $line]} {
                lappend kept $line
            }
        }
        close $handle
    }
    foreach line $lines {
        lappend kept [format "%-11s %-26s %10.1f" $cell [lindex $line 0] [lindex $line 1]]
    }
    set handle [open $file w]
    puts $handle [format "%-11s %-26s %10s" "# cell" region area_um2]
    foreach line [lsort $kept] {
        puts $handle $line
    }
    close $handle
}

# exits of a routed cell for the level above: net, x, y of the edge, width
proc rows::write_exits {file exits} {
    set handle [open $file w]
    dict for {net exit} $exits {
        puts $handle "$net $exit"
    }
    close $handle
}

proc rows::read_exits {file} {
    set handle [open $file]
    set exits [dict create]
    foreach line [split [string trim [::read $handle]] \n] {
        dict set exits [lindex $line 0] [lrange $line 1 end]
    }
    close $handle
    return $exits
}

# one channel under a row of subcells: terminals are {net x width} on the
# line y (um) above it. nets with two terminals or more get a metal2 track,
# ports run on down to the lower edge, where they are labelled in order.
# gives the lower edge
proc rows::channel_below {terminals y ports} {
    variable channel_margin
    variable pitch_gap
    variable edge_length
    set top [layout::nm $y]
    set spans [dict create]
    set widths [dict create]
    foreach terminal $terminals {
        lassign $terminal net x width
        dict lappend spans $net [layout::nm $x]
        dict set widths $net [expr {max([dict_get_or $widths $net 300], [layout::nm $width])}]
    }

    # left edge tracks, the first right under the subcells
    set lines {}
    set track_of [dict create]
    set order {}
    dict for {net xs} $spans {
        if {[llength $xs] > 1} {
            lappend order [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
        }
    }
    foreach segment [lsort -integer -index 0 $order] {
        lassign $segment a b net
        set half [expr {max([dict get $widths $net], 370) / 2}]
        set placed 0
        set number 0
        foreach line $lines {
            lassign $line end line_half
            if {$end + $line_half + 400 + $half <= $a} {
                lset lines $number [list $b [expr {max($line_half, $half)}]]
                dict set track_of $net $number
                set placed 1
                break
            }
            incr number
        }
        if {!$placed} {
            dict set track_of $net [llength $lines]
            lappend lines [list $b $half]
        }
    }
    set heights {}
    set level [expr {$top - $channel_margin}]
    set previous 0
    foreach line $lines {
        set half [lindex $line 1]
        if {[llength $heights] > 0} {
            set level [expr {$level - $previous - $pitch_gap - $half}]
        } else {
            set level [expr {$level - $half}]
        }
        lappend heights $level
        set previous $half
    }
    set bottom [expr {$level - $previous - $channel_margin - $edge_length}]

    # tracks and stubs
    set exits [dict create]
    dict for {net xs} $spans {
        set wire [layout::um [dict get $widths $net]]
        set exit [expr {$net in $ports}]
        if {[dict exists $track_of $net]} {
            set track [lindex $heights [dict get $track_of $net]]
            layout::wire m2 $wire [list [layout::um [tcl::mathfunc::min {*}$xs]] [layout::um $track]] \
                [list [layout::um [tcl::mathfunc::max {*}$xs]] [layout::um $track]]
            foreach x $xs {
                layout::rect m3 [expr {$x - [dict get $widths $net] / 2}] [expr {$track - 185}] \
                    [expr {$x + [dict get $widths $net] / 2}] $top
                layout::via m2 m3 [layout::um $x] [layout::um $track]
            }
        }
        if {$exit} {
            set x [lindex $xs 0]
            layout::rect m3 [expr {$x - [dict get $widths $net] / 2}] $bottom \
                [expr {$x + [dict get $widths $net] / 2}] $top
            dict set exits $net $x
        }
    }
    foreach port $ports {
        if {![dict exists $exits $port]} {
            error "rows: port $port has no terminal above the channel"
        }
        set x [dict get $exits $port]
        set half [expr {[dict get $widths $port] / 2}]
        layout::pin $port m3 [layout::um [expr {$x - $half}]] [layout::um $bottom] \
            [layout::um [expr {$x + $half}]] [layout::um [expr {$bottom + $edge_length}]]
    }
    layout::um $bottom
}

# channel between two lines: terminals above ({net x width} on metal3 that
# reach down to line top) and below (reaching up to line bottom) join on one
# metal2 track per net, ordered so that no stub from above meets one from
# below. sides {net x} end a net's track on a metal1 strip at x. gives the
# height that the tracks need; with top given it draws them
proc rows::channel_between {above below sides bottom {top {}}} {
    set pitch 900
    set margin 500
    set nets {}
    set spans [dict create]
    foreach terminal [concat $above $below] {
        lassign $terminal net x
        dict lappend spans $net [layout::nm $x]
    }
    foreach side $sides {
        lassign $side net x
        dict lappend spans $net [layout::nm $x]
    }
    set nets [dict keys $spans]

    # a net whose stub comes from above over one from below needs the higher track
    set under [dict create]
    foreach net $nets {
        dict set under $net {}
    }
    foreach upper $above {
        lassign $upper a xa wa
        foreach lower $below {
            lassign $lower b xb wb
            set reach [expr {(max([layout::nm $wa], 370) + max([layout::nm $wb], 370)) / 2 + 300}]
            if {$a ne $b && abs([layout::nm $xa] - [layout::nm $xb]) < $reach} {
                dict lappend under $a $b
            }
        }
    }
    set order {}
    while {[llength $order] < [llength $nets]} {
        set next {}
        foreach net $nets {
            if {$net in $order} continue
            set ready 1
            foreach lower [dict get $under $net] {
                if {$lower ni $order} {
                    set ready 0
                }
            }
            if {$ready} {
                set next $net
                break
            }
        }
        if {$next eq ""} {
            set left {}
            foreach net $nets {
                if {$net ni $order} {
                    lappend left $net
                }
            }
            error "rows: the stubs of [join $left {, }] cross in the channel"
        }
        lappend order $next
    }
    set height [expr {2 * $margin + [llength $order] * $pitch}]
    if {$top eq ""} {
        return [layout::um $height]
    }

    set low [layout::nm $bottom]
    set high [layout::nm $top]
    if {$high - $low < $height} {
        error "rows: the channel needs [layout::um $height] um and has [layout::um [expr {$high - $low}]]"
    }
    set track_y [dict create]
    set index 0
    foreach net $order {
        set y [expr {$low + $margin + $pitch / 2 + $index * $pitch}]
        dict set track_y $net $y
        set xs [dict get $spans $net]
        layout::rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 200}] [expr {$y - 200}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 200}] [expr {$y + 200}]
        incr index
    }
    foreach terminal $above {
        lassign $terminal net x width
        set x [layout::nm $x]
        set half [expr {max([layout::nm $width], 300) / 2}]
        set y [dict get $track_y $net]
        layout::rect m3 [expr {$x - $half}] [expr {$y - 185}] [expr {$x + $half}] $high
        layout::via m2 m3 [layout::um $x] [layout::um $y]
    }
    foreach terminal $below {
        lassign $terminal net x width
        set x [layout::nm $x]
        set half [expr {max([layout::nm $width], 300) / 2}]
        set y [dict get $track_y $net]
        layout::rect m3 [expr {$x - $half}] $low [expr {$x + $half}] [expr {$y + 185}]
        layout::via m2 m3 [layout::um $x] [layout::um $y]
    }
    foreach side $sides {
        lassign $side net x
        layout::via m1 m2 $x [layout::um [dict get $track_y $net]]
    }

    # stubs of one net closer than the metal3 spacing, via pads included, are
    # joined at their track
    set stubs [dict create]
    foreach terminal [concat $above $below] {
        lassign $terminal net x width
        dict lappend stubs $net [list [layout::nm $x] [expr {max([layout::nm $width], 370) / 2}]]
    }
    dict for {net list} $stubs {
        set y [dict get $track_y $net]
        set list [lsort -integer -index 0 $list]
        for {set index 1} {$index < [llength $list]} {incr index} {
            lassign [lindex $list [expr {$index - 1}]] xa ha
            lassign [lindex $list $index] xb hb
            if {$xb - $hb - $xa - $ha < 300} {
                layout::rect m3 [expr {$xa - $ha}] [expr {$y - 185}] [expr {$xb + $hb}] [expr {$y + 185}]
            }
        }
    }
    layout::um $height
}

# area of each region from its rectangles, as {name area} pairs
proc rows::region_areas {regions} {
    set lines {}
    dict for {name rects} $regions {
        set area 0.0
        foreach rect $rects {
            set area [expr {$area + [area $rect]}]
        }
        lappend lines [list $name $area]
    }
    return $lines
}
