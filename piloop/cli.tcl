namespace eval piloop::cli {
    variable usage "usage: piloop size|netlist \[SPEC\], piloop tables"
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
        tables {
            set tables_usage "usage: piloop tables \[--out DIR\] \[--jobs N\] \[--mismatch\]"
            set out [file join [file dirname $::piloop::home] tables]
            set jobs {}
            set mismatch 0
            set rest [lrange $arguments 1 end]
            while {[llength $rest]} {
                set rest [lassign $rest option]
                switch -- $option {
                    --out - --jobs {
                        if {![llength $rest]} {
                            puts stderr $tables_usage
                            return 2
                        }
                        set rest [lassign $rest value]
                        set [string range $option 2 end] $value
                    }
                    --mismatch {
                        set mismatch 1
                    }
                    default {
                        puts stderr $tables_usage
                        return 2
                    }
                }
            }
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
            set root [file dirname $::piloop::home]
            set out [file join $root netlists]
            set tables [file join $root tables]
            set path {}
            set rest [lrange $arguments 1 end]
            while {[llength $rest]} {
                set rest [lassign $rest word]
                switch -glob -- $word {
                    --out - --tables {
                        if {![llength $rest]} {
                            puts stderr $netlist_usage
                            return 2
                        }
                        set rest [lassign $rest value]
                        set [string range $word 2 end] $value
                    }
                    -* {
                        puts stderr $netlist_usage
                        return 2
                    }
                    default {
                        if {$path ne {}} {
                            puts stderr $netlist_usage
                            return 2
                        }
                        set path $word
                    }
                }
            }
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
