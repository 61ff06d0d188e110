namespace eval layout {
    # clearance around every device, so that footprints can abut
    variable margin 180
    variable metals {li m1 m2 m3}
}

# units
proc layout::internal {} {
    variable internal
    if {![info exists internal]} {
        box values 0 0 1um 1um
        set internal [expr {1000 / [lindex [box values] 2]}]
    }
    return $internal
}

proc layout::nm {value} {
    set n [expr {round($value * 1000.0)}]
    if {$n % 5 != 0} {
        error "layout: $value um is off the 5 nm grid"
    }
    return $n
}

proc layout::um {n} {
    expr {$n / 1000.0}
}

proc layout::point_nm {point} {
    list [nm [lindex $point 0]] [nm [lindex $point 1]]
}

proc layout::middle {a b} {
    expr {(($a + $b) / 10) * 5}
}

# painting in nm
proc layout::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    foreach value [list $x0 $y0 $x1 $y1] {
        if {$value % 5 != 0} {
            error "layout: $layer at $x0 $y0 $x1 $y1 nm is off the 5 nm grid"
        }
    }
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum [expr {$value / 1000.0}]}]
    paint $layer
}

proc layout::square {layer x y side} {
    set half [expr {$side / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc layout::bbox {rects} {
    set first [lindex $rects 0]
    lassign [lrange $first 1 4] x0 y0 x1 y1
    foreach item $rects {
        lassign $item layer a0 b0 a1 b1
        set x0 [expr {min($x0, $a0, $a1)}]
        set y0 [expr {min($y0, $b0, $b1)}]
        set x1 [expr {max($x1, $a0, $a1)}]
        set y1 [expr {max($y1, $b0, $b1)}]
    }
    list $x0 $y0 $x1 $y1
}

# transforms, orientations as in DEF
proc layout::matrix {orient} {
    switch -- $orient {
        N  {return {1 0 0 1}}
        S  {return {-1 0 0 -1}}
        FN {return {-1 0 0 1}}
        FS {return {1 0 0 -1}}
        W  {return {0 -1 1 0}}
        E  {return {0 1 -1 0}}
        FW {return {0 -1 -1 0}}
        FE {return {0 1 1 0}}
        default {error "layout: unknown orientation $orient"}
    }
}

proc layout::transform {transform x y} {
    lassign $transform a b c d dx dy
    list [expr {$a * $x + $b * $y + $dx}] [expr {$c * $x + $d * $y + $dy}]
}

proc layout::transform_rect {transform x0 y0 x1 y1} {
    lassign [transform $transform $x0 $y0] a0 b0
    lassign [transform $transform $x1 $y1] a1 b1
    list [expr {min($a0, $a1)}] [expr {min($b0, $b1)}] [expr {max($a0, $a1)}] [expr {max($b0, $b1)}]
}

# puts the turned footprint's lower left corner at x y
proc layout::placement {footprint orient x y} {
    lassign [matrix $orient] a b c d
    lassign [transform_rect [list $a $b $c $d 0 0] {*}$footprint] x0 y0
    list $a $b $c $d [expr {$x - $x0}] [expr {$y - $y0}]
}

proc layout::rect_um {rect} {
    lmap value $rect {um $value}
}

# mos device in local nm. gate fingers join a poly bar above the diffusion,
# source and drain columns alternate from the left, sources run down to a
# metal1 bar below the device and drains up to one above the gate bar.
# options: pads (both, left, or a list of source column numbers to put gate
# pads on; the footprint stays that of both), tie 1 joins source and drain
# inside the device, reach stretches the drain bar to the right to that x
proc layout::mos_geometry {type w l nf {options {}}} {
    set options [dict merge {pads both tie 0 reach 0} $options]
    switch -- $type {
        nfet_01v8 {lassign {ndiff ndc nfet} diffusion contact gate}
        pfet_01v8 {lassign {pdiff pdc pfet} diffusion contact gate}
        default {error "layout: unknown device $type"}
    }
    set w [nm $w]
    set l [nm $l]
    if {$w < 420 || $l < 150 || $nf < 1} {
        error "layout: $type w [um $w] l [um $l] nf $nf is below the minimum"
    }
    set pitch [expr {$l + 290}]
    set length [expr {290 * ($nf + 1) + $nf * $l}]
    set rects [list [list $diffusion 0 0 $length $w]]

    # gates and poly bar
    for {set finger 0} {$finger < $nf} {incr finger} {
        set x [expr {290 + $finger * $pitch}]
        lappend rects [list poly $x -130 [expr {$x + $l}] [expr {$w + 185}]]
        lappend rects [list $gate $x 0 [expr {$x + $l}] $w]
    }
    set bar0 290
    set bar1 [expr {290 + ($nf - 1) * $pitch + $l}]
    if {$bar1 - $bar0 < 270} {
        set middle [middle $bar0 $bar1]
        set bar0 [expr {$middle - 135}]
        set bar1 [expr {$middle + 135}]
    }
    lappend rects [list poly $bar0 [expr {$w + 185}] $bar1 [expr {$w + 515}]]
    lappend rects [list pc [expr {$bar0 + 50}] [expr {$w + 265}] [expr {$bar1 - 50}] [expr {$w + 435}]]

    # source and drain columns
    set sources {}
    set drains {}
    for {set column 0} {$column <= $nf} {incr column} {
        set x [expr {145 + $column * $pitch}]
        lappend rects [list $contact [expr {$x - 85}] 60 [expr {$x + 85}] [expr {$w - 60}]]
        lappend rects [list li [expr {$x - 85}] -20 [expr {$x + 85}] [expr {$w + 20}]]
        lappend rects [list mcon [expr {$x - 85}] 60 [expr {$x + 85}] [expr {$w - 60}]]
        if {$column % 2 == 0} {
            lappend sources $x
            lappend rects [list m1 [expr {$x - 115}] -490 [expr {$x + 115}] $w]
        } else {
            lappend drains $x
            lappend rects [list m1 [expr {$x - 115}] 0 [expr {$x + 115}] [expr {$w + 980}]]
        }
    }

    # gate pads over the outer source columns, or the ones asked for
    set left [lindex $sources 0]
    set outer [list [list m1 [expr {$left - 160}] [expr {$w + 190}] [expr {$left + 160}] [expr {$w + 510}]]]
    if {$nf % 2 == 0} {
        set x [lindex $sources end]
        lappend outer [list m1 [expr {$x - 160}] [expr {$w + 190}] [expr {$x + 160}] [expr {$w + 510}]]
    }
    set choice [dict get $options pads]
    if {$choice in {both left}} {
        set pads [list $left]
        if {$nf % 2 == 0 && $choice eq "both" && ![dict get $options tie]} {
            lappend pads [lindex $sources end]
        }
    } else {
        set pads [lmap column $choice {lindex $sources $column}]
    }
    set gates {}
    foreach x $pads {
        lappend rects [list mcon [expr {$x - 85}] [expr {$w + 265}] [expr {$x + 85}] [expr {$w + 435}]]
        lappend rects [list m1 [expr {$x - 160}] [expr {$w + 190}] [expr {$x + 160}] [expr {$w + 510}]]
        lappend gates [list $x [expr {$w + 350}]]
    }
    set li0 [expr {min($bar0 - 30, [tcl::mathfunc::min {*}$pads] - 85)}]
    set li1 [expr {max($bar1 + 30, [tcl::mathfunc::max {*}$pads] + 85)}]
    lappend rects [list li $li0 [expr {$w + 265}] $li1 [expr {$w + 435}]]

    # bars
    set right [expr {$length - 145}]
    set drain_end [expr {max($right + 115, [dict get $options reach])}]
    set source_bar [list [expr {$left - 115}] -490 [expr {$right + 115}] -170]
    set drain_bar [list [expr {$left - 115}] [expr {$w + 660}] $drain_end [expr {$w + 980}]]
    lappend rects [list m1 {*}$source_bar] [list m1 {*}$drain_bar]

    # the outer right column carries the tie, a drain column for odd nf and
    # a source column, its gate pad left off, for even nf
    if {[dict get $options tie]} {
        lappend rects [list m1 [expr {$right - 115}] -490 [expr {$right + 115}] [expr {$w + 980}]]
    }
    set strap [list [expr {$left - 115}] -490 [expr {$left + 115}] [expr {$w + 980}]]
    set source [list [middle $left $right] -330]
    set drain [list [lindex $drains end] [expr {$w + 820}]]

    variable margin
    lassign [bbox [concat $rects $outer]] x0 y0 x1 y1
    set footprint [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
    if {$type eq "pfet_01v8"} {
        lappend rects [list nwell {*}$footprint]
    }
    dict create rects $rects gates $gates source $source drain $drain \
        source_bar $source_bar drain_bar $drain_bar strap $strap footprint $footprint \
        columns $sources
}

proc layout::paint_geometry {geometry transform {dummy 0}} {
    set rects [dict get $geometry rects]
    if {$dummy} {
        lappend rects [list m1 {*}[dict get $geometry strap]]
    }
    foreach item $rects {
        rect [lindex $item 0] {*}[transform_rect $transform {*}[lrange $item 1 4]]
    }
    set result [dict create]
    set gates {}
    foreach point [dict get $geometry gates] {
        lappend gates [lmap value [transform $transform {*}$point] {um $value}]
    }
    dict set result gate [lindex $gates 0]
    dict set result gates $gates
    foreach name {source_bar drain_bar strap footprint} {
        set box [transform_rect $transform {*}[dict get $geometry $name]]
        dict set result $name [rect_um $box]
    }
    foreach name {source drain} {
        set point [transform $transform {*}[dict get $geometry $name]]
        dict set result $name [lmap value $point {um $value}]
    }
    dict set result box [dict get $result footprint]
    dict unset result footprint
    return $result
}

# one transistor, footprint's lower left corner at x y in um. gives gate,
# gates, source and drain as points on metal1 (the gate pads sit on li too)
# and source_bar, drain_bar and box as rectangles
proc layout::device {type w l nf x y {orient N}} {
    set geometry [mos_geometry $type $w $l $nf]
    set transform [placement [dict get $geometry footprint] $orient [nm $x] [nm $y]]
    paint_geometry $geometry $transform
}

# unit devices from a pattern of labels, top row first, in a ring of dummy
# units whose terminals are all joined on metal1 (dummy is a point on it).
# tap_every n adds a tap strip, joined to the dummies, every n rows. units
# is keyed by "row column" from the lower left, dummies included
proc layout::array {type w l nf x y pattern {options {}}} {
    set options [dict merge {dummies 1 gap_x 0 gap_y 0 orient N tap_every 0} $options]
    set geometry [mos_geometry $type $w $l $nf]
    set orient [dict get $options orient]
    switch -- $orient {
        N {set mirror FN}
        FS {set mirror S}
        default {error "layout: array orientation $orient, use N or FS"}
    }
    lassign [dict get $geometry footprint] f0 g0 f1 g1
    set step_x [expr {$f1 - $f0 + [nm [dict get $options gap_x]]}]
    set step_y [expr {$g1 - $g0 + [nm [dict get $options gap_y]]}]
    set every [dict get $options tap_every]
    set band 410

    set grid [lreverse $pattern]
    set dummies [dict get $options dummies]
    if {$dummies} {
        set blank [lrepeat [expr {[llength [lindex $grid 0]] + 2}] {}]
        set framed [list $blank]
        foreach row $grid {
            lappend framed [list {} {*}$row {}]
        }
        lappend framed $blank
        set grid $framed
    }
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]

    set units [dict create]
    set labels [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        set lift 0
        if {$every > 0} {
            set lift [expr {($row / $every) * $band}]
        }
        for {set column 0} {$column < $columns} {incr column} {
            set label [lindex $grid $row $column]
            set edge [expr {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1}]
            set dummy [expr {$dummies && $edge}]
            set turn $orient
            if {$dummy && $column == $columns - 1} {
                set turn $mirror
            }
            set px [expr {[nm $x] + $column * $step_x}]
            set py [expr {[nm $y] + $row * $step_y + $lift}]
            set transform [placement [dict get $geometry footprint] $turn $px $py]
            set result [paint_geometry $geometry $transform $dummy]
            if {$dummy} {
                set label dummy
            }
            dict set result label $label
            dict set units "$row $column" $result
            dict lappend labels $label "$row $column"
        }
    }
    set first [dict get $units "0 0" box]
    set last [dict get $units "[expr {$rows - 1}] [expr {$columns - 1}]" box]
    set box [list [lindex $first 0] [lindex $first 1] [lindex $last 2] [lindex $last 3]]

    # tap strips
    set taps {}
    if {$every > 0} {
        set kind [expr {$type eq "nfet_01v8" ? "ptap" : "ntap"}]
        for {set row $every} {$row < $rows} {incr row $every} {
            set top [nm [lindex [dict get $units "$row 0" box] 1]]
            set strip [list [nm [lindex $box 0]] [expr {$top - $band}] [nm [lindex $box 2]] $top]
            if {$kind eq "ntap"} {
                lassign $strip s0 t0 s1 t1
                rect nwell $s0 [expr {$t0 - 180}] $s1 [expr {$t1 + 180}]
            }
            tap_strip $kind {*}$strip 120
            lappend taps [rect_um $strip]
        }
    }

    # dummy ring: bars joined along the top and bottom rows, straps up the sides
    if {$dummies} {
        foreach row [list 0 [expr {$rows - 1}]] {
            for {set column 1} {$column < $columns} {incr column} {
                set one [dict get $units "$row [expr {$column - 1}]"]
                set two [dict get $units "$row $column"]
                foreach bar {source_bar drain_bar} {
                    lassign [dict get $one $bar] x0 y0 x1 y1
                    lassign [dict get $two $bar] u0 v0 u1 v1
                    rect m1 [nm $x1] [nm $y0] [nm $u0] [nm $y1]
                }
            }
        }
        foreach column [list 0 [expr {$columns - 1}]] {
            for {set row 1} {$row < $rows} {incr row} {
                lassign [dict get $units "[expr {$row - 1}] $column" strap] x0 y0 x1 y1
                lassign [dict get $units "$row $column" strap] u0 v0 u1 v1
                rect m1 [nm $x0] [nm $y1] [nm $x1] [nm $v0]
            }
        }
    }

    set result [dict create units $units labels $labels box $box taps $taps]
    if {$dummies} {
        set corner [dict get $units "0 0"]
        set lower [expr {[lindex [dict get $corner source] 1] < [lindex [dict get $corner drain] 1] ? "source" : "drain"}]
        dict set result dummy [dict get $corner $lower]
    }
    return $result
}

# subcell with its turned bounding box's lower left corner at x y in um
proc layout::instance {cell x y {orient N}} {
    set scale [internal]
    set parent [cellname list self]
    load $cell
    select top cell
    set child [lmap value [box values] {expr {$value * $scale}}]
    load $parent
    set transform [placement $child $orient [nm $x] [nm $y]]
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    set turn [dict get {N 0 S 180 FN h FS v E 90 W 270 FE 90v FW 90h} $orient]
    if {$turn eq "0"} {
        getcell $cell
    } else {
        getcell $cell $turn
    }
    select clear
    dict create box [rect_um [transform_rect $transform {*}$child]] transform $transform
}

# subcell point in the parent
proc layout::map {placed point} {
    lassign [point_nm $point] x y
    lmap value [transform [dict get $placed transform] $x $y] {um $value}
}

# via stack at a point in um. li, m1 and m2 pads meet minimum area alone,
# an m3 pad (0.37 um square) only on an m3 wire
proc layout::via {from to x y} {
    variable metals
    set bottom [lsearch $metals $from]
    set top [lsearch $metals $to]
    if {$bottom < 0 || $top < 0} {
        error "layout: via from $from to $to"
    }
    if {$bottom > $top} {
        lassign [list $bottom $top] top bottom
    }
    set x [nm $x]
    set y [nm $y]
    for {set level $bottom} {$level < $top} {incr level} {
        switch -- [lindex $metals $level] {
            li {
                square li $x $y 250
                square mcon $x $y 170
                square m1 $x $y 290
            }
            m1 {
                square m1 $x $y 320
                square via1 $x $y 260
                square m2 $x $y 320
            }
            m2 {
                square m2 $x $y 370
                square via2 $x $y 280
                square m3 $x $y 370
            }
        }
    }
}

# manhattan wire through points in um; a diagonal step turns horizontally first
proc layout::wire {layer width args} {
    set width [nm $width]
    if {$width % 10 != 0} {
        error "layout: wire width [um $width] is not a multiple of 10 nm"
    }
    set half [expr {$width / 2}]
    set points {}
    foreach point $args {
        set point [point_nm $point]
        if {[llength $points] > 0} {
            lassign [lindex $points end] px py
            lassign $point qx qy
            if {$px != $qx && $py != $qy} {
                lappend points [list $qx $py]
            }
        }
        lappend points $point
    }
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] x0 y0
        lassign [lindex $points $index] x1 y1
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# joins points to one track, horizontal at y = coordinate for axis x and
# vertical at x = coordinate for axis y, each by a stub on layer stub.
# reach lengthens the track to further coordinates. gives the track's ends
proc layout::bus {points from stub track axis coordinate width {reach {}}} {
    set along {}
    foreach point $points {
        lassign $point x y
        if {$axis eq "x"} {
            set end [list $x $coordinate]
            lappend along $x
        } else {
            set end [list $coordinate $y]
            lappend along $y
        }
        if {$from ne $stub} {
            via $from $stub $x $y
        }
        if {[point_nm $point] ne [point_nm $end]} {
            wire $stub $width $point $end
        }
        if {$stub ne $track} {
            via $stub $track {*}$end
        }
    }
    lappend along {*}$reach
    set low [tcl::mathfunc::min {*}$along]
    set high [tcl::mathfunc::max {*}$along]
    if {$axis eq "x"} {
        set ends [list [list $low $coordinate] [list $high $coordinate]]
    } else {
        set ends [list [list $coordinate $low] [list $coordinate $high]]
    }
    if {$low != $high} {
        wire $track $width {*}$ends
    }
    return $ends
}

# contacts stop inset nm short of both ends of the strip
proc layout::tap_strip {kind x0 y0 x1 y1 inset} {
    switch -- $kind {
        ptap {lassign {psd psc} diffusion contact}
        ntap {lassign {nsd nsc} diffusion contact}
        default {error "layout: unknown tap $kind"}
    }
    rect $diffusion $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    if {$x1 - $x0 >= $y1 - $y0} {
        set middle [expr {($y0 + $y1) / 2}]
        set cut [list [expr {$x0 + $inset}] [expr {$middle - 85}] [expr {$x1 - $inset}] [expr {$middle + 85}]]
        set length [expr {$x1 - $x0 - 2 * $inset}]
    } else {
        set middle [expr {($x0 + $x1) / 2}]
        set cut [list [expr {$middle - 85}] [expr {$y0 + $inset}] [expr {$middle + 85}] [expr {$y1 - $inset}]]
        set length [expr {$y1 - $y0 - 2 * $inset}]
    }
    if {$length >= 170} {
        rect $contact {*}$cut
        rect mcon {*}$cut
    }
}

# ptap or ntap strip with li and metal1, rectangle in um
proc layout::tap {kind x0 y0 x1 y1} {
    set box [lmap value [list $x0 $y0 $x1 $y1] {nm $value}]
    if {$kind eq "ntap"} {
        lassign $box a0 b0 a1 b1
        rect nwell [expr {$a0 - 180}] [expr {$b0 - 180}] [expr {$a1 + 180}] [expr {$b1 + 180}]
    }
    tap_strip $kind {*}$box 120
}

# closed tap ring just outside a rectangle in um; the ntap ring's n-well
# fills the inside. gives the outer box and the middle of each side
proc layout::ring {kind x0 y0 x1 y1 {width 0.41}} {
    set x0 [nm $x0]
    set y0 [nm $y0]
    set x1 [nm $x1]
    set y1 [nm $y1]
    set band [nm $width]
    set outer [list [expr {$x0 - $band}] [expr {$y0 - $band}] [expr {$x1 + $band}] [expr {$y1 + $band}]]
    lassign $outer o0 p0 o1 p1
    if {$kind eq "ntap"} {
        rect nwell [expr {$o0 - 180}] [expr {$p0 - 180}] [expr {$o1 + 180}] [expr {$p1 + 180}]
    }
    set inset [expr {$band + 120}]
    tap_strip $kind $o0 $p0 $o1 $y0 $inset
    tap_strip $kind $o0 $y1 $o1 $p1 $inset
    tap_strip $kind $o0 $p0 $x0 $p1 $inset
    tap_strip $kind $x1 $p0 $o1 $p1 $inset
    set half [expr {$band / 2}]
    set middle_x [middle $x0 $x1]
    set middle_y [middle $y0 $y1]
    dict create box [rect_um $outer] \
        bottom [list [um $middle_x] [um [expr {$p0 + $half}]]] \
        top [list [um $middle_x] [um [expr {$p1 - $half}]]] \
        left [list [um [expr {$o0 + $half}]] [um $middle_y]] \
        right [list [um [expr {$o1 - $half}]] [um $middle_y]]
}

# port label on a metal rectangle in um, in the edit cell
proc layout::pin {name layer x0 y0 x1 y1} {
    rect $layer [nm $x0] [nm $y0] [nm $x1] [nm $y1]
    label $name c $layer
    port make
}

# magic drc, full style, of the edit cell; gives the count
proc layout::check {} {
    set scale [expr {[internal] / 1000.0}]
    drc euclidean on
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {$count > 0} {
        foreach {why boxes} [drc listall why] {
            puts "drc: $why ([llength $boxes])"
            foreach box [lrange $boxes 0 4] {
                puts "  at [lmap value $box {format %.3f [expr {$value * $scale}]}]"
            }
        }
    }
    return $count
}

# extracted netlist and gds into folder. once magic has made cif (gds write,
# or drc in the full style) it extracts no res_xhigh_po segments and writes
# them without URPM, so a cell with resistors is written before its check
proc layout::write {cell folder} {
    file mkdir $folder
    set here [pwd]
    cd $folder
    load $cell
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
    gds write $cell.gds
    cd $here
}
