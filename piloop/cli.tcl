namespace eval piloop::cli {
    variable usage "usage: piloop size \[SPEC\]"
}

proc piloop::cli::default_spec {} {
    file join [file dirname $::piloop::home] examples fsk_transmitter.tcl
}

# exit status: 0 sized, 1 refused, 2 usage
proc piloop::cli::main {arguments} {
    variable usage
    set command [lindex $arguments 0]
    switch -- $command {
        size {
            if {[llength $arguments] > 2} {
                puts stderr $usage
                return 2
            }
            if {[llength $arguments] == 2} {
                set path [lindex $arguments 1]
                set title "piloop size $path"
            } else {
                set path [default_spec]
                set title "piloop size, default spec examples/fsk_transmitter.tcl"
            }
            if {[catch {piloop::size::run [piloop::spec::read_file $path]} result options]} {
                if {[lrange [dict get $options -errorcode] 0 1] eq {PILOOP REFUSED}} {
                    puts stderr "piloop: refused, $result"
                    return 1
                }
                return -options $options $result
            }
            puts [piloop::size::report $result $title]
            return 0
        }
        tables - netlist - calibrate - predict {
            puts stderr "piloop: '$command' is not built yet"
            return 2
        }
        default {
            puts stderr $usage
            return 2
        }
    }
}
