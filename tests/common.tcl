package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {$root ni $auto_path} {
    lappend auto_path $root
}
package require piloop

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc default_result {} {
    piloop::size::run [piloop::spec::read_file [file join $::root examples fsk_transmitter.tcl]]
}

# runs bin/piloop and returns {status stdout stderr}
proc run_piloop {args} {
    set out [file tempfile outpath]
    set err [file tempfile errpath]
    close $out
    close $err
    set status 0
    if {[catch {exec tclsh [file join $::root bin piloop] {*}$args >$outpath 2>$errpath} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            file delete $outpath $errpath
            error $message
        }
        set status [lindex $code 2]
    }
    set channel [open $outpath]
    set stdout [read $channel]
    close $channel
    set channel [open $errpath]
    set stderr [read $channel]
    close $channel
    file delete $outpath $errpath
    list $status $stdout $stderr
}
