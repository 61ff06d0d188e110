namespace eval piloop::format {
    namespace export eng fixed
}

# value with an SI prefix and four significant digits, such as 15.83 pF
proc piloop::format::eng {value unit {digits 4}} {
    if {$value eq {}} {
        return -
    }
    if {$value == 0} {
        return "0 $unit"
    }
    set prefixes {-15 f -12 p -9 n -6 u -3 m 0 {} 3 k 6 M 9 G}
    set exponent [expr {int(floor(log10(abs($value)) / 3.0)) * 3}]
    set exponent [expr {max(-15, min(9, $exponent))}]
    set mantissa [expr {$value / pow(10, $exponent)}]
    set decimals [expr {max(0, $digits - 1 - int(floor(log10(abs($mantissa)))))}]
    # rounding can carry into the next prefix, such as 999.97 to 1000
    if {abs(double([format %.${decimals}f $mantissa])) >= 1000.0 && $exponent < 9} {
        incr exponent 3
        set mantissa [expr {$value / pow(10, $exponent)}]
        set decimals [expr {$digits - 1}]
    }
    set unit_text [dict get $prefixes $exponent]$unit
    if {$unit eq "Ohm" && $exponent == 0} {
        set unit_text Ohm
    }
    format "%.${decimals}f %s" $mantissa $unit_text
}

proc piloop::format::fixed {value decimals {unit {}}} {
    if {$value eq {}} {
        return -
    }
    string trim [format "%.${decimals}f %s" $value $unit]
}

# rows of equal length lists, the first row a heading
proc piloop::format::table {rows} {
    set widths {}
    foreach row $rows {
        set i 0
        foreach cell $row {
            set width [string length $cell]
            if {$i >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $i]} {
                lset widths $i $width
            }
            incr i
        }
    }
    set lines {}
    set first 1
    foreach row $rows {
        set parts {}
        foreach cell $row width $widths {
            lappend parts [format "%-*s" $width $cell]
        }
        lappend lines [string trimright [join $parts "   "]]
        if {$first} {
            set rule {}
            foreach width $widths {
                lappend rule [string repeat - $width]
            }
            lappend lines [join $rule "   "]
            set first 0
        }
    }
    join $lines \n
}
