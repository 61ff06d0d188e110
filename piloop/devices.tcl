namespace eval piloop::devices {
    # nominal values of the kit's process parameters (continuous/parameters_*_nom.spice, tt)
    variable nominal {
        xhigh_rs 2000.0
        high_rs 325.0
        high_head 345.8312
        poly_head 1.0
        polycd 0.0
        mim_ca 2e-15
        mim_dw 1.5e-7
    }
    variable grid 0.005
    variable resistor_width 0.35
    variable resistor_lmin 0.50
    variable mim_side_min 2.0
    variable mim_side_max 30.0
}

# sky130_fd_pr__res_xhigh_po body and heads at low bias, lengths in um
proc piloop::devices::xhigh_resistance {l w {kit {}}} {
    variable nominal
    set kit [dict merge $nominal $kit]
    set crowding [expr {0.0672 * max(0.69 - $w, 0.0)}]
    set weff [expr {$w - 0.056 + 2.0 * [dict get $kit polycd]}]
    set head [expr {188.2 / ($weff - $crowding + 1.41) * [dict get $kit poly_head]}]
    set body [expr {[dict get $kit xhigh_rs] * ($l - 0.0592) / ($weff - $crowding)}]
    expr {2.0 * $head + $body}
}

# length whose resistance is target, before snapping
proc piloop::devices::xhigh_length {target w {kit {}}} {
    linear_length xhigh_resistance $target $w $kit
}

# length at which a resistance that is linear in length reaches target
proc piloop::devices::linear_length {resistance target w kit} {
    set r1 [$resistance 1.0 $w $kit]
    set r2 [$resistance 2.0 $w $kit]
    expr {1.0 + ($target - $r1) / ($r2 - $r1)}
}

# sky130_fd_pr__res_high_po: one head and a body with no voltage term, at the model's tnom of
# 30 C, lengths in um
proc piloop::devices::high_resistance {l w {kit {}}} {
    variable nominal
    set kit [dict merge $nominal $kit]
    set weff [expr {$w - 0.001 + 2e6 * [dict get $kit polycd] - 0.0672 * max(0.69 - $w, 0.0)}]
    set head [expr {[dict get $kit high_head] * [dict get $kit poly_head] / ($weff + 0.1558)}]
    set body [expr {[dict get $kit high_rs] * ($l + 0.247) / $weff}]
    expr {$head + $body}
}

proc piloop::devices::high_length {target w {kit {}}} {
    linear_length high_resistance $target $w $kit
}

# sky130_fd_pr__cap_mim_m3_1, sides in um
proc piloop::devices::mim_capacitance {w l {kit {}}} {
    variable nominal
    set kit [dict merge $nominal $kit]
    set dw [expr {[dict get $kit mim_dw] * 1e6}]
    expr {[dict get $kit mim_ca] * ($w + $dw) * ($l + $dw)}
}

proc piloop::devices::mim_square_side {target {kit {}}} {
    variable nominal
    set kit [dict merge $nominal $kit]
    expr {sqrt($target / [dict get $kit mim_ca]) - [dict get $kit mim_dw] * 1e6}
}

proc piloop::devices::snap {length} {
    variable grid
    expr {round($length / $grid) * $grid}
}

proc piloop::devices::even_count {ratio} {
    expr {max(2, 2 * round($ratio / 2.0))}
}

# R2 as equal segments in series, C and C1 as square MiM units of one size
# Returns a dict, or an error whose first element names the input at fault.
proc piloop::devices::map {R2 C C1_total c_cm c_sense r2_segments c1_units} {
    variable resistor_width
    variable resistor_lmin
    variable mim_side_min
    variable mim_side_max

    set length [snap [xhigh_length [expr {double($R2) / $r2_segments}] $resistor_width]]
    if {$length < $resistor_lmin} {
        return -code error [list r2_segments [format "R2 segment of %.3f um is shorter than %.2f um, use fewer segments" $length $resistor_lmin]]
    }
    set R2_mapped [expr {$r2_segments * [xhigh_resistance $length $resistor_width]}]

    set other [expr {0.5 * $c_cm + 0.5 * $c_sense}]
    set C1_drawn [expr {$C1_total - $other}]
    if {$C1_drawn <= 0} {
        return -code error [list c_over_c1 [format "C1 of %s leaves nothing to draw beside the %s of c_cm/2 and c_sense/2" \
            [piloop::format::eng $C1_total F] [piloop::format::eng $other F]]]
    }
    set side [snap [mim_square_side [expr {$C1_drawn / $c1_units}]]]
    if {$side < $mim_side_min || $side > $mim_side_max} {
        return -code error [list c1_units [format "MiM unit side of %.3f um lies outside %.0f to %.0f um" $side $mim_side_min $mim_side_max]]
    }
    set unit [mim_capacitance $side $side]
    set c_units [even_count [expr {$C / $unit}]]
    set C1_drawn_mapped [expr {$c1_units * $unit}]

    dict create \
        R2 $R2_mapped C [expr {$c_units * $unit}] \
        C1_drawn $C1_drawn_mapped C1 [expr {$C1_drawn_mapped + $other}] \
        r2_segments $r2_segments r2_length $length \
        unit $unit unit_side $side c_units $c_units c1_units $c1_units
}
