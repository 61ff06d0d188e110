source [file join [file dirname [file normalize [info script]]] common.tcl]

# hand calculation of the default design, to the precision of its table
set result [default_result]
set filter [dict get $result filter]
set nominal [dict get $result sized nominal]

test loop-hand-1 {C} {near [dict get $filter C] 15.8e-12 0.05e-12} 1
test loop-hand-2 {R2} {near [dict get $filter R2] 50.3e3 0.05e3} 1
test loop-hand-3 {C1} {near [dict get $filter C1] 1.58e-12 0.005e-12} 1
test loop-hand-4 {zero} {near [dict get $nominal zero] 200e3 0.5e3} 1
test loop-hand-5 {third pole} {near [dict get $nominal pole] 2.20e6 0.005e6} 1
test loop-hand-6 {crossover} {near [dict get $nominal crossover] 718e3 0.5e3} 1
test loop-hand-7 {phase margin} {near [dict get $nominal margin] 56 0.5} 1
test loop-hand-8 {sampling lag at N = 50} {near [dict get $nominal lag] 13 0.5} 1
test loop-hand-9 {settling} {near [dict get $nominal settling] 1.60e-6 0.005e-6} 1
test loop-hand-10 {ripple per 10 nA} {near [dict get $nominal ripple_10na] 0.63e-3 0.005e-3} 1

test loop-hand-11 {sampling lag at N = 40} {
    set figures [piloop::loop::figures [dict get $filter R2] [dict get $filter C] [dict get $filter C1] 40 5000.0 10e6]
    near [dict get $figures lag] 17 0.5
} 1

test loop-hand-14 {sampling lag at N = 40 with Ip*Kvco 10 % high} {
    set worst [piloop::size::greatest [dict get $result sized range] lag]
    list [dict get $worst N] [dict get $worst factor] [near [dict get $worst lag] 17 0.5]
} {40 1.1 1}

test loop-hand-12 {settling at N = 60 with Ip*Kvco 10 % low} {
    set worst [piloop::size::greatest [dict get $result sized range] settling]
    list [dict get $worst N] [dict get $worst factor] [near [dict get $worst settling] 1.84e-6 0.005e-6]
} {60 0.9 1}

test loop-hand-13 {up is the worse direction, because its band is wider but its loop is slower} {
    dict get $nominal settling_direction
} up

# cubic roots
proc sorted_roots {b c d} {
    set roots {}
    foreach root [piloop::loop::cubic_roots $b $c $d] {
        lappend roots [list [format %.6f [lindex $root 0]] [format %.6f [lindex $root 1]]]
    }
    lsort $roots
}

test cubic-1 {three real roots} {
    sorted_roots -6 11 -6
} {{1.000000 0.000000} {2.000000 0.000000} {3.000000 0.000000}}

test cubic-2 {a complex pair} {
    sorted_roots 3 7 5
} {{-1.000000 -2.000000} {-1.000000 0.000000} {-1.000000 2.000000}}

test cubic-3 {a repeated pair is returned twice} {
    sorted_roots 4 5 2
} {{-1.000000 0.000000} {-1.000000 0.000000} {-2.000000 0.000000}}

test step-1 {the step error starts at minus one} {
    set k [piloop::loop::constants 50e3 15.8e-12 1.58e-12 50 5000.0]
    dict with k {}
    near [piloop::loop::step_error [piloop::loop::step_terms $K $tz $tp] 0.0] -1.0 1e-9
} 1

test step-2 {a repeated closed-loop pole still settles} {
    set a 1e6
    set b 2e6
    set tp [expr {1.0 / (2 * $a + $b)}]
    set K [expr {$tp * $a * $a * $b}]
    set tz [expr {$tp * ($a * $a + 2 * $a * $b) / $K}]
    set time [piloop::loop::settling_time $K $tz $tp 0.05]
    expr {$time > 1e-6 && $time < 10e-6}
} 1

# worst pickers, unequal values in both orders
test worst-1 {worse settling second} {
    dict get [piloop::loop::worst_settling {direction up time 1.0} {direction down time 2.0}] direction
} down

test worst-2 {worse settling first} {
    dict get [piloop::loop::worst_settling {direction up time 2.0} {direction down time 1.0}] direction
} up

test worst-3 {least margin, the lower second} {
    dict get [piloop::size::least_margin {{N 40 dt_margin 50} {N 60 dt_margin 40}}] N
} 60

test worst-4 {least margin, the lower first} {
    dict get [piloop::size::least_margin {{N 40 dt_margin 40} {N 60 dt_margin 50}}] N
} 40

test worst-5 {a missing margin counts as the least} {
    list [dict get [piloop::size::least_margin {{N 40 dt_margin 40} {N 60 dt_margin {}}}] N] \
        [dict get [piloop::size::least_margin {{N 40 dt_margin {}} {N 60 dt_margin 40}}] N]
} {60 40}

test worst-6 {greatest, both orders} {
    list [dict get [piloop::size::greatest {{N 40 lag 10} {N 60 lag 12}} lag] N] \
        [dict get [piloop::size::greatest {{N 40 lag 12} {N 60 lag 10}} lag] N]
} {60 40}

test worst-7 {least, both orders} {
    list [dict get [piloop::size::least {{N 40 lag 10} {N 60 lag 12}} lag] N] \
        [dict get [piloop::size::least {{N 40 lag 12} {N 60 lag 10}} lag] N]
} {40 60}

# refusals of the discrete-time loop, a case just past each limit
proc judged {radius margin} {
    set evaluation [dict create range [list [dict create N 50 factor 1.0 pole_radius $radius dt_margin $margin]]]
    if {[catch {piloop::size::judge $evaluation sized} message options]} {
        return [list [lindex [dict get $options -errorcode] 2] $message]
    }
    return accepted
}

test judge-1 {pole just inside the unit circle} {judged 0.9999 40} accepted
test judge-2 {pole just outside the unit circle} {lindex [judged 1.0001 40] 0} fn
test judge-3 {margin just above 35 deg} {judged 0.9 35.01} accepted
test judge-4 {margin just under 35 deg} {lindex [judged 0.9 34.99] 0} fn
test judge-5 {no crossover below fref/2} {lindex [judged 0.9 {}] 0} fn

test discrete-1 {no crossover when the gain stays above 1 up to fref/2} {
    set k [piloop::loop::constants 50e3 15.8e-12 1.58e-12 50 5e6]
    dict with k {}
    piloop::loop::dt_margin $K $tz $tp 1e-7
} {}

test discrete-2 {continuous margin is the lead of the zero less the lag of the pole} {
    set k [piloop::loop::constants 50e3 15.8e-12 1.58e-12 50 5000.0]
    dict with k {}
    set w [piloop::loop::crossover $K $tz $tp]
    set hand [expr {(atan($w * $tz) - atan($w * $tp)) * 45.0 / atan(1.0)}]
    list [near [piloop::loop::gain_magnitude $K $tz $tp $w] 1.0 1e-9] [near [piloop::loop::phase_margin $tz $tp $w] $hand 1e-9]
} {1 1}

cleanupTests
