source [file join [file dirname [file normalize [info script]]] rows.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out
# a cell saved by an earlier run would be painted over
file delete -force cp_core.mag
load cp_core
rows::begin cp_core [file join $root netlists cp_core.spice]
rows::width {outp outn dump} 0.5

proc wider {a b} {
    expr {[dict get [rows::device $b] w] > [dict get [rows::device $a] w] ? $b : $a}
}

# one row common-centroid pair in ABBA order with a dummy unit at each end; a member
# drawn with fewer fingers than its partner keeps its first places and the rest hold dummies
proc pair_row {a b nf region {flip 0}} {
    set left [dict create $a [expr {[dict get [rows::device $a] m] / $nf}] $b [expr {[dict get [rows::device $b] m] / $nf}]]
    set units [expr {max([dict get $left $a], [dict get $left $b])}]
    set sequence [join [rows::pattern [dict create $a $units $b $units] 1 [expr {2 * $units}]]]
    set dummy [wider $a $b]
    set items [list [list dummy $dummy 1 region $region]]
    foreach name $sequence {
        if {[dict get $left $name] > 0} {
            lappend items [list unit $name $nf region $region flip $flip]
            dict incr left $name -1
        } else {
            lappend items [list dummy $dummy $nf region $region]
        }
    }
    lappend items [list dummy $dummy 1 region $region]
}

# fingers per unit of a pair: the first of the preferred counts that divides both
proc pair_fingers {a b preferred} {
    foreach nf $preferred {
        if {[dict get [rows::device $a] m] % $nf == 0 && [dict get [rows::device $b] m] % $nf == 0} {
            return $nf
        }
    }
    return 1
}

# the dummy rows above and below such a pair
proc dummy_row {a b nf region} {
    set dummy [wider $a $b]
    set units [expr {2 * max([dict get [rows::device $a] m], [dict get [rows::device $b] m]) / $nf}]
    set items [list [list dummy $dummy 1 region $region]]
    for {set index 0} {$index < $units} {incr index} {
        lappend items [list dummy $dummy $nf region $region]
    }
    lappend items [list dummy $dummy 1 region $region]
}

proc devices {names args} {
    lmap name $names {list device $name {*}$args}
}

# small devices apart, so that their pins find room
proc spaced {names args} {
    set items {}
    foreach name $names {
        lappend items [list device $name {*}$args] {gap 0.3}
    }
    return $items
}

proc split_units {name nf args} {
    set items {}
    for {set index 0} {$index < [dict get [rows::device $name] m] / $nf} {incr index} {
        lappend items [list unit $name $nf {*}$args]
    }
    return $items
}

# fingers per unit: the first of the preferred counts that divides m
proc fingers {name preferred} {
    set m [dict get [rows::device $name] m]
    foreach nf $preferred {
        if {$m % $nf == 0} {
            return $nf
        }
    }
    return 1
}

# nmos and pmos devices of the logic in two facing rows, each device over a
# gap in the other row so that their pins never share a stretch of channel.
# gives the nmos row's items and the pmos row's
proc interleave {names {flipped {}}} {
    set nmos {}
    set pmos {}
    foreach name $names {
        set width [expr {[rows::unit_width $name] + 0.3}]
        set flip [expr {$name in $flipped}]
        if {[dict get [rows::device $name] type] eq "nfet_01v8"} {
            lappend nmos [list device $name flip $flip] {gap 0.3}
            lappend pmos [list gap $width]
        } else {
            lappend pmos [list device $name flip $flip] {gap 0.3}
            lappend nmos [list gap $width]
        }
    }
    list $nmos $pmos
}

# reservoir units, one finger each, spread over several rows
set reservoirs_n [concat [split_units xres_vcpoff 1 region reservoirs] [split_units xres_vcn 1 region reservoirs]]
set reservoirs_p [concat [split_units xres_vcp 1 region reservoirs] [split_units xres_vcnoff 1 region reservoirs]]
proc take {name count} {
    upvar $name list
    set taken [lrange $list 0 [expr {$count - 1}]]
    set list [lrange $list $count end]
    return $taken
}

# down sinks, their output cascodes facing the channel above the array
set sink_nf [fingers xsrc_p_dn {2 1}]
set sinks [rows::array {xsrc_p_dn xsrc_n_dn} $sink_nf 2 [dict create region "source arrays" edge 1]]
set dn_nf [pair_fingers xcas_p_dn_out xcas_n_dn_out {5 2 1}]
set dn_pair [pair_row xcas_p_dn_out xcas_n_dn_out $dn_nf "output-cascode arrays" 1]
set dn_dummies [dummy_row xcas_p_dn_out xcas_n_dn_out $dn_nf "output-cascode arrays"]
set dn_dumps [concat [split_units xcas_p_dn_dump [fingers xcas_p_dn_dump {5 2 1}] region "dump cascodes" flip 1] \
    [split_units xcas_n_dn_dump [fingers xcas_n_dn_dump {5 2 1}] region "dump cascodes" flip 1]]

# up sources the same way
set source_nf [fingers xsrc_p_up {2 1}]
set source_rows [expr {[dict get [rows::device xsrc_p_up] m] / $source_nf % 2 ? 2 : 4}]
set sources [rows::array {xsrc_p_up xsrc_n_up} $source_nf $source_rows [dict create region "source arrays" edge 1]]
set up_nf [pair_fingers xcas_p_up_out xcas_n_up_out {5 2 1}]
set up_pair [pair_row xcas_p_up_out xcas_n_up_out $up_nf "output-cascode arrays" 1]
set up_dummies [dummy_row xcas_p_up_out xcas_n_up_out $up_nf "output-cascode arrays"]
set up_dumps [concat [split_units xcas_p_up_dump [fingers xcas_p_up_dump {5 2 1}] region "dump cascodes" flip 1] \
    [split_units xcas_n_up_dump [fingers xcas_n_up_dump {5 2 1}] region "dump cascodes" flip 1]]

proc array_row {kind array index extra} {
    lassign [lindex $array $index] orient shared items
    rows::row $kind $orient [concat $items $extra] [dict create shared $shared]
}

# rows from the bottom
array_row n $sinks 0 [take reservoirs_n 2]
array_row n $sinks 1 $dn_dummies
array_row n $sinks 2 [concat $dn_pair $dn_dumps]
array_row n $sinks 3 $dn_dummies
rows::row n FS [concat [take reservoirs_n 4] {{region drivers}} \
    [spaced {xdrv_p_dn_out_h xdrv_p_dn_out_l xdrv_n_dn_out_h xdrv_n_dn_out_l xdrv_p_dn_dump_h xdrv_p_dn_dump_l xdrv_n_dn_dump_h xdrv_n_dn_dump_l}] \
    {{region "dump cascodes"}} [spaced {xft_p_dn xft_n_dn}] $reservoirs_n]
set last [expr {[llength $sources] - 1}]
for {set index 0} {$index < $last - 2} {incr index} {
    array_row p $sources $index [take reservoirs_p 2]
}
array_row p $sources [expr {$last - 2}] $up_dummies
array_row p $sources [expr {$last - 1}] [concat $up_pair $up_dumps]
array_row p $sources $last [concat $up_dummies {{region "dump cascodes"}} [spaced {xft_p_up xft_n_up}] $reservoirs_p]

set logic {
    xup_inv1n xup_inv1p xup_inv2n xup_inv2p xup_nor1 xup_nor2 xup_nor3 xup_nor4 xup_outn xup_outp
    xup_nand1 xup_nand2 xup_nand3 xup_nand4 xup_dumpn xup_dumpp
    xdn_inv1n xdn_inv1p xdn_inv2n xdn_inv2p xdn_nor1 xdn_nor2 xdn_nor3 xdn_nor4 xdn_outn xdn_outp
    xdn_nand1 xdn_nand2 xdn_nand3 xdn_nand4 xdn_dumpn xdn_dumpp
}
lassign [interleave $logic] nmos pmos
lassign [interleave {xclamp_p xclamp_n}] clamp_n clamp_p
set drivers_p {xdrv_p_up_out_p xdrv_p_up_dump_p xdrv_n_up_out_p xdrv_n_up_dump_p}
set drivers_n {xdrv_p_up_out_n xdrv_p_up_out_h xdrv_p_up_dump_n xdrv_p_up_dump_h
    xdrv_n_up_out_n xdrv_n_up_out_h xdrv_n_up_dump_n xdrv_n_up_dump_h}
rows::row p N [concat {{region logic}} $pmos {{region drivers}} [spaced $drivers_p flip 1] {{region "dump clamp"}} $clamp_p]
set width_p [expr {[llength $drivers_p] * 0.3}]
foreach name $drivers_p {
    set width_p [expr {$width_p + [rows::unit_width $name]}]
}
set width_n [expr {[llength $drivers_n] * 0.3}]
foreach name $drivers_n {
    set width_n [expr {$width_n + [rows::unit_width $name]}]
}
rows::row n FS [concat {{region logic}} $nmos {{region drivers}} [spaced $drivers_n] \
    [list [list gap [expr {max(0.0, $width_p - $width_n)}]]] {{region "dump clamp"}} $clamp_n]

set result [rows::finish]
foreach line [dict get $result summary] {
    puts "cp_core: row [join $line { }]"
}
set count [layout::check]
puts "cp_core: magic drc $count"
save cp_core
layout::write cp_core $out
rows::write_exits [file join $out cp_core.exits] [dict get $result exits]

# areas of the regions, the rings and the whole cell
set lines [rows::region_areas [dict get $result regions]]
set used 0.0
foreach line $lines {
    set used [expr {$used + [lindex $line 1]}]
}
set whole [rows::area [dict get $result box]]
lappend lines [list "guard rings" [dict get $result ring_area]]
lappend lines [list "channels and edges" [expr {$whole - $used - [dict get $result ring_area]}]]
set clamp 0.0
foreach rect [dict get $result regions "dump clamp"] {
    set clamp [expr {$clamp + [rows::area $rect]}]
}
lappend lines [list "pump core" [expr {$whole - $clamp}]]
lappend lines [list "whole cell" $whole]
rows::write_areas [file join $out areas.txt] cp_core $lines
quit -noprompt
