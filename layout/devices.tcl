namespace eval devices {}

# subcircuit of a spice file as a dict: ports, devices (kit transistors keyed
# by instance name with type, d g s b, w l m in um) and cells (other
# instances with their nets and cell name)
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
        } else {
            dict set cells $first [dict create cell $model nets $nets]
        }
    }
    if {!$found} {
        error "devices: no subcircuit $cell in $file"
    }
    if {[dict size $devices] > 0} {
        set devices [sized $devices [file join [file dirname $file] sizes.txt] [string tolower $cell]]
    }
    dict create ports $ports devices $devices cells $cells
}

# w, l and m of every transistor from the sizes file that piloop netlist writes with the netlists
proc devices::sized {devices file cell} {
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
            error "devices: $file:$number is not 'cell instance device w l m'"
        }
        lassign $line owner name type w l m
        if {![string is double -strict $w] || ![string is double -strict $l] || ![string is integer -strict $m] || $m < 1} {
            error "devices: $file:$number has a size that is not a number"
        }
        if {$owner eq $cell} {
            dict set sizes $name [list $type $w $l $m]
        }
    }

    foreach name [dict keys $devices] {
        if {![dict exists $sizes $name]} {
            error "devices: $name of $cell has no size in $file"
        }
        lassign [dict get $sizes $name] type w l m
        if {$type ne [dict get $devices $name type]} {
            error "devices: $name of $cell is [dict get $devices $name type] in the netlist and $type in $file"
        }
        dict set devices $name w [expr {double($w)}]
        dict set devices $name l [expr {double($l)}]
        dict set devices $name m $m
        dict unset sizes $name
    }
    if {[dict size $sizes] > 0} {
        error "devices: $file sizes [join [dict keys $sizes] {, }] that $cell does not hold"
    }
    return $devices
}
