source [file join [file dirname [file normalize [info script]]] common.tcl]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] $message]
    }
    return [list accepted $message]
}

set sizes [piloop::cmfb::sizes {}]

# resistors from the kit's resistance, as R2
test cmfb-resistor-1 {a sense segment is 1/40 of 30 MOhm} {
    lassign [dict get $sizes xrs_p] device w l count
    set r [piloop::devices::xhigh_resistance $l $w]
    list $device $count [expr {abs($r * $count - 30e6) / 30e6 < 2e-4}]
} {res_xhigh_po_0p35 40 1}
test cmfb-resistor-2 {hand value of one segment: 2 kOhm/sq over 0.294 um plus two heads} {
    lassign [dict get $sizes xrs_p] device w l count
    set hand [expr {2000.0 * ($l - 0.0592) / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35)) + 2 * 188.2 / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35) + 1.41)}]
    expr {abs([piloop::devices::xhigh_resistance $l $w] - $hand) < 1.0}
} 1
test cmfb-resistor-3 {both sense resistors and both divider halves alike} {
    list [expr {[dict get $sizes xrs_p] eq [dict get $sizes xrs_n]}] \
        [expr {[dict get $sizes xrv_t] eq [dict get $sizes xrv_b]}] [lindex [dict get $sizes xrv_t] 3]
} {1 1 4}
test cmfb-resistor-4 {preamplifier loads and the dc path of vb as res_high_po segments of 100 kOhm} {
    set found {}
    foreach name {xrl_a xrl_b xrvb} {
        lassign [dict get $sizes $name] device w l count
        lappend found $device $count [expr {abs([piloop::devices::high_resistance $l $w] - 100e3) / 100e3 < 2e-4}]
    }
    set found
} {res_high_po_0p35 1 1 res_high_po_0p35 1 1 res_high_po_0p35 2 1}

# capacitors as whole units
test cmfb-units-1 {half of c_cm to vss, half to the fast amplifier, 0.2 pF units} {
    list [lindex [dict get $sizes xccm_p] 3] [lindex [dict get $sizes xcf_n] 3] [lindex [dict get $sizes xcs_p] 3]
} {5 5 1}
test cmfb-units-2 {unit side from the kit's capacitance per area} {
    lassign [dict get $sizes xccm_p] device w l count
    format %.3g [piloop::devices::mim_capacitance $w $l]
} 2e-13
test cmfb-units-3 {c_sense just off a whole unit is refused} {
    lindex [refusal {piloop::cmfb::sizes {c_sense 0.21e-12}}] 0
} {PILOOP REFUSED}
test cmfb-units-4 {c_cm whose half is just under one unit is refused} {
    lindex [refusal {piloop::cmfb::sizes {c_cm 0.38e-12}}] 0
} {PILOOP REFUSED}
test cmfb-units-5 {a garbled c_cm is refused with its name} {
    lindex [refusal {piloop::cmfb::sizes {c_cm two}}] 1
} {c_cm: 'two' is not a number}

# resistor chains in the template
test cmfb-chain-1 {segments in series from one net to the other} {
    piloop::cmfb::chain {xrv_t {res_xhigh_po_0p35 0.35 101.7 3}} xrv_t vdd vcm
} "xrv_t_1 vdd rv_t_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=101.7
xrv_t_2 rv_t_1 rv_t_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=101.7
xrv_t_3 rv_t_2 vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=101.7"
test cmfb-chain-4 {a res_high_po chain names its own model} {
    piloop::cmfb::chain {xrvb {res_high_po_0p35 0.35 99.39 2}} xrvb vb fa_m
} "xrvb_1 vb rvb_1 vss sky130_fd_pr__res_high_po_0p35 l=99.39
xrvb_2 rvb_1 fa_m vss sky130_fd_pr__res_high_po_0p35 l=99.39"
test cmfb-chain-2 {a chain of a capacitor fails} {
    catch {piloop::cmfb::chain {xcs_p {cap_mim_m3_1 9.85 9.85 1}} xcs_p outp sense}
} 1
test cmfb-chain-3 {a chain with no size fails} {
    catch {piloop::cmfb::chain {} xrs_p outp sense}
} 1
test cmfb-render-1 {every device of the template has a size and every size a device} {
    set text [piloop::pump::render cp_cmfb [dict create cp_cmfb $sizes] "* header"]
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^(x\S+)} $line -> name]} {
            regsub {_[0-9]+$} $name {} base
            if {[dict exists $sizes $base] && [lindex [dict get $sizes $base] 0] in {res_xhigh_po_0p35 res_high_po_0p35}} {
                set name $base
            }
            dict set names $name 1
        }
    }
    list [lsort [dict keys $names]] [lsort [dict keys $sizes]]
} [list [lsort [dict keys $sizes]] [lsort [dict keys $sizes]]]

cleanupTests
