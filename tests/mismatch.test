source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $root tests cases mismatch]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] $message]
    }
    return [list accepted $message]
}

proc sigma_or_refusal {args} {
    if {[catch {piloop::mismatch::sigma {*}$args} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 2] $message]
    }
    return accepted
}

piloop::mismatch::load [file join $cases small.csv]

# small.csv holds A = 4 + [w=40] + 2 [l=4] + 0.5 [id_w=0.4] for nfet_01v8
# at w 20, l 1.5, id_w 0.2 the fractions in ln are 0.5, ln 1.5 / ln 4 = 0.29248 and 0.5
# A = 4 + 0.5 + 0.58496 + 0.25 = 5.33496, sigma = A / sqrt(30) = 0.97403 %
test mismatch-1 {interpolated nfet sigma against the hand value} {
    relative [piloop::mismatch::sigma nfet_01v8 20 1.5 0.2] 0.97403 1e-4
} 1

# pfet rows are listed in falling order, A = 6 + 0.5 [w=40] + [l=4] + 2 [id_w=0.4]
# A = 6 + 0.25 + 0.29248 + 1 = 7.54248, sigma = A / sqrt(30) = 1.37706 %
test mismatch-2 {interpolated pfet sigma from rows in falling order} {
    relative [piloop::mismatch::sigma pfet_01v8 20 1.5 0.2] 1.37706 1e-4
} 1

test mismatch-3 {grid point returns its row} {
    relative [piloop::mismatch::sigma nfet_01v8 40 4 0.1] 0.5533985905 1e-9
} 1

test mismatch-4 {one device is the pair over sqrt 2} {
    relative [piloop::mismatch::device_sigma nfet_01v8 20 1.5 0.2] [expr {0.97403 / sqrt(2)}] 1e-4
} 1

# edges, a case on each side
test edge-1 {W at the low edge} {sigma_or_refusal nfet_01v8 10 2 0.2} accepted
test edge-2 {W just below the grid} {sigma_or_refusal nfet_01v8 9.99 2 0.2} \
    {{PILOOP REFUSED W} {W: 9.99 um lies outside the table's 10 to 40 um}}
test edge-3 {W at the high edge} {sigma_or_refusal nfet_01v8 40 2 0.2} accepted
test edge-4 {W just above the grid} {sigma_or_refusal nfet_01v8 40.01 2 0.2} \
    {{PILOOP REFUSED W} {W: 40.01 um lies outside the table's 10 to 40 um}}
test edge-5 {L at the low edge} {sigma_or_refusal pfet_01v8 20 1 0.2} accepted
test edge-6 {L just below the grid} {sigma_or_refusal pfet_01v8 20 0.99 0.2} \
    {{PILOOP REFUSED L} {L: 0.99 um lies outside the table's 1 to 4 um}}
test edge-7 {L at the high edge} {sigma_or_refusal pfet_01v8 20 4 0.2} accepted
test edge-8 {L just above the grid} {sigma_or_refusal pfet_01v8 20 4.01 0.2} \
    {{PILOOP REFUSED L} {L: 4.01 um lies outside the table's 1 to 4 um}}
test edge-9 {ID_W at the low edge} {sigma_or_refusal nfet_01v8 20 2 0.1} accepted
test edge-10 {ID_W just below the grid} {sigma_or_refusal nfet_01v8 20 2 0.099} \
    {{PILOOP REFUSED ID_W} {ID_W: 0.099 uA/um lies outside the table's 0.1 to 0.4 uA/um}}
test edge-11 {ID_W at the high edge} {sigma_or_refusal nfet_01v8 20 2 0.4} accepted
test edge-12 {ID_W just above the grid} {sigma_or_refusal nfet_01v8 20 2 0.401} \
    {{PILOOP REFUSED ID_W} {ID_W: 0.401 uA/um lies outside the table's 0.1 to 0.4 uA/um}}
test edge-13 {W that is no number} {sigma_or_refusal nfet_01v8 wide 2 0.2} \
    {{PILOOP REFUSED W} {W: wide um lies outside the table's 10 to 40 um}}

test device-1 {unknown device} {sigma_or_refusal nfet_01v8_lvt 20 2 0.2} \
    {{PILOOP REFUSED device} {device: unknown device 'nfet_01v8_lvt', the table holds nfet_01v8 and pfet_01v8}}

# table files
test table-1 {a garbled number is named by file and line} {
    refusal {piloop::mismatch::load [file join $cases garbled_number.csv]}
} [list {PILOOP REFUSED} "table: [file join $cases garbled_number.csv] line 7 is garbled, '1.2x' is not a positive number"]

test table-2 {a short line is named by file and line} {
    refusal {piloop::mismatch::load [file join $cases garbled_fields.csv]}
} [list {PILOOP REFUSED} "table: [file join $cases garbled_fields.csv] line 10 is garbled, 5 fields instead of 6"]

test table-3 {a missing file is refused} {
    refusal {piloop::mismatch::load [file join $cases absent.csv]}
} [list {PILOOP REFUSED} "table: cannot read [file join $cases absent.csv]"]

test table-4 {a refused file leaves the loaded table in place} {
    relative [piloop::mismatch::sigma nfet_01v8 40 4 0.1] 0.5533985905 1e-9
} 1

# kit
test kit-1 {a missing kit is refused by name and path} -setup {
    set saved [array get env PDK]
    set env(PDK) nokit
    set out [file join [temporaryDirectory] mismatch_out]
} -body {
    lassign [refusal {piloop::mismatch::generate $out 2}] code message
    list $code [string match "PDK: kit nokit is missing, */nokit/libs.tech/combined holds no *" $message] \
        [glob -nocomplain -directory $out *]
} -cleanup {
    unset env(PDK)
    array set env $saved
    file delete -force $out
} -result {{PILOOP REFUSED} 1 {}}

# finished decks, put together from a log and an ascii raw file of the operating point
set scratch [file join [tcltest::temporaryDirectory] piloop_mismatch_[pid]]

# raw text with the named currents and the values given, fewer values than names for a truncated file
proc raw_text {names values} {
    set lines [list "Title: * current mismatch of device pairs for piloop tables --mismatch, seed 1" \
        "Plotname: Operating Point" "Flags: real" "No. Variables: [llength $names]" "No. Points: 1" "Variables:"]
    set index 0
    foreach name $names {
        lappend lines "\t$index\t$name\tcurrent"
        incr index
    }
    lappend lines "Values:"
    set lead " 0"
    foreach value $values {
        lappend lines "$lead\t$value"
        set lead ""
    }
    join $lines \n
}
set four {i(va0) i(vb0) i(va1) i(vb1)}
set raws [dict create \
    four [raw_text $four {4.500937613519107e-07 4.514177531778074e-07 4.685121805583781e-07 4.677586791304589e-07}] \
    three [raw_text [lrange $four 0 2] {4.500937613519107e-07 4.514177531778074e-07 4.685121805583781e-07}] \
    truncated [raw_text $four {4.500937613519107e-07 4.514177531778074e-07 4.685121805583781e-07}] \
    negative [raw_text $four {4.500937613519107e-07 4.514177531778074e-07 -4.685121805583781e-07 4.677586791304589e-07}]]

proc deck_with {log raw} {
    set folder [file join $::scratch mismatch_deck]
    file delete -force $folder
    file mkdir $folder
    if {$log ne {}} {
        file copy [file join $::cases $log] [file join $folder run.log]
    }
    if {$raw ne {}} {
        set channel [open [file join $folder mismatch.raw] w]
        puts $channel [dict get $::raws $raw]
        close $channel
    }
    return $folder
}

proc deck_or_failure {status log raw} {
    set folder [deck_with $log $raw]
    if {[catch {piloop::mismatch::deck_result $folder $status 4} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] [string map [list $folder DECK] $message]]
    }
    return [dict size $message]
}

test deck-1 {a clean deck gives its currents} {deck_or_failure 0 clean_log.txt four} 4
test deck-2 {a nonzero exit fails} {deck_or_failure {exit status 1} clean_log.txt four} \
    {{PILOOP FAILED} {mismatch deck mismatch_deck: ngspice ended with exit status 1, see DECK/run.log}}
test deck-3 {an error line in the log fails} {deck_or_failure 0 error_log.txt four} \
    {{PILOOP FAILED} {mismatch deck mismatch_deck: run.log line 7: Error: no such vector i(va7)}}
test deck-4 {a missing output fails} {deck_or_failure 0 clean_log.txt {}} \
    {{PILOOP FAILED} {mismatch deck mismatch_deck: no output, mismatch.raw is missing}}
test deck-5 {a wrong count fails} {deck_or_failure 0 clean_log.txt three} \
    {{PILOOP FAILED} {mismatch deck mismatch_deck: mismatch.raw holds 3 currents, 4 expected}}
test deck-6 {a truncated output fails} {deck_or_failure 0 clean_log.txt truncated} \
    {{PILOOP FAILED} {mismatch deck mismatch_deck: mismatch.raw is garbled, 4 variables but 3 values}}
test deck-7 {a current of the wrong sign fails} {deck_or_failure 0 clean_log.txt negative} \
    {{PILOOP FAILED} {mismatch deck mismatch_deck: i(va1) is '-4.685121805583781e-07', not a positive current}}
test deck-8 {a missing log fails} {deck_or_failure 0 {} four} \
    {{PILOOP FAILED} {mismatch deck mismatch_deck: run.log is missing}}
file delete -force $scratch

# spread of the pair differences, in %
test spread-1 {sample deviation about the mean} {
    relative [piloop::mismatch::spread {0.01 -0.01 0.03 -0.03}] [expr {100 * sqrt(0.002 / 3)}] 1e-12
} 1

cleanupTests
