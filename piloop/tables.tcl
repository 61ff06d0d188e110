package require csv

namespace eval piloop::tables {
    variable devices {nfet_01v8 pfet_01v8}
    variable processes {tt ss ff sf fs}
    variable temperatures {-40 27 125}
    variable lengths {0.15 0.2 0.5 1 2 4 8}
    variable width 10
    variable vdd 1.8

    # sweep grid, drain inner, table rows taken at |vds| = 0.3 V
    variable drain_step 0.005
    variable drain_stop 0.6
    variable gate_step 0.01
    variable gate_stop 1.8
    variable bias 0.3

    variable columns {temp l vgs id_w gm_id gds_id vdsat}
    variable units {vgs V id_w uA/um gm_id 1/V}
    variable location {}
    variable cache {}
    variable running {}
    variable finished {}
}

proc piloop::tables::refuse {input message} {
    return -code error -errorcode [list PILOOP REFUSED $input] $message
}

proc piloop::tables::fail {folder message} {
    return -code error -errorcode [list PILOOP FAILED $folder] $message
}

proc piloop::tables::root {} {
    file dirname $::piloop::home
}

proc piloop::tables::folder {{path {}}} {
    variable location
    if {$path ne {}} {
        set location [file normalize $path]
    }
    if {$location eq {}} {
        return [file join [root] tables]
    }
    return $location
}

proc piloop::tables::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc piloop::tables::points {stop step} {
    expr {round($stop / $step) + 1}
}

# sweep

proc piloop::tables::library {} {
    set kit sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne {}} {
        set kit $::env(PDK)
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        refuse PDK "kit $kit cannot be found, PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        refuse PDK "kit $kit has no model library, $path not found"
    }
    return $path
}

proc piloop::tables::deck {device process temp library output} {
    variable lengths
    variable width
    variable vdd
    variable drain_step
    variable drain_stop
    variable gate_step
    variable gate_stop

    set cell sky130_fd_pr__$device
    set devices {}
    set currents {}
    set index 0
    foreach length $lengths {
        incr index
        if {$device eq "nfet_01v8"} {
            lappend devices "vm$index d d$index 0" "x$index d$index g 0 0 $cell w=$width l=$length"
        } else {
            lappend devices "vm$index d$index d 0" "x$index d$index g s s $cell w=$width l=$length"
        }
        lappend currents i(vm$index)
    }
    if {$device eq "nfet_01v8"} {
        set sources [join {"vg g 0 0" "vd d 0 0"} \n]
    } else {
        # vg and vd are |vgs| and |vds|, taken down from the source
        set sources [join [list "vdd s 0 $vdd" "vg s g 0" "vd s d 0"] \n]
    }
    set devices [join $devices \n]
    set currents [join $currents]

    set channel [open [file join [root] templates table.sp.tcl]]
    set template [read $channel]
    close $channel
    subst -nocommands -nobackslashes $template
}

proc piloop::tables::prepare {folder text} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $text
    close $channel
}

proc piloop::tables::start {folder} {
    variable running
    set here [pwd]
    cd $folder
    try {
        set channel [open [list |ngspice -b run.sp 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    set log [open [file join $folder run.log] w]
    dict set running $channel [list $folder $log]
    fileevent $channel readable [list [namespace current]::drain $channel]
}

proc piloop::tables::drain {channel} {
    variable running
    variable finished
    lassign [dict get $running $channel] folder log
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }

    # only a blocking close reports the exit status
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status "exit status [lindex $code 2]"
        } else {
            set status $message
        }
    }
    close $log
    dict unset running $channel
    lappend finished [list $folder $status]
}

# up to jobs decks at a time, each finished folder handed to collect
# no deck is started after a failure, so the first failure is the one reported
proc piloop::tables::run_decks {folders jobs collect} {
    variable running {}
    variable finished {}
    set queue $folders
    set failure {}
    while {[dict size $running] || ([llength $queue] && $failure eq {})} {
        while {$failure eq {} && [llength $queue] && [dict size $running] < $jobs} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait [namespace current]::finished
        set done $finished
        set finished {}
        foreach entry $done {
            lassign $entry folder status
            if {$failure ne {}} {
                continue
            }
            if {[catch {{*}$collect $folder $status} message options]} {
                set failure [list $message $options]
            }
        }
    }
    if {$failure ne {}} {
        return -options [lindex $failure 1] [lindex $failure 0]
    }
}

# currents of a finished deck as one list per length, gate outer and
# drain inner, or a failure naming the folder
proc piloop::tables::read_run {folder status} {
    variable lengths
    variable drain_step
    variable drain_stop
    variable gate_step
    variable gate_stop

    if {$status ne "0"} {
        fail $folder "ngspice ended with $status in $folder, see run.log"
    }
    set log [file join $folder run.log]
    if {![file isfile $log]} {
        fail $folder "no run.log in $folder"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*error} $line]} {
            fail $folder "ngspice reported an error in $folder, run.log line $number: [string trim $line]"
        }
    }

    set output [file join $folder out.txt]
    if {![file isfile $output]} {
        fail $folder "ngspice wrote no out.txt in $folder"
    }
    set channel [open $output]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set names {v-sweep}
    for {set index 1} {$index <= [llength $lengths]} {incr index} {
        lappend names i(vm$index)
    }
    if {[lindex $lines 0] eq {} || [regexp -all -inline {\S+} [lindex $lines 0]] ne $names} {
        fail $folder "out.txt in $folder does not begin with the columns $names"
    }
    set drains [points $drain_stop $drain_step]
    set expected [expr {$drains * [points $gate_stop $gate_step]}]
    set rows [expr {[llength $lines] - 1}]
    if {$rows != $expected} {
        fail $folder "out.txt in $folder holds $rows rows, $expected expected"
    }

    set count [llength $lengths]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} fields] || $fields != [llength $names]} {
            fail $folder "out.txt in $folder line $number is not [llength $names] numbers"
        }
        foreach field $line {
            if {![string is double -strict $field] || [string match -nocase {*[inx]*} $field]} {
                fail $folder "out.txt in $folder line $number: '$field' is not a number"
            }
        }
        set drain [expr {(($number - 2) % $drains) * $drain_step}]
        if {abs([lindex $line 0] - $drain) > 1e-6} {
            fail $folder "out.txt in $folder line $number is at [lindex $line 0] V, $drain V expected"
        }
        for {set index 0} {$index < $count} {incr index} {
            lappend sweep($index) [lindex $line $index+1]
        }
    }
    set currents {}
    for {set index 0} {$index < $count} {incr index} {
        lappend currents $sweep($index)
    }
    return $currents
}

# derivative over an even grid, central inside and one-sided at the ends
proc piloop::tables::derivative {values step} {
    set last [expr {[llength $values] - 1}]
    set result {}
    for {set index 0} {$index <= $last} {incr index} {
        set before [expr {max($index - 1, 0)}]
        set after [expr {min($index + 1, $last)}]
        lappend result [expr {([lindex $values $after] - [lindex $values $before]) / (($after - $before) * $step)}]
    }
    return $result
}

# saturation edge of one drain sweep on the table grid
# It is the first drain voltage at which the current reaches 95 % of the line
# through its currents at 0.3 and 0.6 V. It is left empty where that line is
# not positive at 0 V or where no grid point below 0.3 V reaches it.
proc piloop::tables::edge {currents} {
    variable drain_step
    variable bias
    set knee [expr {round($bias / $drain_step)}]
    set last [expr {[llength $currents] - 1}]
    set knee_current [lindex $currents $knee]
    if {!($knee_current > 0)} {
        return {}
    }
    set slope [expr {([lindex $currents $last] - $knee_current) / (($last - $knee) * $drain_step)}]
    if {$knee_current - $slope * $knee * $drain_step <= 0} {
        return {}
    }
    set previous {}
    for {set index 0} {$index < $knee} {incr index} {
        set line [expr {$knee_current + $slope * ($index - $knee) * $drain_step}]
        set ratio [expr {[lindex $currents $index] / $line}]
        if {$ratio >= 0.95} {
            if {$previous eq {}} {
                return [expr {$index * $drain_step}]
            }
            return [expr {($index - 1 + (0.95 - $previous) / ($ratio - $previous)) * $drain_step}]
        }
        set previous $ratio
    }
    return {}
}

# csv rows of one deck, by length and then gate voltage
proc piloop::tables::summarize {folder temp currents} {
    variable lengths
    variable width
    variable drain_step
    variable drain_stop
    variable gate_step
    variable bias

    set drains [points $drain_stop $drain_step]
    set knee [expr {round($bias / $drain_step)}]
    set rows {}
    foreach length $lengths sweep $currents {
        set at_bias {}
        for {set start 0} {$start < [llength $sweep]} {incr start $drains} {
            set current [lindex $sweep [expr {$start + $knee}]]
            if {!($current > 0)} {
                fail $folder "drain current of $current A at [format %.4g $bias] V, L $length, gate step [expr {$start / $drains}] in $folder is not positive"
            }
            lappend at_bias $current
        }
        set slopes [derivative $at_bias $gate_step]

        set gate 0
        for {set start 0} {$start < [llength $sweep]} {incr start $drains} {
            set current [lindex $at_bias $gate]
            set below [lindex $sweep [expr {$start + $knee - 1}]]
            set above [lindex $sweep [expr {$start + $knee + 1}]]
            set vdsat [edge [lrange $sweep $start [expr {$start + $drains - 1}]]]
            lappend rows [join [list \
                [format %.4g $temp] \
                [format %.4g $length] \
                [format %.4g [expr {$gate * $gate_step}]] \
                [format %.4g [expr {$current * 1e6 / $width}]] \
                [format %.4g [expr {[lindex $slopes $gate] / $current}]] \
                [format %.4g [expr {($above - $below) / (2 * $drain_step * $current)}]] \
                [expr {$vdsat eq {} ? {} : [format %.4g $vdsat]}]] ,]
            incr gate
        }
    }
    return $rows
}

proc piloop::tables::title {device process} {
    variable vdd
    variable width
    variable bias
    return "# generated by piloop tables (piloop/tables.tcl, templates/table.sp.tcl): sky130_fd_pr__$device, process $process, $vdd V, one finger of W = $width um, |vds| = $bias V"
}

proc piloop::tables::collect {temp folder status} {
    variable rows
    dict set rows $folder [summarize $folder $temp [read_run $folder $status]]
}

proc piloop::tables::generate {out jobs} {
    variable devices
    variable processes
    variable temperatures
    variable columns
    variable cache
    variable rows

    if {![string is integer -strict $jobs] || $jobs < 1} {
        refuse jobs "jobs '$jobs' is not a positive whole number"
    }
    set library [library]
    if {[auto_execok ngspice] eq {}} {
        fail ngspice "ngspice is not on PATH"
    }

    # one deck per device, process and temperature
    set runs [file join [root] build tables run]
    set folders {}
    set temp_of {}
    foreach device $devices {
        foreach process $processes {
            foreach temp $temperatures {
                set folder [file join $runs ${device}_${process}_$temp]
                prepare $folder [deck $device $process $temp $library out.txt]
                lappend folders $folder
                dict set temp_of $folder $temp
            }
        }
    }

    set rows {}
    run_decks $folders $jobs [list apply {{temps folder status} {
        piloop::tables::collect [dict get $temps $folder] $folder $status
    }} $temp_of]

    # nothing is written unless every deck gave its rows
    file mkdir $out
    set files {}
    foreach device $devices {
        foreach process $processes {
            set path [file join $out ${device}_$process.csv]
            set channel [open $path w]
            fconfigure $channel -translation lf
            puts $channel [title $device $process]
            puts $channel [join $columns ,]
            foreach temp [lsort -real $temperatures] {
                puts $channel [join [dict get $rows [file join $runs ${device}_${process}_$temp]] \n]
            }
            close $channel
            dict unset cache [file normalize $path]
            lappend files $path
        }
    }
    set rows {}
    return $files
}

# reading

proc piloop::tables::load {device process} {
    variable devices
    variable processes
    variable columns
    variable cache

    if {$device ni $devices} {
        refuse device "unknown device $device, the tables hold [join $devices { and }]"
    }
    if {$process ni $processes} {
        refuse process "unknown process $process, the tables hold [join $processes {, }]"
    }
    set path [file normalize [file join [folder] ${device}_$process.csv]]
    if {[dict exists $cache $path]} {
        return [dict get $cache $path]
    }
    if {![file isfile $path]} {
        refuse file "no table of $device $process, $path not found"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    set lines [split $text \n]

    set first [lindex $lines 0]
    if {![string match "# *" $first] || [string first "sky130_fd_pr__$device, process $process," $first] < 0} {
        refuse file "$path line 1 is not the title of a sky130_fd_pr__$device table of process $process"
    }
    if {[lindex $lines 1] ne [join $columns ,]} {
        refuse file "$path line 2 is not the header [join $columns ,]"
    }
    if {[llength $lines] < 3} {
        refuse file "$path holds no rows"
    }

    set cells {}
    set temps {}
    set starts {}
    set previous {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != [llength $columns]} {
            refuse file "$path line $number holds [llength $fields] fields, [llength $columns] expected"
        }
        foreach name $columns field $fields {
            if {!([number $field] || ($name eq "vdsat" && $field eq {}))} {
                refuse file "$path line $number: $name '$field' is not a number"
            }
        }
        lassign $fields temp length vgs
        if {$previous ne {}} {
            lassign $previous last_temp last_length last_vgs
            if {$temp < $last_temp
                    || ($temp == $last_temp && $length < $last_length)
                    || ($temp == $last_temp && $length == $last_length && $vgs <= $last_vgs)} {
                refuse file "$path line $number: row at $temp C, L $length, vgs $vgs is out of order"
            }
        }
        set previous $fields
        if {$temp ni $temps} {
            lappend temps $temp
        }
        if {![dict exists $starts [list $temp $length]]} {
            dict set starts [list $temp $length] $number
        }
        foreach name [lrange $columns 2 end] field [lrange $fields 2 end] {
            dict lappend cells [list $temp $length $name] $field
        }
    }

    # blocks of columns by temperature and length
    set table [dict create path $path device $device process $process temps $temps blocks {}]
    dict for {block number} $starts {
        lassign $block temp length
        if {[llength [dict get $cells [list $temp $length vgs]]] < 2} {
            refuse file "$path line $number: block at $temp C, L $length holds one row"
        }
        foreach name [lrange $columns 2 end] {
            dict set table blocks $temp $length $name [dict get $cells [list $temp $length $name]]
        }
    }
    dict set cache $path $table
    return $table
}

# lookup

proc piloop::tables::label {value} {
    format %.4g $value
}

# blocks and weights for a temperature and length, interpolated in ln(L)
proc piloop::tables::place {device process temp length} {
    set table [load $device $process]
    if {![number $temp]} {
        refuse temp "temperature '$temp' is not a number"
    }
    set found {}
    foreach candidate [dict get $table temps] {
        if {abs($candidate - $temp) <= 1e-9 * max(1.0, abs($candidate))} {
            set found $candidate
        }
    }
    if {$found eq {}} {
        refuse temp "temperature [label $temp] C not in $device $process, which holds [join [dict get $table temps]] C"
    }
    set blocks [dict get $table blocks $found]
    set lengths [lsort -real [dict keys $blocks]]
    if {![number $length] || $length <= 0} {
        refuse l "L '$length' is not a positive number"
    }
    set shortest [lindex $lengths 0]
    set longest [lindex $lengths end]
    if {$length < $shortest * (1 - 1e-9) || $length > $longest * (1 + 1e-9)} {
        refuse l "L [label $length] um outside [label $shortest] to [label $longest] at $device $process [label $temp] C"
    }
    foreach candidate $lengths {
        if {abs($candidate - $length) <= 1e-9 * $candidate} {
            return [list [list [dict get $blocks $candidate] 1.0]]
        }
    }
    foreach lower [lrange $lengths 0 end-1] upper [lrange $lengths 1 end] {
        if {$length > $lower && $length < $upper} {
            set weight [expr {log($length / double($lower)) / log($upper / double($lower))}]
            return [list [list [dict get $blocks $lower] [expr {1.0 - $weight}]] [list [dict get $blocks $upper] $weight]]
        }
    }
}

# rows searched for a key: above the gm/Id peak for gm_id, else all
proc piloop::tables::span {block key} {
    set values [dict get $block $key]
    set first 0
    if {$key eq "gm_id"} {
        set peak [lindex $values 0]
        set index 0
        foreach value $values {
            if {$value > $peak} {
                set peak $value
                set first $index
            }
            incr index
        }
    }
    list $first [expr {[llength $values] - 1}]
}

proc piloop::tables::range {block key} {
    lassign [span $block $key] first last
    set values [lrange [dict get $block $key] $first $last]
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

proc piloop::tables::key_unit {key} {
    variable units
    if {![dict exists $units $key]} {
        refuse key "key '$key' is none of [join [dict keys $units] {, }]"
    }
    dict get $units $key
}

proc piloop::tables::bounds {device process temp length key} {
    key_unit $key
    set low -Inf
    set high Inf
    foreach part [place $device $process $temp $length] {
        lassign [range [lindex $part 0] $key] least greatest
        set low [expr {max($low, $least)}]
        set high [expr {min($high, $greatest)}]
    }
    list $low $high
}

proc piloop::tables::row {block index} {
    set result {}
    foreach name {vgs id_w gm_id gds_id vdsat} {
        set value [lindex [dict get $block $name] $index]
        dict set result $name [expr {$value eq {} ? {} : double($value)}]
    }
    return $result
}

# one block, linear in the key between the two rows that bracket value
proc piloop::tables::within {block key value} {
    lassign [span $block $key] first last
    set values [dict get $block $key]
    for {set index $first} {$index < $last} {incr index} {
        set lower [lindex $values $index]
        set upper [lindex $values $index+1]
        if {$value < min($lower, $upper) || $value > max($lower, $upper)} {
            continue
        }
        if {$value == $lower} {
            return [row $block $index]
        }
        if {$value == $upper} {
            return [row $block [expr {$index + 1}]]
        }
        set fraction [expr {($value - $lower) / double($upper - $lower)}]
        set before [row $block $index]
        set after [row $block [expr {$index + 1}]]
        set result {}
        foreach name {vgs id_w gm_id gds_id vdsat} {
            set a [dict get $before $name]
            set b [dict get $after $name]
            if {$a eq {} || $b eq {}} {
                dict set result $name {}
            } else {
                dict set result $name [expr {$a + $fraction * ($b - $a)}]
            }
        }
        return $result
    }
    return {}
}

proc piloop::tables::at {device process temp length key value} {
    set unit [key_unit $key]
    set parts [place $device $process $temp $length]
    if {![number $value]} {
        refuse $key "$key '$value' is not a number"
    }
    lassign [bounds $device $process $temp $length $key] low high
    if {$value < $low || $value > $high} {
        refuse $key "$key [format %.6g $value] $unit outside [label $low] to [label $high] at $device $process [label $temp] C L [label $length]"
    }

    set result {}
    foreach part $parts {
        lassign $part block weight
        set point [within $block $key $value]
        if {$point eq {}} {
            refuse $key "$key [format %.6g $value] $unit not found at $device $process [label $temp] C L [label $length]"
        }
        foreach name {vgs id_w gm_id gds_id vdsat} {
            set share [dict get $point $name]
            if {[dict exists $result $name] && [dict get $result $name] eq {}} {
                continue
            }
            if {$share eq {}} {
                dict set result $name {}
            } elseif {[dict exists $result $name]} {
                dict set result $name [expr {[dict get $result $name] + $weight * $share}]
            } else {
                dict set result $name [expr {$weight * $share}]
            }
        }
    }
    return $result
}
