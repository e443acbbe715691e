# CROSS-COUPLED PAIR
# Devices A (drain P, gate N) and B (drain N, gate P) share the source S. Units are
# laid in one row in ABBA order between two dummies, all inside a substrate ring.
#
#   metal 1  device stripes, gate straps, dummy shorts, ring
#   metal 2  P, N and S tracks over the row, gate rails above and below it
#   metal 3  stripes over every unit, joining its tracks and rails to the buses
#   metal 4  P and N buses above the ring, S bus below it (with metal 3)
#
# Each unit reaches the buses through its own metal 3 stripes, so no RF current runs
# along the row in thin metal 2. The cross-coupling is made at every unit, where a
# drain stripe crosses the gate rail of its own net.

proc bq::ccpair_pattern {units} {
    set pattern {}
    for {set i 0} {$i < $units / 2} {incr i} { lappend pattern A B B A }
    return [list D {*}$pattern D]
}

# Stripe centres over a unit, alternating drain and source, at least one of each.
proc bq::ccpair_stripes {left right} {
    set span [expr {$right - $left}]
    if {$span >= 4.0} {
        set width 1.0
        set pitch 2.4
    } else {
        set width 0.4
        set pitch 0.8
    }
    set count [expr {int(floor(($span - $width) / $pitch)) + 1}]
    if {$count < 2} { error "bq::ccpair: a unit $span um wide has no room for two metal 3 stripes" }
    set first [expr {($left + $right) / 2.0 - ($count - 1) * $pitch / 2.0}]
    set stripes {}
    for {set i 0} {$i < $count} {incr i} {
        lappend stripes [list [expr {$i % 2 ? "S" : "D"}] [expr {$first + $i * $pitch}]]
    }
    return [list $width $stripes]
}

proc bq::ccpair {name params} {
    set params [bq::ccpair_check $params]
    dict with params {}
    set device sky130_fd_pr__nfet_01v8_lvt
    set dummy_fingers 2
    set gap 0.6

    bq::new_cell $name
    tech unlock *
    snap internal

    set active [bq::device_cell $device w $w l $l nf $nf m 1 guard 0 full_metal 1]
    set spare [bq::device_cell $device w $w l $l nf $dummy_fingers m 1 guard 0 full_metal 1]

    # PLACEMENT
    set x 0.0
    set units_placed {}
    foreach role [bq::ccpair_pattern $units] {
        if {$role eq "D"} {
            set bbox [bq::place $spare $x 0]
            set fingers $dummy_fingers
        } else {
            set bbox [bq::place $active $x 0]
            set fingers $nf
        }
        lappend units_placed [list $role $bbox [bq::mos_geometry $bbox $w $fingers]]
        set x [expr {[lindex $bbox 2] + $gap}]
    }
    set row_right [expr {$x - $gap}]
    set geometry [lindex $units_placed 0 2]
    set centre [dict get $geometry centre]
    set pad_top [dict get $geometry pad_top]
    set pad_bottom [dict get $geometry pad_bottom]
    set reach_top [dict get $geometry reach_top]
    set reach_bottom [dict get $geometry reach_bottom]

    # LEVELS
    set track [expr {$w >= 3.0 ? 0.5 : 0.36}]
    set step [expr {max($track + 0.14, min(1.0, $w / 2.0 - $track / 2.0 - 0.1))}]
    set level(S) [expr {$centre + $step}]
    set level(P) $centre
    set level(N) [expr {$centre - $step}]
    set rail 0.6
    set near_top [expr {$reach_top + 0.6}]
    set far_top [expr {$near_top + 1.0}]
    set near_bottom [expr {$reach_bottom - 0.6}]
    set far_bottom [expr {$near_bottom - 1.0}]
    set rail_y [dict create N [list $near_top $near_bottom] P [list $far_top $far_bottom]]

    set ring_inner [list -0.8 [expr {$far_bottom - $rail / 2 - 0.8}] \
                        [expr {$row_right + 0.8}] [expr {$far_top + $rail / 2 + 0.8}]]
    set ring_width 0.6
    set bus 2.0
    set bus_space 1.0
    set bus_y(P) [expr {[lindex $ring_inner 3] + $ring_width + $bus_space}]
    set bus_y(N) [expr {$bus_y(P) + $bus + $bus_space}]
    set bus_y(S) [expr {[lindex $ring_inner 1] - $ring_width - $bus_space - $bus}]
    set row_left [lindex $units_placed 0 1 0]

    # TRACKS, RAILS AND BUSES
    foreach net {P N S} {
        bq::rect m2 $row_left [expr {$level($net) - $track / 2}] $row_right [expr {$level($net) + $track / 2}]
        bq::rect m4 $row_left $bus_y($net) $row_right [expr {$bus_y($net) + $bus}]
    }

    # Only source stripes reach the S bus, so it is doubled in metal 3, which also lets
    # a tail below land its own stripes anywhere on it.
    bq::rect m3 $row_left $bus_y(S) $row_right [expr {$bus_y(S) + $bus}]
    foreach net {P N} {
        foreach y [dict get $rail_y $net] {
            bq::rect m2 $row_left [expr {$y - $rail / 2}] $row_right [expr {$y + $rail / 2}]
        }
    }

    # UNITS
    foreach unit $units_placed {
        lassign $unit role bbox geometry
        set columns [dict get $geometry columns]
        set gates [dict get $geometry gates]
        if {$role eq "D"} {
            bq::rect m1 [lindex $bbox 0] $reach_bottom [lindex $bbox 2] $reach_top
            continue
        }
        set drain [expr {$role eq "A" ? "P" : "N"}]
        set gate_net [expr {$role eq "A" ? "N" : "P"}]
        bq::column_vias $columns $level($drain) $level(S)

        # Gate straps. Under 0.26 um of length the generator alternates the gate
        # contacts, even fingers below and odd fingers above.
        set top_gates {}
        set bottom_gates {}
        for {set j 0} {$j < [llength $gates]} {incr j} {
            if {$j % 2 || $l >= 0.26} { lappend top_gates [lindex $gates $j] }
            if {$j % 2 == 0 || $l >= 0.26} { lappend bottom_gates [lindex $gates $j] }
        }
        foreach pad [list $pad_top $pad_bottom] list [list $top_gates $bottom_gates] \
                target [dict get $rail_y $gate_net] {
            bq::gate_strap [expr {[lindex $list 0] - 0.145}] [expr {[lindex $list end] + 0.145}] $pad
            foreach stub [list [lindex $list 0] [lindex $list end]] {
                bq::rect m1 [expr {$stub - 0.13}] $pad [expr {$stub + 0.13}] $target
                bq::via via1 $stub $target
            }
        }

        # Stripes. A drain stripe runs from its own bottom gate rail to its bus and
        # takes a via at each crossing of its own net; a source stripe runs down to S.
        lassign [bq::ccpair_stripes [lindex $bbox 0] [lindex $bbox 2]] width stripes
        set half [expr {$width / 2.0}]
        foreach stripe $stripes {
            lassign $stripe kind middle
            if {$kind eq "D"} {
                set rails [dict get $rail_y $drain]
                set bottom [expr {[lindex $rails 1] - $rail / 2}]
                set top [expr {$bus_y($drain) + $bus}]
                bq::rect m3 [expr {$middle - $half}] $bottom [expr {$middle + $half}] $top
                foreach y [list $level($drain) {*}$rails] {
                    bq::via via2 $middle $y [expr {$width - 0.1}]
                }
                bq::via via3 $middle [expr {$bus_y($drain) + $bus / 2}] [expr {$width - 0.1}] [expr {$bus - 0.2}]
            } else {
                set top [expr {$level(S) + $track / 2}]
                bq::rect m3 [expr {$middle - $half}] $bus_y(S) [expr {$middle + $half}] $top
                bq::via via2 $middle $level(S) [expr {$width - 0.1}]
                bq::via via3 $middle [expr {$bus_y(S) + $bus / 2}] [expr {$width - 0.1}] [expr {$bus - 0.2}]
            }
        }
    }

    # RING
    set ring [bq::guard {*}$ring_inner -width $ring_width]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    foreach unit $units_placed {
        lassign $unit role bbox
        if {$role ne "D"} continue
        set xa [expr {[lindex $bbox 0] + 0.1}]
        set xb [expr {[lindex $bbox 2] - 0.1}]
        bq::rect m1 $xa $iy1 $xb $reach_bottom
        bq::rect m1 $xa $reach_top $xb $iy2
    }

    # PINS
    set pins {}
    foreach net {P N S} index {1 2 3} {
        set pin [list $row_left $bus_y($net) [expr {$row_left + 2.0}] [expr {$bus_y($net) + $bus}]]
        bq::pin $net m4 {*}$pin $index
        dict set pins $net [list m4 $row_left $bus_y($net) $row_right [expr {$bus_y($net) + $bus}]]
    }
    bq::pin VSS m1 $ox1 $oy1 $ix1 $oy2 4
    dict set pins VSS [list m1 $ox1 $oy1 $ix1 $oy2]

    tech revert
    return [dict create cell $name pins $pins ring [dict get $ring outer] \
        bbox [list $ox1 $bus_y(S) $ox2 [expr {$bus_y(N) + $bus}]]]
}
