# GUARD RING
# A closed tap loop around the box (x1 y1 x2 y2), which is its inner edge: substrate taps,
# or with -type ntap well taps, whose n-well the caller draws. Tap diffusion, local
# interconnect and metal 1 each form a full loop. Contacts stop short of the corners so
# that the licon and mcon arrays never meet at an angle.

proc bq::guard {x1 y1 x2 y2 args} {
    set options [dict merge {-width 0.6 -type ptap} $args]
    set width [dict get $options -width]
    switch -- [dict get $options -type] {
        ptap { set tap psd; set contact psc }
        ntap { set tap nsd; set contact nsc }
        default { error "bq::guard: -type is ptap or ntap, not [dict get $options -type]" }
    }
    if {$width < 0.41} { error "bq::guard: width $width is under 0.41 um" }

    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] \
                   [expr {$x2 + $width}] [expr {$y2 + $width}]]
    lassign $outer ox1 oy1 ox2 oy2
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $oy1 $x1 $oy2] \
        [list $x2 $oy1 $ox2 $oy2]]

    # DIFFUSION AND METAL LOOPS
    foreach side $sides {
        bq::rect $tap {*}$side
        bq::rect li {*}$side
        bq::rect m1 {*}$side
    }

    # CONTACT STRIPES
    set half 0.085
    set corner [expr {$width + 0.3}]
    set xm [expr {($ox1 + $x1) / 2.0}]
    set xp [expr {($x2 + $ox2) / 2.0}]
    set ym [expr {($oy1 + $y1) / 2.0}]
    set yp [expr {($y2 + $oy2) / 2.0}]
    foreach {xa ya xb yb} [list \
        [expr {$ox1 + $corner}] [expr {$ym - $half}] [expr {$ox2 - $corner}] [expr {$ym + $half}] \
        [expr {$ox1 + $corner}] [expr {$yp - $half}] [expr {$ox2 - $corner}] [expr {$yp + $half}] \
        [expr {$xm - $half}] [expr {$oy1 + $corner}] [expr {$xm + $half}] [expr {$oy2 - $corner}] \
        [expr {$xp - $half}] [expr {$oy1 + $corner}] [expr {$xp + $half}] [expr {$oy2 - $corner}]] {
        bq::ring_segments $contact $xa $ya $xb $yb
        bq::rect mcon $xa $ya $xb $yb
    }
    return [dict create outer $outer inner [list $x1 $y1 $x2 $y2] width $width]
}

# Tap contacts in 2 um segments every 4 um. Full-length licon stripes give the resistance
# extraction a node at every cut, thousands on a large ring, which slows every bench
# that simulates the cell; half the cuts at most double the ring's tap resistance.
proc bq::ring_segments {layer xa ya xb yb} {
    set horizontal [expr {($xb - $xa) > ($yb - $ya)}]
    set start [expr {$horizontal ? $xa : $ya}]
    set stop [expr {$horizontal ? $xb : $yb}]
    for {set at $start} {$at < $stop} {set at [expr {$at + 4.0}]} {
        set end [expr {min($at + 2.0, $stop)}]
        if {$end - $at < 0.17} break
        if {$horizontal} {
            bq::rect $layer $at $ya $end $yb
        } else {
            bq::rect $layer $xa $at $xb $end
        }
    }
}
