namespace eval piloop::cli {
    variable usage "usage: piloop size|netlist \[SPEC\], piloop tables"
}

proc piloop::cli::default_spec {} {
    file join [file dirname $::piloop::home] examples fsk_transmitter.tcl
}

# options with a value, flags and at most one plain argument into a dict, or a usage error
proc piloop::cli::options {arguments valued flags {plain {}}} {
    set result [dict create]
    foreach flag $flags {
        dict set result $flag 0
    }
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        set name [string range $word 2 end]
        if {[string match --* $word] && $name in $valued && [llength $arguments]} {
            set arguments [lassign $arguments value]
            dict set result $name $value
        } elseif {[string match --* $word] && $name in $flags} {
            dict set result $name 1
        } elseif {$plain ne {} && ![string match -* $word] && ![dict exists $result $plain]} {
            dict set result $plain $word
        } else {
            return -code error -errorcode {PILOOP USAGE} "usage"
        }
    }
    return $result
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
        tables {
            set tables_usage "usage: piloop tables \[--out DIR\] \[--jobs N\] \[--mismatch\]"
            if {[catch {options [lrange $arguments 1 end] {out jobs} {mismatch}} given]} {
                puts stderr $tables_usage
                return 2
            }
            set out [file join [file dirname $::piloop::home] tables]
            set jobs {}
            dict with given {}
            if {$jobs eq {}} {
                set jobs [exec nproc]
            }
            if {![string is integer -strict $jobs] || $jobs < 1} {
                puts stderr $tables_usage
                return 2
            }
            if {[catch {
                set files [piloop::tables::generate $out $jobs]
                if {$mismatch} {
                    lappend files {*}[piloop::mismatch::generate $out $jobs]
                }
            } result options]} {
                switch -- [lrange [dict get $options -errorcode] 0 1] {
                    {PILOOP REFUSED} {
                        puts stderr "piloop: refused, $result"
                        return 1
                    }
                    {PILOOP FAILED} {
                        puts stderr "piloop: failed, $result"
                        return 1
                    }
                }
                return -options $options $result
            }
            puts [join $files \n]
            return 0
        }
        netlist {
            set netlist_usage "usage: piloop netlist \[SPEC\] \[--out DIR\] \[--tables DIR\]"
            if {[catch {options [lrange $arguments 1 end] {out tables} {} path} given]} {
                puts stderr $netlist_usage
                return 2
            }
            set root [file dirname $::piloop::home]
            set out [file join $root netlists]
            set tables [file join $root tables]
            set path {}
            dict with given {}
            if {$path eq {}} {
                set path [default_spec]
                set name examples/fsk_transmitter.tcl
            } else {
                set name $path
            }
            if {[catch {
                piloop::tables::folder $tables
                set sizing [piloop::pump::run [piloop::spec::read_file $path]]
                piloop::pump::write $sizing $out $name
            } result options]} {
                if {[lrange [dict get $options -errorcode] 0 1] eq {PILOOP REFUSED}} {
                    puts stderr "piloop: refused, $result"
                    return 1
                }
                return -options $options $result
            }
            puts [piloop::pump::report $sizing]
            return 0
        }
        calibrate - predict {
            puts stderr "piloop: '$command' is not built yet"
            return 2
        }
        default {
            puts stderr $usage
            return 2
        }
    }
}
