source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::root tests cases]

# each refusal names its input, prints nothing on stdout and exits 1
foreach {case input fragment} {
    refuse_ip_zero Ip "not positive"
    refuse_kvco_negative Kvco "not positive"
    refuse_fref_infinite fref "not finite"
    refuse_zeta_nan zeta "not a number"
    refuse_fn_text fn "not a number"
    refuse_n_fraction N "not a whole number"
    refuse_ratio_one c_over_c1 "must be above 1"
    refuse_c1_units_odd c1_units "odd"
    refuse_missing_ip Ip "missing"
    refuse_unknown_input Kvc0 "unknown input"
    refuse_garbled spec "garbled near line 8"
    refuse_command spec "invalid command name \"puts\""
    refuse_n_min_above N_min "above N"
    refuse_gain_high_below gain_high "below 1"
    refuse_ratio_no_c1 c_over_c1 "leaves nothing to draw"
    refuse_r2_segments_many r2_segments "shorter than 0.50 um"
    refuse_c1_units_many c1_units "outside 2 to 30 um"
    refuse_fn_past_margin fn "phase margin 34."
    refuse_fn_past_pole fn "pole at |z| = 1.0"
} {
    test refuse-$case "$case names $input" {
        lassign [run_piloop size [file join $cases $case.tcl]] status stdout stderr
        list $status $stdout [string match "piloop: refused, $input: *" $stderr] [string match "*$fragment*" $stderr]
    } {1 {} 1 1}
}

test refuse-no-file {a SPEC that does not exist} {
    lassign [run_piloop size [file join $cases no_such_spec.tcl]] status stdout stderr
    list $status $stdout [string match "piloop: refused, spec: cannot read *" $stderr]
} {1 {} 1}

foreach case {accept_fn_below_margin accept_ratio_high accept_n_decimal} {
    test $case "$case is sized" {
        lassign [run_piloop size [file join $cases $case.tcl]] status stdout stderr
        list $status [string match "*Phase margin, discrete time*" $stdout] $stderr
    } {0 1 {}}
}

test default-spec {no argument sizes the default spec} {
    lassign [run_piloop size] status stdout stderr
    list $status [regexp {\nC +15\.83 pF +15\.94 pF\n} $stdout] $stderr
} {0 1 {}}

test usage {an unknown command} {
    lindex [run_piloop resize] 0
} 2

test spec-values {the default spec reads as plain values} {
    dict get [piloop::spec::read_file [file join $::root examples fsk_transmitter.tcl]] N
} 50

cleanupTests
