source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root layout devices.tcl]
set folder [file join [tcltest::temporaryDirectory] layout_cases]
file mkdir $folder
proc cmfb_case {netlist_edit sizes_edit} {
    global folder
    set handle [open [file join $::root netlists cp_cmfb.spice]]; set text [read $handle]; close $handle
    set handle [open [file join $::root netlists sizes.txt]]; set sizes [read $handle]; close $handle
    set text [eval $netlist_edit]
    set sizes [eval $sizes_edit]
    set handle [open [file join $folder cp_cmfb.spice] w]; puts -nonewline $handle $text; close $handle
    set handle [open [file join $folder sizes.txt] w]; puts -nonewline $handle $sizes; close $handle
    file join $folder cp_cmfb.spice
}
proc same {} { return [uplevel 1 {set text}] }
test cmfb-sizes-1 {resistor chains read with their ends and segment counts} {
    set netlist [devices::read [cmfb_case {set text} {set sizes}] cp_cmfb]
    list [dict get $netlist resistors xrs_p ends] [llength [dict get $netlist resistors xrs_p segments]] \
        [dict get $netlist resistors xrv_b ends] [dict get $netlist capacitors xccm_p units]
} {{outp sense} 40 {vcm vss} 5}
test cmfb-sizes-2 {a sizes line one segment short fails} {
    catch {devices::read [cmfb_case {set text} {regsub -line {^cp_cmfb xrs_p (.*) 40$} $sizes {cp_cmfb xrs_p \1 39}}] cp_cmfb} message
    string match "*xrs_p of cp_cmfb is 40 segments*" $message
} 1
test cmfb-sizes-3 {a segment length 10 nm past the netlist's fails} {
    catch {devices::read [cmfb_case {set text} {regsub -line {^cp_cmfb xrs_n res_xhigh_po_0p35 0.35 101.7 } $sizes {cp_cmfb xrs_n res_xhigh_po_0p35 0.35 101.71 }}] cp_cmfb} message
    string match "*xrs_n of cp_cmfb*" $message
} 1
test cmfb-sizes-4 {a capacitor with one unit more in the sizes file fails} {
    catch {devices::read [cmfb_case {set text} {regsub -line {^cp_cmfb xcf_n cap_mim_m3_1 9.85 9.85 5$} $sizes {cp_cmfb xcf_n cap_mim_m3_1 9.85 9.85 6}}] cp_cmfb} message
    string match "*xcf_n of cp_cmfb is 5 units*" $message
} 1
test cmfb-sizes-5 {a capacitor side that differs from the netlist fails} {
    catch {devices::read [cmfb_case {set text} {regsub -line {^cp_cmfb xcs_p cap_mim_m3_1 9.85 } $sizes {cp_cmfb xcs_p cap_mim_m3_1 9.86 }}] cp_cmfb} message
    string match "*xcs_p of cp_cmfb*" $message
} 1
test cmfb-sizes-6 {a resistor with no sizes line fails} {
    catch {devices::read [cmfb_case {set text} {regsub -line {^cp_cmfb xrv_t .*$} $sizes {}}] cp_cmfb} message
    string match "*xrv_t of cp_cmfb has no size*" $message
} 1
test cmfb-sizes-7 {a segment that does not continue the chain fails} {
    catch {devices::read [cmfb_case {regsub -line {^xrv_t_3 rv_t_2 } $text {xrv_t_3 rv_t_1 }} {set sizes}] cp_cmfb} message
    string match "*xrv_t_3 * starts on rv_t_1, not on rv_t_2*" $message
} 1
test cmfb-sizes-8 {a missing segment number fails} {
    catch {devices::read [cmfb_case {regsub -line {^xrv_b_2 (.*)$} $text {xrv_b_7 \1}} {set sizes}] cp_cmfb} message
    string match "*xrv_b * has 4 segments but no xrv_b_2*" $message
} 1
test cmfb-sizes-9 {a sizes line of an unknown device fails} {
    catch {devices::read [cmfb_case {set text} {append sizes "cp_cmfb xr9 res_generic_po 0.35 5 2\n"}] cp_cmfb} message
    string match "*sizes.txt:* names the device res_generic_po" $message
} 1
test cmfb-sizes-10 {a garbled segment count fails with its line} {
    catch {devices::read [cmfb_case {set text} {regsub -line {^cp_cmfb xrs_p (.*) 40$} $sizes {cp_cmfb xrs_p \1 forty}}] cp_cmfb} message
    string match "*sizes.txt:* not a number" $message
} 1
test cmfb-sizes-11 {a segment with m= fails} {
    catch {devices::read [cmfb_case {regsub -line {^(xrs_n_5 .*)$} $text {\1 m=2}} {set sizes}] cp_cmfb} message
    string match "*xrs_n_5 * needs l and no m*" $message
} 1
cleanupTests
