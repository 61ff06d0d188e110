source [file join [file dirname [file normalize [info script]]] common.tcl]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] $message]
    }
    return [list accepted $message]
}

# worst and least picks, unequal values in both orders
test pick-1 {greatest edge, larger first} {
    piloop::pump::greatest {{{ss 125} 0.141} {{tt 27} 0.120}}
} {{ss 125} 0.141}
test pick-2 {greatest edge, larger last} {
    piloop::pump::greatest {{{tt 27} 0.120} {{ss 125} 0.141}}
} {{ss 125} 0.141}
test pick-3 {least headroom, smaller first} {
    piloop::pump::least {{{sf 125} 0.105} {{ff -40} 0.160}}
} {{sf 125} 0.105}
test pick-4 {least headroom, smaller last} {
    piloop::pump::least {{{ff -40} 0.160} {{sf 125} 0.105}}
} {{sf 125} 0.105}
test pick-5 {no entries} {
    catch {piloop::pump::greatest {}}
} 1

# budget edges
test budget-1 {edge just under its budget} {
    piloop::pump::check_edge source 0.1499 0.15
} 0.1499
test budget-2 {edge just past its budget is refused} {
    lindex [refusal {piloop::pump::check_edge source 0.1501 0.15}] 0
} {PILOOP REFUSED}

# templates
set sizes [piloop::pump::sizes {up {source 40 cascode 10} dn {source 20 cascode 10}}]
test render-1 {generated cp_core equals the template with the hand sizes} {
    set text [piloop::pump::render cp_core $sizes "* header"]
    string match "* header\n*xsrc_p_up s_p_up vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=40\n*" $text
} 1
test render-2 {one finger is written without m} {
    string match "*xvcp_tri vcp_tri vcp vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=2\n*" \
        [piloop::pump::render cp_bias $sizes "* header"]
} 1
test render-3 {a template device without a size fails} {
    dict unset sizes cp_core xsrc_p_up
    catch {piloop::pump::render cp_core $sizes "* header"} message
    set message
} {template cp_core names xsrc_p_up, which has no size}
test render-4 {a source count that does not divide by 5/2 is refused} {
    lindex [refusal {piloop::pump::sizes {up {source 42 cascode 10} dn {source 20 cascode 10}}}] 0
} {PILOOP REFUSED}
test render-5 {feedthrough dummy is half an output cascode} {
    dict get [piloop::pump::sizes {up {source 40 cascode 15} dn {source 20 cascode 10}}] cp_core xft_p_up
} {pfet_01v8 1.5 0.5 15}

# sizes file read by the layout generators
namespace eval ::devices {}
source [file join $root layout devices.tcl]
proc sizes_case {text} {
    set folder [file join [tcltest::temporaryDirectory] sizes_case]
    file mkdir $folder
    set handle [open [file join $folder sizes.txt] w]
    puts $handle $text
    close $handle
    file copy -force [file join $::root netlists cp_bias.spice] $folder
    return [file join $folder cp_bias.spice]
}
set good [piloop::pump::sizes_text [piloop::pump::sizes {up {source 40 cascode 10} dn {source 20 cascode 10}}] "* test"]
test layout-sizes-1 {layout takes the sizes file} {
    dict get [devices::read [sizes_case $good] cp_bias] devices xpump_p m
} 16
test layout-sizes-2 {a device missing from the sizes file fails} {
    catch {devices::read [sizes_case [regsub -line {^cp_bias xpump_p .*$} $good ""]] cp_bias} message
    string match "*xpump_p of cp_bias has no size*" $message
} 1
test layout-sizes-3 {a garbled sizes line fails with its line} {
    catch {devices::read [sizes_case [regsub -line {^cp_bias xpump_p .*$} $good "cp_bias xpump_p pfet_01v8 ten 2 16"]] cp_bias} message
    string match "*sizes.txt:* not a number" $message
} 1
test layout-sizes-4 {a sizes file that names an extra device fails} {
    catch {devices::read [sizes_case "$good\ncp_bias xextra nfet_01v8 1 1 1"] cp_bias} message
    string match "*xextra that cp_bias does not hold" $message
} 1


# sizing from the committed tables
set result [piloop::pump::run {}]
test sizing-1 {stack counts of the default design} {
    dict get $result stacks
} {up {source 30 cascode 30} dn {source 40 cascode 45}}
test sizing-2 {least headroom of the up stack lies at 125 C} {
    lindex [dict get $result headroom up corner] 1
} 125
test sizing-3 {up stack margin just under the least headroom is met} {
    lindex [refusal {piloop::pump::run {up_margin 0.102}}] 0
} accepted
test sizing-4 {up stack margin just past the least headroom is refused} {
    refusal {piloop::pump::run {up_margin 0.104}}
} {{PILOOP REFUSED} {up_margin: the up stack keeps 0.1027 V at ss 125, under 0.104 V}}
test sizing-5 {a cascode budget that no finger count meets is refused} {
    lindex [refusal {piloop::pump::fingers "up cascode" {device pfet_01v8 finger 3 l 0.5} 81.25 0.05}] 0
} {PILOOP REFUSED}
test sizing-6 {a tighter mismatch limit grows a source} {
    set sizes [dict get [piloop::pump::run {mismatch_limit 2.5}] stacks]
    expr {[dict get $sizes up source] + [dict get $sizes dn source] > 70}
} 1
test sizing-7 {a mismatch limit that no source meets is refused} {
    lindex [refusal {piloop::pump::run {mismatch_limit 0.5}}] 0
} {PILOOP REFUSED}
test sizing-8 {edge budget just under the source edge takes more fingers} {
    piloop::pump::fingers "up source" {device pfet_01v8 finger 10 l 2} 81.25 0.148
} 35
test sizing-9 {a garbled budget is refused} {
    lindex [refusal {piloop::pump::run {source_edge abc}}] 0
} {PILOOP REFUSED}

# command line
test netlist-1 {piloop netlist writes the four netlists and the sizes file} {
    set folder [file join [tcltest::temporaryDirectory] netlist_out]
    lassign [run_piloop netlist --out $folder] status out err
    set files [lsort [glob -tails -directory $folder *]]
    file delete -force $folder
    list $status $files
} {0 {chargepump.spice cp_bias.spice cp_cmfb.spice cp_core.spice sizes.txt}}
test netlist-2 {generated netlists equal the committed ones} {
    set folder [file join [tcltest::temporaryDirectory] netlist_same]
    run_piloop netlist --out $folder
    set same 1
    foreach name {chargepump.spice cp_bias.spice cp_cmfb.spice cp_core.spice sizes.txt} {
        set a [open [file join $folder $name]]
        set b [open [file join $root netlists $name]]
        if {[read $a] ne [read $b]} {
            set same 0
        }
        close $a
        close $b
    }
    file delete -force $folder
    set same
} 1
test netlist-3 {an unknown option is a usage error} {
    lindex [run_piloop netlist --nothing] 0
} 2
test netlist-5 {a second SPEC is a usage error} {
    lindex [run_piloop netlist a.tcl b.tcl] 0
} 2
test netlist-4 {a missing tables folder is refused} {
    lassign [run_piloop netlist --tables [file join [tcltest::temporaryDirectory] none] --out [file join [tcltest::temporaryDirectory] none_out]] status out err
    list $status [string match "piloop: refused, *" $err]
} {1 1}

file delete -force [file join [tcltest::temporaryDirectory] sizes_case]
cleanupTests
