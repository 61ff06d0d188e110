namespace eval devices {}

# subcircuit of a spice file as a dict: ports, devices (kit transistors keyed
# by instance name with type, d g s b, w l m in um), resistors
# (res_xhigh_po_0p35 chains keyed by base name, see devices::chains),
# capacitors (cap_mim_m3_1 keyed by instance name with top, bottom, w l
# and units) and cells (other instances with their nets and cell name)
proc devices::read {file cell} {
    set handle [open $file]
    set text [::read $handle]
    close $handle

    # continuation lines
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set ports {}
    set devices [dict create]
    set segments [dict create]
    set capacitors [dict create]
    set cells [dict create]
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set line [lindex [split $line \$] 0]
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] eq [string tolower $cell]} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "x"} {
            continue
        }
        set nets {}
        set parameters [dict create m 1]
        foreach word [lrange $words 1 end] {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                dict set parameters $key $value
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        if {[regexp {^sky130_fd_pr__([np]fet_01v8)$} $model -> type]} {
            if {[llength $nets] != 4} {
                error "devices: $first in $file has [llength $nets] nets, not 4"
            }
            lassign $nets d g s b
            foreach key {w l} {
                if {![dict exists $parameters $key]} {
                    error "devices: $first in $file has no $key"
                }
            }
            set m [dict get $parameters m]
            if {![string is integer -strict $m] || $m < 1} {
                error "devices: $first in $file has m=$m, not a whole number of fingers"
            }
            dict set devices $first [dict create type $type d $d g $g s $s b $b \
                w [expr {double([dict get $parameters w])}] \
                l [expr {double([dict get $parameters l])}] m $m]
        } elseif {$model in {sky130_fd_pr__res_xhigh_po_0p35 sky130_fd_pr__res_high_po_0p35}} {
            if {[llength $nets] != 3} {
                error "devices: $first in $file has [llength $nets] nets, not 3"
            }
            if {![regexp {^(.+)_([0-9]+)$} $first -> base number]} {
                error "devices: resistor segment $first in $file is not named base_number"
            }
            if {![dict exists $parameters l] || [dict get $parameters m] ne "1"} {
                error "devices: resistor segment $first in $file needs l and no m"
            }
            dict set segments $base [scan $number %d] [dict create name $first nets $nets \
                device [regsub {^sky130_fd_pr__} $model {}] l [expr {double([dict get $parameters l])}] \
                w [expr {[dict exists $parameters w] ? double([dict get $parameters w]) : ""}]]
        } elseif {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
            if {[llength $nets] != 2} {
                error "devices: $first in $file has [llength $nets] nets, not 2"
            }
            foreach key {w l} {
                if {![dict exists $parameters $key]} {
                    error "devices: $first in $file has no $key"
                }
            }
            set m [dict get $parameters m]
            if {![string is integer -strict $m] || $m < 1} {
                error "devices: $first in $file has m=$m, not a whole number of units"
            }
            lassign $nets top bottom
            dict set capacitors $first [dict create top $top bottom $bottom \
                w [expr {double([dict get $parameters w])}] \
                l [expr {double([dict get $parameters l])}] units $m]
        } else {
            dict set cells $first [dict create cell $model nets $nets]
        }
    }
    if {!$found} {
        error "devices: no subcircuit $cell in $file"
    }
    set resistors [chains $segments $file]
    if {[dict size $devices] + [dict size $resistors] + [dict size $capacitors] > 0} {
        lassign [sized $devices $resistors $capacitors [file join [file dirname $file] sizes.txt] [string tolower $cell]] \
            devices resistors capacitors
    }
    dict create ports $ports devices $devices resistors $resistors capacitors $capacitors cells $cells
}

# resistor segments base_1 .. base_N in series as one resistor each: segments
# (instance names in order), ends (first and last net), body, l and w of a
# segment (w empty where the netlist gives none)
proc devices::chains {segments file} {
    set resistors [dict create]
    dict for {base numbered} $segments {
        set count [dict size $numbered]
        set names {}
        set previous {}
        for {set number 1} {$number <= $count} {incr number} {
            if {![dict exists $numbered $number]} {
                error "devices: resistor $base in $file has $count segments but no ${base}_$number"
            }
            set segment [dict get $numbered $number]
            lassign [dict get $segment nets] a b body
            if {$number == 1} {
                set first $a
                set l [dict get $segment l]
                set w [dict get $segment w]
                set device [dict get $segment device]
                set common $body
            } elseif {$a ne $previous} {
                error "devices: [dict get $segment name] in $file starts on $a, not on $previous where ${base}_[expr {$number - 1}] ends"
            }
            if {[dict get $segment l] != $l || [dict get $segment w] ne $w || $body ne $common \
                    || [dict get $segment device] ne $device} {
                error "devices: [dict get $segment name] in $file differs from ${base}_1 in device, l, w or body"
            }
            lappend names [dict get $segment name]
            set previous $b
        }
        dict set resistors $base [dict create segments $names ends [list $first $previous] body $common \
            device $device l $l w $w]
    }
    return $resistors
}

# sizes of every transistor (w l m), resistor (w l segments) and capacitor
# (w l units) from the sizes file that piloop netlist writes with the
# netlists; a resistor's or capacitor's line must agree with the netlist
proc devices::sized {devices resistors capacitors file cell} {
    if {![file exists $file]} {
        error "devices: sizes file $file is missing"
    }
    set handle [open $file]
    set lines [split [::read $handle] \n]
    close $handle

    set sizes [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 6} {
            error "devices: $file:$number is not 'cell instance device w l count'"
        }
        lassign $line owner name type w l m
        if {![string is double -strict $w] || ![string is double -strict $l] || ![string is integer -strict $m] || $m < 1} {
            error "devices: $file:$number has a size that is not a number"
        }
        if {$type ni {nfet_01v8 pfet_01v8 res_xhigh_po_0p35 res_high_po_0p35 cap_mim_m3_1}} {
            error "devices: $file:$number names the device $type"
        }
        if {$owner eq $cell} {
            dict set sizes $name [list $type $w $l $m]
        }
    }

    foreach name [dict keys $devices] {
        lassign [size_of $sizes $name $cell $file] type w l m
        if {$type ne [dict get $devices $name type]} {
            error "devices: $name of $cell is [dict get $devices $name type] in the netlist and $type in $file"
        }
        dict set devices $name w [expr {double($w)}]
        dict set devices $name l [expr {double($l)}]
        dict set devices $name m $m
        dict unset sizes $name
    }
    foreach name [dict keys $resistors] {
        lassign [size_of $sizes $name $cell $file] type w l count
        set resistor [dict get $resistors $name]
        set drawn [dict get $resistor w]
        if {$type ne [dict get $resistor device] || $count != [llength [dict get $resistor segments]] \
                || $l != [dict get $resistor l] || ($drawn ne "" && $w != $drawn)} {
            error "devices: $name of $cell is [llength [dict get $resistor segments]] segments of l [dict get $resistor l] in the netlist and $type $w $l $count in $file"
        }
        dict set resistors $name w [expr {double($w)}]
        dict unset sizes $name
    }
    foreach name [dict keys $capacitors] {
        lassign [size_of $sizes $name $cell $file] type w l units
        set capacitor [dict get $capacitors $name]
        if {$type ne "cap_mim_m3_1" || $units != [dict get $capacitor units] \
                || $w != [dict get $capacitor w] || $l != [dict get $capacitor l]} {
            error "devices: $name of $cell is [dict get $capacitor units] units of [dict get $capacitor w] by [dict get $capacitor l] in the netlist and $type $w $l $units in $file"
        }
        dict unset sizes $name
    }
    if {[dict size $sizes] > 0} {
        error "devices: $file sizes [join [dict keys $sizes] {, }] that $cell does not hold"
    }
    list $devices $resistors $capacitors
}

proc devices::size_of {sizes name cell file} {
    if {![dict exists $sizes $name]} {
        error "devices: $name of $cell has no size in $file"
    }
    dict get $sizes $name
}
