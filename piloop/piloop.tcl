namespace eval piloop {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {format loop devices spec size tables mismatch pump cmfb cli} {
    source [file join $::piloop::home $part.tcl]
}
unset part

package provide piloop 0.1
