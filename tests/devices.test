source [file join [file dirname [file normalize [info script]]] common.tcl]

# hand calculation from the kit's model card at nominal
# weff = 0.35 - 0.056 = 0.294 um, crowding 0.0672 * 0.34 = 0.022848 um
# head 188.2 / (0.294 - 0.022848 + 1.41) = 111.952 Ohm
# body 2000 * (1.735 - 0.0592) / 0.271152 = 12360.6 Ohm
test devices-1 {res_xhigh_po_0p35 segment of 1.735 um} {
    relative [piloop::devices::xhigh_resistance 1.735 0.35] [expr {2 * 111.952 + 12360.6}] 1e-4
} 1

# 2 fF/um2 on sides grown by 0.15 um
test devices-2 {cap_mim_m3_1 unit of 7.62 um} {
    relative [piloop::devices::mim_capacitance 7.62 7.62] [expr {2e-15 * 7.77 * 7.77}] 1e-9
} 1

test devices-3 {length for a resistance inverts the resistance} {
    relative [piloop::devices::xhigh_resistance [piloop::devices::xhigh_length 12345.0 0.35] 0.35] 12345.0 1e-12
} 1

# sky130_fd_pr__res_high_po at nominal: weff = 0.35 - 0.001 - 0.0672 * 0.34 = 0.326152 um,
# one head 345.8312 / (0.326152 + 0.1558) = 717.566 Ohm, body 325 * (99.39 + 0.247) / 0.326152
# = 99285.6 Ohm
test devices-4 {res_high_po_0p35 segment of 99.39 um} {
    relative [piloop::devices::high_resistance 99.39 0.35] [expr {717.566 + 99285.6}] 1e-5
} 1
test devices-5 {res_high_po length for a resistance inverts the resistance} {
    relative [piloop::devices::high_resistance [piloop::devices::high_length 100e3 0.35] 0.35] 100e3 1e-12
} 1

# rounding in both directions
test snap-1 {length rounds up to the grid} {format %.3f [piloop::devices::snap 1.7326]} 1.735
test snap-2 {length rounds down to the grid} {format %.3f [piloop::devices::snap 1.7312]} 1.730
test even-1 {count rounds up to even} {piloop::devices::even_count 131.1} 132
test even-2 {count rounds down to even} {piloop::devices::even_count 130.9} 130
test even-3 {count rounds up to even from below} {piloop::devices::even_count 129.9} 130
test even-4 {never fewer than two} {piloop::devices::even_count 0.4} 2

# default mapping
set devices [dict get [default_result] devices]
test map-1 {R2 as four segments} {
    list [dict get $devices r2_segments] [format %.3f [dict get $devices r2_length]]
} {4 1.735}
test map-2 {mapped R2 within half a grid step} {relative [dict get $devices R2] 50265.5 0.002} 1
test map-3 {C units of the drawn C1 over four} {
    list [dict get $devices c1_units] [dict get $devices c_units] [format %.3f [dict get $devices unit_side]]
} {4 132 7.620}
test map-4 {mapped C is the count times the unit} {
    relative [dict get $devices C] [expr {132 * 2e-15 * 7.77 * 7.77}] 1e-9
} 1
test map-5 {mapped C1 adds half of each common-mode and sense capacitor} {
    relative [dict get $devices C1] [expr {4 * 2e-15 * 7.77 * 7.77 + 1.0e-12 + 0.1e-12}] 1e-9
} 1

# limits of the mapping, a case on each side
proc mapped {args} {
    set options [dict merge {C1 1.583e-12 c_cm 2e-12 c_sense 0.2e-12 r2_segments 4 c1_units 4} $args]
    dict with options {}
    if {[catch {piloop::devices::map 50265.5 15.83e-12 $C1 $c_cm $c_sense $r2_segments $c1_units} message]} {
        return [lindex $message 0]
    }
    return accepted
}

test limit-1 {14 segments are at least 0.50 um long} {mapped r2_segments 14} accepted
test limit-2 {15 segments are too short} {mapped r2_segments 15} r2_segments
test limit-3 {52 units are at least 2 um wide} {mapped c1_units 52} accepted
test limit-4 {54 units are too small} {mapped c1_units 54} c1_units
test limit-5 {two units of a large C1 are at most 30 um wide} {mapped C1 4.7e-12 c1_units 2} accepted
test limit-6 {two units of a larger C1 are too large} {mapped C1 4.8e-12 c1_units 2} c1_units
test limit-7 {C1 just above the capacitance beside it} {mapped C1 1.101e-12} accepted
test limit-8 {C1 just below the capacitance beside it} {mapped C1 1.099e-12} c_over_c1
test limit-9 {C1 just large enough for two 2 um units beside it} {mapped C1 1.1187e-12 c1_units 2} accepted
test limit-10 {C1 just too small for two 2 um units beside it} {mapped C1 1.1180e-12 c1_units 2} c1_units

cleanupTests
