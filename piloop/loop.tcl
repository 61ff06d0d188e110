namespace eval piloop::loop {
    variable pi [expr {acos(-1.0)}]
}

# complex arithmetic on {re im} pairs
# tcllib's qcomplex divides integer operands as integers, so the few operations needed are kept here.

proc piloop::loop::cadd {a b} {
    list [expr {double([lindex $a 0]) + [lindex $b 0]}] [expr {double([lindex $a 1]) + [lindex $b 1]}]
}

proc piloop::loop::csub {a b} {
    list [expr {double([lindex $a 0]) - [lindex $b 0]}] [expr {double([lindex $a 1]) - [lindex $b 1]}]
}

proc piloop::loop::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {double($ar) * $br - double($ai) * $bi}] [expr {double($ar) * $bi + double($ai) * $br}]
}

proc piloop::loop::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {double($br) * $br + double($bi) * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc piloop::loop::cexp {a} {
    lassign $a ar ai
    set m [expr {exp($ar)}]
    list [expr {$m * cos($ai)}] [expr {$m * sin($ai)}]
}

proc piloop::loop::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc piloop::loop::cscale {a k} {
    list [expr {$k * [lindex $a 0]}] [expr {$k * [lindex $a 1]}]
}

# roots of the monic cubic x^3 + b x^2 + c x + d with real coefficients

proc piloop::loop::cubic_roots {b c d} {
    set b [expr {double($b)}]
    set c [expr {double($c)}]
    set d [expr {double($d)}]

    # real root by bisection inside the Cauchy bound, then Newton polish
    set bound [expr {1.0 + max(abs($b), abs($c), abs($d))}]
    set low [expr {-$bound}]
    set high $bound
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {0.5 * ($low + $high)}]
        if {$mid == $low || $mid == $high} break
        if {((($mid + $b) * $mid + $c) * $mid + $d) < 0} {
            set low $mid
        } else {
            set high $mid
        }
    }
    set r [expr {0.5 * ($low + $high)}]
    for {set i 0} {$i < 3} {incr i} {
        set slope [expr {(3.0 * $r + 2.0 * $b) * $r + $c}]
        if {$slope == 0} break
        set r [expr {$r - ((($r + $b) * $r + $c) * $r + $d) / $slope}]
    }

    # deflate to x^2 + p x + q
    set p [expr {$b + $r}]
    set q [expr {$c + $r * $p}]
    set disc [expr {$p * $p - 4.0 * $q}]
    if {abs($disc) <= 1e-14 * $p * $p} {
        set disc 0.0
    }
    if {$disc >= 0} {
        set root [expr {sqrt($disc)}]
        set x1 [expr {$p > 0 ? -0.5 * ($p + $root) : -0.5 * ($p - $root)}]
        set x2 [expr {$x1 != 0 ? $q / $x1 : 0.0}]
        return [list [list $r 0.0] [list $x1 0.0] [list $x2 0.0]]
    }
    set re [expr {-0.5 * $p}]
    set im [expr {0.5 * sqrt(-$disc)}]
    return [list [list $r 0.0] [list $re $im] [list $re [expr {-$im}]]]
}

# filter from the loop targets, C1 ignored as in the second-order form

proc piloop::loop::filter {N Kvco Ip fn zeta ratio} {
    variable pi
    set wn [expr {2.0 * $pi * $fn}]
    set C [expr {double($Ip) * $Kvco / ($N * $wn * $wn)}]
    set R2 [expr {2.0 * $zeta / ($wn * $C)}]
    set C1 [expr {$C / $ratio}]
    dict create C $C R2 $R2 C1 $C1
}

# open-loop constants: G(s) = K (1 + s tz) / (s^2 (1 + s tp))

proc piloop::loop::constants {R2 C C1 N gain} {
    set total [expr {double($C) + $C1}]
    dict create \
        K [expr {double($gain) / ($N * $total)}] \
        tz [expr {double($R2) * $C}] \
        tp [expr {double($R2) * $C * $C1 / $total}]
}

proc piloop::loop::crossover {K tz tp} {
    # |G| falls monotonically because tz > tp
    set low [expr {sqrt($K)}]
    set high $low
    while {[gain_magnitude $K $tz $tp $high] > 1.0} {
        set low $high
        set high [expr {2.0 * $high}]
    }
    for {set i 0} {$i < 100} {incr i} {
        set mid [expr {sqrt($low * $high)}]
        if {[gain_magnitude $K $tz $tp $mid] > 1.0} {
            set low $mid
        } else {
            set high $mid
        }
    }
    expr {sqrt($low * $high)}
}

proc piloop::loop::gain_magnitude {K tz tp w} {
    expr {$K * sqrt(1.0 + $w * $w * $tz * $tz) / ($w * $w * sqrt(1.0 + $w * $w * $tp * $tp))}
}

proc piloop::loop::phase_margin {tz tp w} {
    variable pi
    expr {(atan($w * $tz) - atan($w * $tp)) * 180.0 / $pi}
}

# discrete time
# The pump charge is an impulse at each reference edge, so the loop is the
# impulse-invariant transform of G(s): L(z) = K T (T z/(z-1)^2 + d z/(z-1) - d z/(z-a))
# with d = tz - tp and a = exp(-T/tp).

proc piloop::loop::dt_gain {K tz tp T theta} {
    set z [cexp [list 0.0 $theta]]
    set a [expr {exp(-$T / $tp)}]
    set d [expr {$tz - $tp}]
    set zm1 [csub $z {1.0 0.0}]
    set term1 [cscale [cdiv $z [cmul $zm1 $zm1]] $T]
    set term2 [cscale [cdiv $z $zm1] $d]
    set term3 [cscale [cdiv $z [csub $z [list $a 0.0]]] [expr {-$d}]]
    cscale [cadd [cadd $term1 $term2] $term3] [expr {$K * $T}]
}

proc piloop::loop::dt_poles {K tz tp T} {
    set a [expr {exp(-$T / $tp)}]
    set d [expr {($tz - $tp) * (1.0 - $a)}]
    set kt [expr {$K * $T}]
    cubic_roots \
        [expr {-(2.0 + $a) + $kt * ($T + $d)}] \
        [expr {(1.0 + 2.0 * $a) - $kt * ($T * $a + $d)}] \
        [expr {-$a}]
}

proc piloop::loop::dt_pole_radius {K tz tp T} {
    set radius 0.0
    foreach pole [dt_poles $K $tz $tp $T] {
        set radius [expr {max($radius, [cabs $pole])}]
    }
    return $radius
}

# crossover and phase margin on the unit circle, empty when |L| stays above 1 up to fref/2
proc piloop::loop::dt_margin {K tz tp T} {
    variable pi
    set start [expr {[crossover $K $tz $tp] * $T / 100.0}]
    set steps 400
    set ratio [expr {pow($pi / $start, 1.0 / $steps)}]
    set low $start
    if {[cabs [dt_gain $K $tz $tp $T $low]] <= 1.0} {
        return {}
    }
    set high {}
    for {set i 1} {$i <= $steps} {incr i} {
        set theta [expr {$i == $steps ? $pi : $start * pow($ratio, $i)}]
        if {[cabs [dt_gain $K $tz $tp $T $theta]] <= 1.0} {
            set high $theta
            break
        }
        set low $theta
    }
    if {$high eq {}} {
        return {}
    }
    for {set i 0} {$i < 80} {incr i} {
        set mid [expr {0.5 * ($low + $high)}]
        if {[cabs [dt_gain $K $tz $tp $T $mid]] > 1.0} {
            set low $mid
        } else {
            set high $mid
        }
    }
    set theta [expr {0.5 * ($low + $high)}]
    lassign [dt_gain $K $tz $tp $T $theta] re im
    set phase [expr {atan2($im, $re) * 180.0 / $pi}]
    if {$phase > 0} {
        set phase [expr {$phase - 360.0}]
    }
    dict create frequency [expr {$theta / (2.0 * $pi * $T)}] margin [expr {180.0 + $phase}]
}

# step response of the continuous closed loop K (1 + s tz) / (tp s^3 + s^2 + K tz s + K)
# Each term is {pole residue power} and adds residue t^power exp(pole t) to the error y(t) - 1.

proc piloop::loop::step_terms {K tz tp} {
    lassign [cubic_roots [expr {1.0 / $tp}] [expr {$K * $tz / $tp}] [expr {$K / $tp}]] single first second

    # two poles closer than a part in 1e4 are taken as one double pole, because
    # the residues of a near pair grow as one over their distance and cancel
    if {[cabs [csub $first $second]] > 1e-4 * [cabs $first]} {
        set terms {}
        foreach pole [list $single $first $second] {
            set numerator [cscale [cadd [cscale $pole $tz] {1.0 0.0}] $K]
            set slope [cadd [cadd [cscale [cmul $pole $pole] [expr {3.0 * $tp}]] [cscale $pole 2.0]] [list [expr {$K * $tz}] 0.0]]
            lappend terms [list $pole [cdiv $numerator [cmul $pole $slope]] 0]
        }
        return $terms
    }

    # Y(s) = 1/s + a/(s - r) + b/(s - q) + c/(s - q)^2 with D(s) = tp (s - r)(s - q)^2
    set r [lindex $single 0]
    set q [expr {0.5 * ([lindex $first 0] + [lindex $second 0])}]
    set a [expr {$K * ($tz * $r + 1.0) / ($r * $tp * ($r - $q) * ($r - $q))}]
    set c [expr {$K * ($tz * $q + 1.0) / ($q * $tp * ($q - $r))}]
    set b [expr {$K * ($tz * $q * ($q - $r) - ($tz * $q + 1.0) * (2.0 * $q - $r)) / ($tp * $q * $q * ($q - $r) * ($q - $r))}]
    list [list [list $r 0.0] [list $a 0.0] 0] [list [list $q 0.0] [list $b 0.0] 0] [list [list $q 0.0] [list $c 0.0] 1]
}

proc piloop::loop::step_error {terms t} {
    set sum 0.0
    foreach term $terms {
        lassign $term pole residue power
        lassign $pole pr pi
        lassign $residue rr ri
        set sum [expr {$sum + $t ** $power * exp($pr * $t) * ($rr * cos($pi * $t) - $ri * sin($pi * $t))}]
    }
    return $sum
}

# bounds |y(t) - 1| from above at t and every later time past the peak of any t exp(pole t) term
proc piloop::loop::step_envelope {terms t} {
    set sum 0.0
    foreach term $terms {
        lassign $term pole residue power
        set sum [expr {$sum + [cabs $residue] * $t ** $power * exp([lindex $pole 0] * $t)}]
    }
    return $sum
}

# last time the step error leaves the band +-tolerance (a fraction of the step)
proc piloop::loop::settling_time {K tz tp tolerance} {
    set terms [step_terms $K $tz $tp]

    # no crossing can follow a time where the envelope is inside the band
    set slowest -Inf
    foreach term $terms {
        set slowest [expr {max($slowest, [lindex $term 0 0])}]
    }
    set horizon [expr {1.0 / abs($slowest)}]
    while {[step_envelope $terms $horizon] >= $tolerance} {
        set horizon [expr {2.0 * $horizon}]
    }

    # sample at least ten times per time constant of the fastest pole
    set fastest 0.0
    foreach term $terms {
        set fastest [expr {max($fastest, [cabs [lindex $term 0]])}]
    }
    set steps [expr {max(500, int(ceil(10.0 * $horizon * $fastest)))}]
    set last -1
    for {set i 0} {$i <= $steps} {incr i} {
        if {abs([step_error $terms [expr {$horizon * $i / $steps}]]) >= $tolerance} {
            set last $i
        }
    }
    if {$last < 0} {
        return 0.0
    }
    set low [expr {$horizon * $last / $steps}]
    set high [expr {$horizon * ($last + 1) / $steps}]
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {0.5 * ($low + $high)}]
        if {abs([step_error $terms $mid]) >= $tolerance} {
            set low $mid
        } else {
            set high $mid
        }
    }
    expr {0.5 * ($low + $high)}
}

# settling after N steps by one, worst of the two directions
# Up runs the loop at N+1 against 0.1 % of (N+1) fref, down at N against 0.1 % of N fref.
proc piloop::loop::fsk_settling {R2 C C1 N gain} {
    set worst {}
    foreach direction {up down} divide [list [expr {$N + 1}] $N] {
        set k [constants $R2 $C $C1 $divide $gain]
        set time [settling_time [dict get $k K] [dict get $k tz] [dict get $k tp] [expr {1e-3 * $divide}]]
        set worst [worst_settling $worst [dict create direction $direction time $time]]
    }
    return $worst
}

proc piloop::loop::worst_settling {a b} {
    if {$a eq {}} {
        return $b
    }
    if {[dict get $b time] > [dict get $a time]} {
        return $b
    }
    return $a
}

# every loop figure of one filter at one operating point
proc piloop::loop::figures {R2 C C1 N gain fref} {
    variable pi
    set T [expr {1.0 / $fref}]
    set k [constants $R2 $C $C1 $N $gain]
    dict with k {}
    set wc [crossover $K $tz $tp]
    set margin [phase_margin $tz $tp $wc]
    set lag [expr {$wc * $T / 2.0 * 180.0 / $pi}]
    set discrete [dt_margin $K $tz $tp $T]
    set settling [fsk_settling $R2 $C $C1 $N $gain]
    dict create \
        zero [expr {1.0 / (2.0 * $pi * $tz)}] \
        pole [expr {1.0 / (2.0 * $pi * $tp)}] \
        crossover [expr {$wc / (2.0 * $pi)}] \
        margin $margin \
        lag $lag \
        margin_lag [expr {$margin - $lag}] \
        dt_crossover [expr {$discrete eq {} ? {} : [dict get $discrete frequency]}] \
        dt_margin [expr {$discrete eq {} ? {} : [dict get $discrete margin]}] \
        pole_radius [dt_pole_radius $K $tz $tp $T] \
        settling [dict get $settling time] \
        settling_direction [dict get $settling direction] \
        ripple_10na [expr {10e-9 * $T / $C1}]
}
