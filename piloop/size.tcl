namespace eval piloop::size {
    namespace import ::piloop::format::eng ::piloop::format::fixed
    variable min_margin 35.0
}

# operating points of the range: {N gain_factor}, the nominal point first
proc piloop::size::points {spec} {
    dict with spec {}
    set points [list [list $N 1.0]]
    foreach divide [list $N_min $N_max] {
        foreach factor [list $gain_low $gain_high] {
            set point [list $divide $factor]
            if {$point ni $points} {
                lappend points $point
            }
        }
    }
    return $points
}

# loop figures of one filter at the nominal point and over the range
proc piloop::size::evaluate {spec R2 C C1} {
    dict with spec {}
    set gain [expr {$Ip * $Kvco}]
    set nominal [piloop::loop::figures $R2 $C $C1 $N $gain $fref]
    set range {}
    foreach point [points $spec] {
        lassign $point divide factor
        set figures [piloop::loop::figures $R2 $C $C1 $divide [expr {$gain * $factor}] $fref]
        lappend range [dict merge $figures [dict create N $divide factor $factor]]
    }
    dict create nominal $nominal range $range
}

proc piloop::size::least_margin {range} {
    set worst {}
    foreach figures $range {
        if {$worst eq {} || [margin_below [dict get $figures dt_margin] [dict get $worst dt_margin]]} {
            set worst $figures
        }
    }
    return $worst
}

# an empty margin means no crossover below fref/2 and counts as the least
proc piloop::size::margin_below {a b} {
    if {$a eq {}} {
        return [expr {$b ne {}}]
    }
    if {$b eq {}} {
        return 0
    }
    expr {$a < $b}
}

proc piloop::size::greatest {range key} {
    set worst {}
    foreach figures $range {
        if {$worst eq {} || [dict get $figures $key] > [dict get $worst $key]} {
            set worst $figures
        }
    }
    return $worst
}

proc piloop::size::least {range key} {
    set worst {}
    foreach figures $range {
        if {$worst eq {} || [dict get $figures $key] < [dict get $worst $key]} {
            set worst $figures
        }
    }
    return $worst
}

proc piloop::size::point_text {figures} {
    format "N = %d, Ip*Kvco x %.2f" [dict get $figures N] [dict get $figures factor]
}

# discrete-time stability and margin over the range
proc piloop::size::judge {evaluation what} {
    variable min_margin
    set range [dict get $evaluation range]
    set unstable [greatest $range pole_radius]
    if {[dict get $unstable pole_radius] >= 1.0} {
        piloop::spec::refuse fn [format "%s closed loop has a discrete-time pole at |z| = %.4f at %s" \
            $what [dict get $unstable pole_radius] [point_text $unstable]]
    }
    set worst [least_margin $range]
    set margin [dict get $worst dt_margin]
    if {$margin eq {}} {
        piloop::spec::refuse fn [format "%s loop gain stays above 1 up to fref/2 at %s" $what [point_text $worst]]
    }
    if {$margin < $min_margin} {
        piloop::spec::refuse fn [format "%s discrete-time phase margin %.2f deg at %s is under %.0f deg" \
            $what $margin [point_text $worst] $min_margin]
    }
}

# the whole sizing: checked inputs in, every figure out, refused before anything is printed
proc piloop::size::run {values} {
    set spec [piloop::spec::check $values]
    dict with spec {}

    set filter [piloop::loop::filter $N $Kvco $Ip $fn $zeta $c_over_c1]
    set sized [evaluate $spec [dict get $filter R2] [dict get $filter C] [dict get $filter C1]]
    judge $sized sized

    if {[catch {piloop::devices::map [dict get $filter R2] [dict get $filter C] [dict get $filter C1] \
            $c_cm $c_sense $r2_segments $c1_units} devices]} {
        piloop::spec::refuse {*}$devices
    }
    set mapped [evaluate $spec [dict get $devices R2] [dict get $devices C] [dict get $devices C1]]
    judge $mapped mapped

    dict set filter C1_drawn [expr {[dict get $filter C1] - 0.5 * $c_cm - 0.5 * $c_sense}]
    dict create spec $spec filter $filter devices $devices sized $sized mapped $mapped
}

proc piloop::size::report {result {title {}}} {
    dict with result {}
    set rows {{Figure Sized Mapped}}

    foreach {label key unit} {
        C C F
        R2 R2 Ohm
        "C1, total differential" C1 F
        "C1, drawn floating" C1_drawn F
    } {
        lappend rows [list $label [eng [dict get $filter $key] $unit] [eng [dict get $devices $key] $unit]]
    }

    set s [dict get $sized nominal]
    set m [dict get $mapped nominal]
    foreach {label key unit} {
        Zero zero Hz
        "Third pole" pole Hz
        Crossover crossover Hz
    } {
        lappend rows [list $label [eng [dict get $s $key] $unit] [eng [dict get $m $key] $unit]]
    }
    foreach {label key} {
        "Phase margin, continuous" margin
        "Sampling lag at crossover" lag
        "Phase margin less sampling lag" margin_lag
        "Phase margin, discrete time" dt_margin
    } {
        lappend rows [list $label [fixed [dict get $s $key] 1 deg] [fixed [dict get $m $key] 1 deg]]
    }
    lappend rows [list "Largest closed-loop pole, |z|" \
        [fixed [dict get $s pole_radius] 3] [fixed [dict get $m pole_radius] 3]]
    lappend rows [list "Settling to 0.1 %, N step of one" \
        "[eng [dict get $s settling] s] [dict get $s settling_direction]" \
        "[eng [dict get $m settling] s] [dict get $m settling_direction]"]
    lappend rows [list "Ripple per 10 nA of leak" [eng [dict get $s ripple_10na] V 3] [eng [dict get $m ripple_10na] V 3]]

    set spec_n [dict get $spec N]
    if {[llength [dict get $sized range]] > 1} {
        foreach {label pick key format} {
            "Worst settling over the range" greatest settling {eng %s s}
            "Largest sampling lag over the range" greatest lag {fixed %s 1 deg}
            "Least discrete-time margin over the range" least dt_margin {fixed %s 1 deg}
        } {
            set cells [list $label]
            foreach evaluation [list $sized $mapped] {
                set worst [$pick [dict get $evaluation range] $key]
                set value [dict get $worst $key]
                set text [string map [list %s $value] $format]
                lappend cells "[{*}$text] at N = [dict get $worst N], x[format %.2f [dict get $worst factor]]"
            }
            lappend rows $cells
        }
    }

    lappend rows [list "R2 segments, res_xhigh_po_0p35" - \
        [format "%d x l = %.3f um in series" [dict get $devices r2_segments] [dict get $devices r2_length]]]
    lappend rows [list "MiM unit, cap_mim_m3_1" - \
        [format "%.3f x %.3f um, %s" [dict get $devices unit_side] [dict get $devices unit_side] [eng [dict get $devices unit] F]]]
    lappend rows [list "C units" - [dict get $devices c_units]]
    lappend rows [list "C1 units" - [dict get $devices c1_units]]

    set text {}
    if {$title ne {}} {
        append text $title \n\n
    }
    append text [piloop::format::table $rows]
}
