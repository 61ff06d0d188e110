source [file join [file dirname [file normalize [info script]]] rows.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
cd $out
set top [devices::read [file join $root netlists chargepump.spice] chargepump]

# a cell saved by an earlier run would be painted over
file delete -force chargepump.mag
load chargepump

# subcells side by side, their lower edges in line
set gap 2.0
set x 0.0
set terminals {}
foreach {instance connection} [dict get $top cells] {
    set cell [dict get $connection cell]
    set ports [dict get [devices::read [file join $root netlists $cell.spice] $cell] ports]
    set placed [layout::instance $cell $x 0.0]
    set exits [rows::read_exits [file join $out $cell.exits]]
    foreach port $ports net [dict get $connection nets] {
        lassign [dict get $exits $port] px py width
        lassign [layout::map $placed [list $px $py]] mx my
        lappend terminals [list $net $mx $width]
    }
    set x [expr {[lindex [dict get $placed box] 2] + $gap}]
}
rows::channel_below $terminals 0.0 [dict get $top ports]

# written before the check, see layout::write
save chargepump
layout::write chargepump $out
set count [layout::check]
puts "chargepump: magic drc $count"
select top cell
set box [lmap value [box values] {expr {$value * [layout::internal] / 1000.0}}]
puts "chargepump: box $box"

lassign $box x0 y0 x1 y1
rows::write_areas [file join $out areas.txt] chargepump [list [list "whole cell" [expr {($x1 - $x0) * ($y1 - $y0)}]]]
quit -noprompt
