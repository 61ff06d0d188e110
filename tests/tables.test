source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::root tests cases tables]

proc refusal {args} {
    if {[catch {{*}$args} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] $message]
    }
    return [list accepted $args]
}

proc point {args} {
    set result {}
    dict for {name value} [piloop::tables::at nfet_01v8 tt {*}$args] {
        lappend result $name [expr {$value eq {} ? {} : [format %.6g $value]}]
    }
    return $result
}

proc with_folder {name body} {
    set saved [piloop::tables::folder]
    piloop::tables::folder [file join $::cases $name]
    try {
        uplevel 1 $body
    } finally {
        piloop::tables::folder $saved
    }
}

# interpolation against hand values of tests/cases/tables/hand

test tables-1 {id_w halfway between two rows} {
    with_folder hand {point 27 2 id_w 2}
} {vgs 0.55 id_w 2 gm_id 20 gds_id 0.35 vdsat 0.09}

# ln(4 / 2) / ln(8 / 2) = 0.5 between L 2 and L 8
test tables-2 {L 4 halfway in ln(L) between 2 and 8} {
    with_folder hand {point 27 4 vgs 0.55}
} {vgs 0.55 id_w 1.625 gm_id 21.5 gds_id 0.21 vdsat 0.095}

# ln(sqrt(8) / 2) / ln(4) = 0.25, so id_w = 0.75 x 2 + 0.25 x 1.25
test tables-3 {L of sqrt(8) a quarter of the way in ln(L)} {
    with_folder hand {format %.6g [dict get [piloop::tables::at nfet_01v8 tt 27 [expr {sqrt(8)}] vgs 0.55] id_w]}
} 1.8125

# 22 also lies on the rising side between 0.4 and 0.5 V
test tables-4 {gm_id found above the peak only} {
    with_folder hand {point 27 2 gm_id 22}
} {vgs 0.53 id_w 1.6 gm_id 22 gds_id 0.37 vdsat 0.086}

test tables-5 {an exact row} {
    with_folder hand {point 125 8 vgs 0.6}
} {vgs 0.6 id_w 2.2 gm_id 15 gds_id 0.08 vdsat 0.12}

# edges of the L 2 block at 27 C: id_w 0.1 to 10, gm_id 6 to 25 above the peak

test edge-1 {id_w at the least} {with_folder hand {dict get [point 27 2 id_w 0.1] vgs}} 0.4
test edge-2 {id_w just below the least} {
    with_folder hand {refusal piloop::tables::at nfet_01v8 tt 27 2 id_w 0.0999}
} {{PILOOP REFUSED} {id_w 0.0999 uA/um outside 0.1 to 10 at nfet_01v8 tt 27 C L 2}}
test edge-3 {id_w at the greatest} {with_folder hand {dict get [point 27 2 id_w 10] vgs}} 0.8
test edge-4 {id_w just above the greatest} {
    with_folder hand {refusal piloop::tables::at nfet_01v8 tt 27 2 id_w 10.01}
} {{PILOOP REFUSED} {id_w 10.01 uA/um outside 0.1 to 10 at nfet_01v8 tt 27 C L 2}}
test edge-5 {gm_id at the peak} {with_folder hand {dict get [point 27 2 gm_id 25] vgs}} 0.5
test edge-6 {gm_id just above the peak} {
    with_folder hand {refusal piloop::tables::at nfet_01v8 tt 27 2 gm_id 25.01}
} {{PILOOP REFUSED} {gm_id 25.01 1/V outside 6 to 25 at nfet_01v8 tt 27 C L 2}}
test edge-7 {gm_id at the least} {with_folder hand {dict get [point 27 2 gm_id 6] vgs}} 0.8
test edge-8 {gm_id just below the least} {
    with_folder hand {refusal piloop::tables::at nfet_01v8 tt 27 2 gm_id 5.99}
} {{PILOOP REFUSED} {gm_id 5.99 1/V outside 6 to 25 at nfet_01v8 tt 27 C L 2}}
test edge-9 {L at the shortest} {with_folder hand {dict get [point 27 0.15 id_w 4] vgs}} 0.5
test edge-10 {L just under the shortest} {
    with_folder hand {refusal piloop::tables::at nfet_01v8 tt 27 0.149 id_w 4}
} {{PILOOP REFUSED} {L 0.149 um outside 0.15 to 8 at nfet_01v8 tt 27 C}}
test edge-11 {L at the longest} {with_folder hand {dict get [point 27 8 id_w 2] vgs}} 0.6
test edge-12 {L just over the longest} {
    with_folder hand {refusal piloop::tables::at nfet_01v8 tt 27 8.01 id_w 2}
} {{PILOOP REFUSED} {L 8.01 um outside 0.15 to 8 at nfet_01v8 tt 27 C}}
test edge-13 {temperature not in the table} {
    with_folder hand {refusal piloop::tables::at nfet_01v8 tt 85 2 id_w 2}
} {{PILOOP REFUSED} {temperature 85 C not in nfet_01v8 tt, which holds 27 125 C}}
test edge-14 {key that is no column to search} {
    with_folder hand {lindex [refusal piloop::tables::at nfet_01v8 tt 27 2 gds_id 0.3] 0}
} {PILOOP REFUSED}

# between lengths only the overlap of both blocks is searched, and the
# larger least and the smaller greatest come from either length
test bounds-1 {id_w at L 2} {with_folder hand {piloop::tables::bounds nfet_01v8 tt 27 2 id_w}} {0.1 10}
test bounds-2 {gm_id, least from L 0.15, greatest from L 2} {
    with_folder hand {piloop::tables::bounds nfet_01v8 tt 27 1 gm_id}
} {7 25}
test bounds-3 {gm_id, least from L 8, greatest from L 2} {
    with_folder hand {piloop::tables::bounds nfet_01v8 tt 27 4 gm_id}
} {8 25}
test bounds-4 {gm_id under the overlap between lengths} {
    with_folder hand {refusal piloop::tables::at nfet_01v8 tt 27 4 gm_id 7.5}
} {{PILOOP REFUSED} {gm_id 7.5 1/V outside 8 to 25 at nfet_01v8 tt 27 C L 4}}

# saturation edge left empty in triode
test vdsat-1 {empty on the empty row} {with_folder hand {dict get [point 27 2 vgs 0.8] vdsat}} {}
test vdsat-2 {empty between a full row and an empty one} {
    with_folder hand {dict get [point 27 2 id_w 8] vdsat}
} {}
test vdsat-3 {full on the row beside an empty one} {with_folder hand {dict get [point 27 2 vgs 0.7] vdsat}} 0.13
test vdsat-4 {empty when one length has none} {
    with_folder hand {dict get [point 27 4 vgs 0.75] vdsat}
} {}

# files
test file-1 {missing process file} {
    with_folder hand {
        lassign [refusal piloop::tables::load nfet_01v8 ss] code message
        list $code [string match "no table of nfet_01v8 ss, */hand/nfet_01v8_ss.csv not found" $message]
    }
} {{PILOOP REFUSED} 1}
test file-2 {unknown device} {
    with_folder hand {refusal piloop::tables::load nodevice tt}
} {{PILOOP REFUSED} {unknown device nodevice, the tables hold nfet_01v8 and pfet_01v8}}

proc garbled {name} {
    with_folder $name {
        lassign [refusal piloop::tables::load nfet_01v8 tt] code message
    }
    set path [file join $::cases $name nfet_01v8_tt.csv]
    list $code [string range $message [string length $path] end]
}

test file-3 {line with a field missing} {garbled fields} {{PILOOP REFUSED} { line 4 holds 6 fields, 7 expected}}
test file-4 {field that is no number} {garbled text} {{PILOOP REFUSED} { line 5: gm_id 'fifteen' is not a number}}
test file-5 {row out of order} {garbled order} {{PILOOP REFUSED} { line 5: row at 27 C, L 2, vgs 0.5 is out of order}}
test file-6 {title of another device} {garbled title} {{PILOOP REFUSED} { line 1 is not the title of a sky130_fd_pr__nfet_01v8 table of process tt}}
test file-7 {columns swapped in the header} {garbled header} {{PILOOP REFUSED} { line 2 is not the header temp,l,vgs,id_w,gm_id,gds_id,vdsat}}
test file-8 {block of one row} {garbled single} {{PILOOP REFUSED} { line 5: block at 27 C, L 8 holds one row}}

# measurement on synthetic drain sweeps of the table grid, 0 to 0.6 V
proc sweep {expression} {
    set currents {}
    for {set index 0} {$index <= 120} {incr index} {
        set v [expr {$index * 0.005}]
        lappend currents [expr $expression]
    }
    return $currents
}

# 95 % of the line at 0.1045 V, between grid points
test measure-1 {edge of a curve saturating at 0.11 V} {
    format %.6g [piloop::tables::edge [sweep {min($v / 0.11, 1.0) * (1 + 0.5 * $v)}]]
} 0.1045
test measure-2 {edge reached at 0.295 V} {
    format %.6g [piloop::tables::edge [sweep {min(1.0, max(0.0, ($v - 0.285) / 0.01)) * (1 + 0.1 * $v)}]]
} 0.2945
test measure-3 {edge not reached below 0.3 V} {
    piloop::tables::edge [sweep {min(1.0, max(0.0, ($v - 0.29) / 0.01)) * (1 + 0.1 * $v)}]
} {}
# line through 0.3 and 0.6 V at 0 V: 0.3 (1 - slope)
test measure-4 {line just positive at 0 V} {
    near [piloop::tables::edge [sweep {$v <= 0.3 ? $v : 0.3 + 0.999 * ($v - 0.3)}]] 0.006037575 1e-9
} 1
test measure-5 {line at zero at 0 V} {
    piloop::tables::edge [sweep {$v}]
} {}
test measure-6 {line negative at 0 V} {
    piloop::tables::edge [sweep {$v <= 0.3 ? $v : 0.3 + 1.001 * ($v - 0.3)}]
} {}
test measure-7 {no current at 0.3 V} {
    piloop::tables::edge [sweep {0.0}]
} {}
test measure-8 {central inside, one-sided at the ends} {
    piloop::tables::derivative {0 1 4 9 16} 1.0
} {1.0 2.0 4.0 6.0 7.0}

# run folders, with log.txt copied to run.log because the project ignores *.log
proc fake_run {name} {
    set folder [file join $::root build tables test $name]
    file delete -force $folder
    file mkdir $folder
    foreach file [glob -nocomplain -directory [file join $::cases runs $name] *] {
        set target [expr {[file tail $file] eq "log.txt" ? "run.log" : [file tail $file]}]
        file copy -force $file [file join $folder $target]
    }
    return $folder
}

proc run_failure {name {status 0}} {
    set folder [fake_run $name]
    lassign [refusal piloop::tables::read_run $folder $status] code message
    list $code [string map [list $folder FOLDER] $message]
}

test run-1 {nonzero exit} {run_failure short {exit status 1}} {{PILOOP FAILED} {ngspice ended with exit status 1 in FOLDER, see run.log}}
test run-2 {error line in the log} {run_failure error_line} {{PILOOP FAILED} {ngspice reported an error in FOLDER, run.log line 2: Error: unknown subckt: x1 d1 g 0 0 sky130_fd_pr__nfet_01v8}}
test run-3 {output missing} {run_failure no_output} {{PILOOP FAILED} {ngspice wrote no out.txt in FOLDER}}
test run-4 {rows missing} {run_failure short} {{PILOOP FAILED} {out.txt in FOLDER holds 3 rows, 21901 expected}}

# command
test command-1 {kit that is not installed} {
    set out [file join $::root build tables test nokit]
    file delete -force $out
    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : {}}]
    set ::env(PDK) nokit
    try {
        lassign [run_piloop tables --out $out --jobs 1] status stdout stderr
    } finally {
        if {$saved eq {}} {
            unset ::env(PDK)
        } else {
            set ::env(PDK) $saved
        }
    }
    list $status [string match "piloop: refused, kit nokit *" $stderr] \
        [expr {[info exists ::env(PDK_ROOT)] ? [string match "*[file join $::env(PDK_ROOT) nokit libs.tech combined sky130.lib.spice] not found*" $stderr] : 1}] \
        [file exists $out]
} {1 1 1 0}
test command-2 {jobs of zero} {lindex [run_piloop tables --jobs 0] 0} 2
test command-3 {unknown option} {lindex [run_piloop tables --fast] 0} 2
test command-4 {out without a folder} {lindex [run_piloop tables --out] 0} 2

# committed tables, once generated
set real {}
foreach device {nfet_01v8 pfet_01v8} {
    foreach process {tt ss ff sf fs} {
        lappend real [list $device $process]
    }
}
testConstraint committed [expr {[llength [glob -nocomplain [file join $::root tables *_01v8_*.csv]]] > 0}]

test committed-1 {every committed table holds 3 temperatures of 7 lengths of 181 rows} committed {
    set counts {}
    foreach entry $real {
        lassign $entry device process
        set table [piloop::tables::load $device $process]
        set lengths {}
        set rows 0
        dict for {temp blocks} [dict get $table blocks] {
            lappend lengths [llength [dict keys $blocks]]
            dict for {length block} $blocks {
                incr rows [llength [dict get $block vgs]]
            }
        }
        lappend counts [list [dict get $table temps] $lengths $rows]
    }
    lsort -unique $counts
} {{{-40 27 125} {7 7 7} 3801}}

cleanupTests
