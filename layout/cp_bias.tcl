source [file join [file dirname [file normalize [info script]]] rows.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out
# a cell saved by an earlier run would be painted over
file delete -force cp_bias.mag
load cp_bias
rows::begin cp_bias [file join $root netlists cp_bias.spice]

# ibias diode and trim legs, one finger per unit, interleaved over two rows
set legs {xibias xleg_base xleg_trim0 xleg_trim1 xleg_trim2}
set counts [dict create]
set total 0
foreach name $legs {
    dict set counts $name [dict get [rows::device $name] m]
    incr total [dict get [rows::device $name] m]
}
set sequence [join [rows::pattern $counts 1 $total]]
set split [expr {($total + 1) / 2}]
set lower [list [list dummy xibias 1]]
foreach name [lrange $sequence 0 [expr {$split - 1}]] {
    lappend lower [list unit $name 1]
}
lappend lower [list dummy xibias 1]
set upper [list [list dummy xibias 1]]
foreach name [lreverse [lrange $sequence $split end]] {
    lappend upper [list unit $name 1]
}
lappend upper [list dummy xibias 1]

rows::row n N [concat {{region "bias and trim"}} $lower]
rows::row n FS [concat {{region "bias and trim"}} $upper {{gap 0.3}} \
    [lmap name {xsw_base xsw_trim0 xsw_trim1 xsw_trim2} {list device $name flip 1}]]
rows::row n N {{region "bias and trim"} {device xbias_n} {device xvcp_sink} {device xvcnoff_sink} {device xvcn_tri}}
rows::row n N {{region "bias and trim"} {device xpump_n} {gap 0.3} {device xpump_n_cas flip 1} {gap 0.3} {device xvcn_rep flip 1}
    {gap 0.3} {device xvcnoff_shift flip 1} {gap 0.3} {device xvcpoff_shift flip 1}}

# pmos pump bias diode and its mirror interleaved, two fingers a unit for
# even m, in rows of at most four units with a dummy at each end
set pair_nf [expr {[dict get [rows::device xpump_p] m] % 2 ? 1 : 2}]
set units [expr {[dict get [rows::device xpump_p] m] / $pair_nf}]
set mirror_units [expr {[dict get [rows::device xmirror_p] m] / $pair_nf}]
set sequence [join [rows::pattern [dict create xpump_p $units xmirror_p $mirror_units] 1 [expr {$units + $mirror_units}]]]
set per_row 4
set extras {{device xbias_p} {device xvcp_tri} {device xvcpoff_src} {device xvcn_src}}
for {set start 0} {$start < [llength $sequence]} {incr start $per_row} {
    set items {{region "bias and trim"} {dummy xpump_p 1}}
    foreach name [lrange $sequence $start [expr {$start + $per_row - 1}]] {
        lappend items [list unit $name $pair_nf]
    }
    lappend items {dummy xpump_p 1} {gap 0.3}
    if {[llength $extras] > 0} {
        lappend items [lindex $extras 0]
        set extras [lrange $extras 1 end]
    }
    if {$start + $per_row >= [llength $sequence]} {
        lappend items {*}$extras {gap 0.3} {device xpump_p_cas flip 1} {gap 0.3} {device xmirror_p_cas flip 1} \
            {gap 0.3} {device xvcp_rep flip 1}
    }
    set odd [expr {($start / $per_row) % 2}]
    rows::row p [expr {$odd ? "FS" : "N"}] $items [dict create shared [expr {!$odd && $start > 0}]]
}

set result [rows::finish]
foreach line [dict get $result summary] {
    puts "cp_bias: row [join $line { }]"
}
set count [layout::check]
puts "cp_bias: magic drc $count"
save cp_bias
layout::write cp_bias $out
rows::write_exits [file join $out cp_bias.exits] [dict get $result exits]

# areas of the regions, the rings and the whole cell
set lines [rows::region_areas [dict get $result regions]]
set used 0.0
foreach line $lines {
    set used [expr {$used + [lindex $line 1]}]
}
set whole [rows::area [dict get $result box]]
lappend lines [list "guard rings" [dict get $result ring_area]]
lappend lines [list "channels and edges" [expr {$whole - $used - [dict get $result ring_area]}]]
lappend lines [list "whole cell" $whole]
rows::write_areas [file join $out areas.txt] cp_bias $lines
quit -noprompt
