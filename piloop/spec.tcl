namespace eval piloop::spec {
    variable required {fref N Kvco Ip fn zeta}
    variable defaults {
        c_over_c1 10
        c_cm 2e-12
        c_sense 0.2e-12
        r2_segments 4
        c1_units 4
        gain_low 1
        gain_high 1
    }
    # N_min and N_max default to N
    variable optional {c_over_c1 c_cm c_sense r2_segments c1_units N_min N_max gain_low gain_high}
    variable whole {N N_min N_max r2_segments c1_units}

    # read by piloop netlist, with defaults in piloop/pump.tcl
    variable pump {source_edge cascode_edge up_margin sink_edge sink_cascode_edge dn_margin
        stack_voltage mismatch_limit}
}

proc piloop::spec::refuse {input message} {
    return -code error -errorcode [list PILOOP REFUSED $input] "$input: $message"
}

# a SPEC is a Tcl file of set lines, read in a safe interpreter that knows only set
proc piloop::spec::read_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        refuse spec "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set interp [interp create -safe]
    set preset [interp eval $interp {info vars}]
    foreach command [interp eval $interp {info commands}] {
        if {$command ne "set"} {
            interp hide $interp $command
        }
    }
    if {[catch {interp eval $interp $text} message options]} {
        set line [expr {[dict exists $options -errorline] ? [dict get $options -errorline] : "?"}]
        if {![info complete $text]} {
            set line [incomplete_line $text]
        }
        interp delete $interp
        refuse spec "$path is garbled near line $line ($message)"
    }

    set values [dict create]
    foreach name [lsort [interp invokehidden $interp info vars]] {
        if {$name in $preset} {
            continue
        }
        if {[catch {interp eval $interp [list set $name]} value]} {
            interp delete $interp
            refuse spec "$path is garbled, $name is not a plain value"
        }
        dict set values $name $value
    }
    interp delete $interp
    return $values
}

# first line of the command that never closes
proc piloop::spec::incomplete_line {text} {
    set start 1
    set buffer {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$buffer eq {}} {
            set start $number
        }
        append buffer $line \n
        if {[info complete $buffer]} {
            set buffer {}
        }
    }
    return $start
}

proc piloop::spec::number {name text} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} value]} {
        refuse $name "'$text' is not a number"
    }
    if {abs($value) == Inf} {
        refuse $name "'$text' is not finite"
    }
    if {$value <= 0} {
        refuse $name "'$text' is not positive"
    }
    return $value
}

# every input named, finite and positive, with the defaults filled in
proc piloop::spec::check {values} {
    variable required
    variable defaults
    variable optional
    variable whole
    variable pump

    foreach name [dict keys $values] {
        if {$name in $pump} {
            dict unset values $name
            continue
        }
        if {$name ni $required && $name ni $optional} {
            refuse $name "unknown input"
        }
    }
    foreach name $required {
        if {![dict exists $values $name]} {
            refuse $name "missing"
        }
    }
    set values [dict merge $defaults $values]
    foreach name {N_min N_max} {
        if {![dict exists $values $name]} {
            dict set values $name [dict get $values N]
        }
    }

    set checked [dict create]
    foreach name [concat $required $optional] {
        set value [number $name [dict get $values $name]]
        if {$name in $whole} {
            if {$value != floor($value)} {
                refuse $name "'[dict get $values $name]' is not a whole number"
            }
            set value [expr {entier($value)}]
        }
        dict set checked $name $value
    }

    dict with checked {}
    if {$c_over_c1 <= 1} {
        refuse c_over_c1 "C/C1 of $c_over_c1 must be above 1"
    }
    if {$c1_units % 2} {
        refuse c1_units "$c1_units is odd, each capacitor is drawn as two anti-parallel halves"
    }
    if {$N_min > $N} {
        refuse N_min "$N_min is above N = $N"
    }
    if {$N_max < $N} {
        refuse N_max "$N_max is below N = $N"
    }
    if {$gain_low > 1} {
        refuse gain_low "$gain_low is above 1"
    }
    if {$gain_high < 1} {
        refuse gain_high "$gain_high is below 1"
    }
    return $checked
}
