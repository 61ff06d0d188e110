namespace eval piloop::mismatch {
    variable devices {nfet_01v8 pfet_01v8}
    variable lengths {0.5 1 2 4}
    variable fingers {1 4 16 64}
    variable finger_width 10
    variable densities {0.05 0.2 0.8}
    variable vdd 1.8
    variable vds 0.3

    # many small decks, because a deck's time grows faster than its size
    # (5 pairs per point take 3 s, 25 take 50 s)
    variable seeds 20
    variable pairs 5

    variable table {}
}

proc piloop::mismatch::refuse {input message} {
    return -code error -errorcode [list PILOOP REFUSED $input] "$input: $message"
}

proc piloop::mismatch::fail {deck message} {
    return -code error -errorcode [list PILOOP FAILED $deck] "mismatch deck $deck: $message"
}

proc piloop::mismatch::root {} {
    file dirname $::piloop::home
}

# beside the device tables
proc piloop::mismatch::default_file {} {
    file join [piloop::tables::folder] mismatch_tt.csv
}

# model folder of the kit named by PDK under PDK_ROOT
proc piloop::mismatch::models {} {
    set kit sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne {}} {
        set kit $::env(PDK)
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        refuse PDK "kit $kit cannot be found, PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) $kit libs.tech combined]
    if {![file isfile [file join $folder continuous models_fet.spice]]} {
        refuse PDK "kit $kit is missing, $folder holds no continuous/models_fet.spice"
    }
    return $folder
}

# grid points in table order, each {device w l id_w fingers}
proc piloop::mismatch::points {} {
    variable devices
    variable lengths
    variable fingers
    variable finger_width
    variable densities
    set points {}
    foreach device $devices {
        foreach count $fingers {
            foreach length $lengths {
                foreach density $densities {
                    lappend points [list $device [expr {$count * $finger_width}] $length $density $count]
                }
            }
        }
    }
    return $points
}

# a reference diode and the pair on its gate, for pair number index
# The kit scales its Vth mismatch by its own mult parameter, which m= leaves
# at 1. The extracted netlist lists every finger as an instance with a draw of
# its own, so mult is set to the finger count here to average alike.
proc piloop::mismatch::pair_lines {index device length count current} {
    variable finger_width
    set cell "sky130_fd_pr__$device w=$finger_width l=$length m=$count mult=$count"
    set gate gate$index
    if {$device eq "nfet_01v8"} {
        return [join [list \
            "iref$index 0 $gate $current" \
            "xref$index $gate $gate 0 0 $cell" \
            "xa$index da$index $gate 0 0 $cell" \
            "xb$index db$index $gate 0 0 $cell" \
            "va$index drain_n da$index 0" \
            "vb$index drain_n db$index 0" \
            ".save i(va$index) i(vb$index)"] \n]
    }
    join [list \
        "iref$index $gate 0 $current" \
        "xref$index $gate $gate vdd vdd $cell" \
        "xa$index da$index $gate vdd vdd $cell" \
        "xb$index db$index $gate vdd vdd $cell" \
        "va$index da$index drain_p 0" \
        "vb$index db$index drain_p 0" \
        ".save i(va$index) i(vb$index)"] \n
}

proc piloop::mismatch::deck {seed models output} {
    variable pairs
    variable vdd
    variable vds
    set drain_n $vds
    set drain_p [expr {$vdd - $vds}]

    set blocks {}
    set index 0
    foreach point [points] {
        lassign $point device width length density count
        set current [format %.6e [expr {$density * 1e-6 * $width}]]
        for {set pair 0} {$pair < $pairs} {incr pair} {
            lappend blocks [pair_lines $index $device $length $count $current]
            incr index
        }
    }
    set instances [join $blocks \n\n]

    set channel [open [file join [root] templates mismatch.sp.tcl]]
    set template [read $channel]
    close $channel
    subst -nobackslashes $template
}

# ngspice ascii raw file of one operating point, as a dict of name and value
proc piloop::mismatch::read_raw {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set names {}
    set values {}
    set section header
    foreach line $lines {
        switch -- $section {
            header {
                if {[string match No.\ Points:* $line] && [string trim [lindex [split $line :] 1]] ne "1"} {
                    return -code error "[string trim $line], not one operating point"
                }
                if {$line eq "Variables:"} {
                    set section variables
                }
            }
            variables {
                if {$line eq "Values:"} {
                    set section values
                } else {
                    lappend names [string tolower [lindex $line 1]]
                }
            }
            values {
                set fields [regexp -all -inline {\S+} $line]
                if {[llength $fields] == 2 && [llength $values] == 0} {
                    set fields [lrange $fields 1 end]
                }
                if {[llength $fields] == 1} {
                    lappend values [lindex $fields 0]
                } elseif {[llength $fields] > 1} {
                    return -code error "unexpected values line '$line'"
                }
            }
        }
    }
    if {[llength $names] != [llength $values]} {
        return -code error "[llength $names] variables but [llength $values] values"
    }
    set result [dict create]
    foreach name $names value $values {
        dict set result $name $value
    }
    return $result
}

# sample standard deviation of the relative pair differences, in %
proc piloop::mismatch::spread {differences} {
    set count [llength $differences]
    set mean [expr {[tcl::mathop::+ {*}$differences] / double($count)}]
    set sum 0.0
    foreach difference $differences {
        set sum [expr {$sum + ($difference - $mean) ** 2}]
    }
    expr {100.0 * sqrt($sum / ($count - 1))}
}

# currents of a finished deck, or a failure naming the deck
proc piloop::mismatch::deck_result {folder status expected} {
    set deck [file tail $folder]
    if {$status ne "0"} {
        fail $deck "ngspice ended with $status, see [file join $folder run.log]"
    }
    set log [file join $folder run.log]
    if {![file isfile $log]} {
        fail $deck "run.log is missing"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*error} $line]} {
            fail $deck "run.log line $number: [string trim $line]"
        }
    }

    set raw [file join $folder mismatch.raw]
    if {![file isfile $raw]} {
        fail $deck "no output, mismatch.raw is missing"
    }
    if {[catch {read_raw $raw} values]} {
        fail $deck "mismatch.raw is garbled, $values"
    }
    if {[dict size $values] != $expected} {
        fail $deck "mismatch.raw holds [dict size $values] currents, $expected expected"
    }
    dict for {name value} $values {
        if {![string match i(v?*) $name]} {
            fail $deck "mismatch.raw holds $name, not a drain current"
        }
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            fail $deck "$name is '$value', not a positive current"
        }
    }
    return $values
}

proc piloop::mismatch::generate {out jobs} {
    variable seeds
    variable pairs
    variable vdd
    variable vds
    variable finger_width

    if {![string is integer -strict $jobs] || $jobs < 1} {
        refuse jobs "'$jobs' is not a positive whole number"
    }
    set models [models]
    if {[auto_execok ngspice] eq {}} {
        refuse ngspice "ngspice is not on PATH"
    }

    # decks, one per seed
    set folders {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set folder [file join [root] build tables run mismatch_s$seed]
        file mkdir $folder
        file delete [file join $folder mismatch.raw] [file join $folder run.log]
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
        close $channel
        set channel [open [file join $folder run.sp] w]
        puts -nonewline $channel [deck $seed $models mismatch.raw]
        close $channel
        lappend folders $folder
    }

    # every deck checked before any result is used
    set points [points]
    set expected [expr {2 * $pairs * [llength $points]}]
    variable collected [dict create]
    piloop::tables::run_decks $folders $jobs [list apply {{expected folder status} {
        dict set ::piloop::mismatch::collected $folder [piloop::mismatch::deck_result $folder $status $expected]
    }} $expected]
    set currents [lmap folder $folders {dict get $collected $folder}]

    # rows
    set rows {}
    set index 0
    foreach point $points {
        lassign $point device width length density
        set differences {}
        for {set pair 0} {$pair < $pairs} {incr pair} {
            foreach values $currents {
                set first [dict get $values i(va$index)]
                set second [dict get $values i(vb$index)]
                lappend differences [expr {($first - $second) / (($first + $second) / 2.0)}]
            }
            incr index
        }
        lappend rows [join [list $device \
            [format %.4g $width] [format %.4g $length] [format %.4g $density] \
            [format %.4g [llength $differences]] [format %.4g [spread $differences]]] ,]
    }

    set kit [file tail [file dirname [file dirname $models]]]
    set title [format {# generated by piloop tables --mismatch (piloop/mismatch.tcl, templates/mismatch.sp.tcl): %s tt, 27 C, %s V, |vds| %s V, fingers of %s um each with mult set to the finger count, seeds 1 to %d with %d pairs per point each, %d pairs per point, sigma of (I1 - I2) / ((I1 + I2) / 2) in %%} \
        $kit $vdd $vds $finger_width $seeds $pairs [expr {$seeds * $pairs}]]

    file mkdir $out
    set path [file join $out mismatch_tt.csv]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts $channel $title
    puts $channel device,w,l,id_w,pairs,sigma_pct
    puts $channel [join $rows \n]
    close $channel
    return $path
}

proc piloop::mismatch::positive {text} {
    expr {[string is double -strict $text] && $text > 0 && $text != Inf}
}

# returns the table and makes it the one that sigma reads
proc piloop::mismatch::load {{path {}}} {
    variable devices
    variable table
    package require csv
    if {$path eq {}} {
        set path [default_file]
    }
    if {![file isfile $path] || ![file readable $path]} {
        refuse table "cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines end] eq {}} {
        set lines [lrange $lines 0 end-1]
    }

    if {![string match "# generated by *" [lindex $lines 0]]} {
        refuse table "$path line 1 is garbled, it does not name its generator"
    }
    if {[lindex $lines 1] ne "device,w,l,id_w,pairs,sigma_pct"} {
        refuse table "$path line 2 is garbled, not the header device,w,l,id_w,pairs,sigma_pct"
    }

    set found [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 6} {
            refuse table "$path line $number is garbled, [llength $fields] fields instead of 6"
        }
        lassign $fields device width length density count sigma
        if {$device ni $devices} {
            refuse table "$path line $number is garbled, unknown device '$device'"
        }
        foreach name {width length density sigma} {
            if {![positive [set $name]]} {
                refuse table "$path line $number is garbled, '[set $name]' is not a positive number"
            }
        }
        if {![string is integer -strict $count] || $count < 2} {
            refuse table "$path line $number is garbled, '$count' is not a count of pairs"
        }
        set key [list $device [expr {double($width)}] [expr {double($length)}] [expr {double($density)}]]
        if {[dict exists $found $key]} {
            refuse table "$path line $number is garbled, it repeats line [lindex [dict get $found $key] 0]"
        }
        dict set found $key [list $number $sigma]
    }

    # a full grid per device
    set result [dict create]
    foreach device $devices {
        set keys [lsearch -all -inline -index 0 [dict keys $found] $device]
        if {![llength $keys]} {
            refuse table "$path holds no row for $device"
        }
        set grid [dict create]
        foreach axis {w l id_w} column {1 2 3} {
            set axis_values [lsort -real -unique [lmap key $keys {lindex $key $column}]]
            dict set grid $axis $axis_values
        }
        set sigma [dict create]
        foreach width [dict get $grid w] {
            foreach length [dict get $grid l] {
                foreach density [dict get $grid id_w] {
                    set key [list $device $width $length $density]
                    if {![dict exists $found $key]} {
                        refuse table "$path holds no row for $device w=$width l=$length id_w=$density"
                    }
                    dict set sigma [list $width $length $density] [lindex [dict get $found $key] 1]
                }
            }
        }
        dict set grid sigma $sigma
        dict set result $device $grid
    }
    set table $result
    return $result
}

# lower grid value and fraction of the way to the next, in ln
proc piloop::mismatch::bracket {name value axis unit} {
    set low [lindex $axis 0]
    set high [lindex $axis end]
    if {![string is double -strict $value] || !($value >= $low && $value <= $high)} {
        refuse $name "$value $unit lies outside the table's [format %g $low] to [format %g $high] $unit"
    }
    if {[llength $axis] == 1} {
        return [list 0 0.0]
    }
    set index [expr {[llength $axis] - 2}]
    for {set i 0} {$i < [llength $axis] - 1} {incr i} {
        if {$value <= [lindex $axis $i+1]} {
            set index $i
            break
        }
    }
    set below [lindex $axis $index]
    set above [lindex $axis $index+1]
    list $index [expr {log($value / $below) / log($above / $below)}]
}

# 1-sigma of (I1 - I2) / mean in % for a pair, each of width w um, length l um
# and density id_w uA/um
proc piloop::mismatch::sigma {device w l id_w} {
    variable devices
    variable table
    if {$device ni $devices} {
        refuse device "unknown device '$device', the table holds [join $devices { and }]"
    }
    if {![dict size $table]} {
        load
    }
    set grid [dict get $table $device]
    set widths [dict get $grid w]
    set lengths [dict get $grid l]
    set densities [dict get $grid id_w]

    lassign [bracket W $w $widths um] iw tw
    lassign [bracket L $l $lengths um] il tl
    lassign [bracket ID_W $id_w $densities uA/um] id td

    # Pelgrom's constant A = sigma sqrt(W L), trilinear in ln W, ln L, ln Id/W
    set area 0.0
    foreach dw {0 1} {
        set fw [expr {$dw ? $tw : 1.0 - $tw}]
        if {$fw == 0} continue
        set width [lindex $widths [expr {min($iw + $dw, [llength $widths] - 1)}]]
        foreach dl {0 1} {
            set fl [expr {$dl ? $tl : 1.0 - $tl}]
            if {$fl == 0} continue
            set length [lindex $lengths [expr {min($il + $dl, [llength $lengths] - 1)}]]
            foreach dd {0 1} {
                set fd [expr {$dd ? $td : 1.0 - $td}]
                if {$fd == 0} continue
                set density [lindex $densities [expr {min($id + $dd, [llength $densities] - 1)}]]
                set corner [dict get $grid sigma [list $width $length $density]]
                set area [expr {$area + $fw * $fl * $fd * $corner * sqrt($width * $length)}]
            }
        }
    }
    expr {$area / sqrt($w * $l)}
}

# one device against its nominal
proc piloop::mismatch::device_sigma {device w l id_w} {
    expr {[sigma $device $w $l $id_w] / sqrt(2.0)}
}
