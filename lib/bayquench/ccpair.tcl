# CROSS-COUPLED PAIR
# Devices A (drain P, gate N) and B (drain N, gate P) share the source S. Units are
# laid in one row in ABBA order between two dummies, all inside a substrate ring.
#
#   metal 1  device stripes, gate straps, dummy shorts, ring
#   metal 2  P, N and S tracks over the row, gate rails above and below it
#   metal 3  P and N bars at both row ends, joining tracks to rails

proc bq::ccpair_pattern {units} {
    set pattern {}
    for {set i 0} {$i < $units / 2} {incr i} { lappend pattern A B B A }
    return [list D {*}$pattern D]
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
    set bar_width 0.5
    set bar_space 0.4
    set bars_left [list 0.0 [expr {$bar_width + $bar_space}]]
    set x [expr {2 * $bar_width + $bar_space + 0.8}]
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
    set bars_right [list [expr {$row_right + 0.8}] [expr {$row_right + 0.8 + $bar_width + $bar_space}]]
    set geometry [lindex $units_placed 0 2]
    set centre [dict get $geometry centre]
    set pad_top [dict get $geometry pad_top]
    set pad_bottom [dict get $geometry pad_bottom]

    # TRACK AND RAIL LEVELS
    set track [expr {$w >= 3.0 ? 0.5 : 0.36}]
    set step [expr {max($track + 0.14, min(1.0, $w / 2.0 - $track / 2.0 - 0.1))}]
    set level(S) [expr {$centre + $step}]
    set level(P) $centre
    set level(N) [expr {$centre - $step}]
    set rail 0.4
    set near_top [expr {$pad_top + 0.115 + 0.5}]
    set far_top [expr {$near_top + 0.75}]
    set near_bottom [expr {$pad_bottom - 0.115 - 0.5}]
    set far_bottom [expr {$near_bottom - 0.75}]
    set rail_y [dict create N [list $near_top $near_bottom] P [list $far_top $far_bottom]]

    set x_first [lindex $bars_left 0]
    set x_last [expr {[lindex $bars_right 1] + $bar_width}]
    foreach net {P N} {
        bq::rect m2 $x_first [expr {$level($net) - $track / 2}] $x_last [expr {$level($net) + $track / 2}]
        foreach y [dict get $rail_y $net] {
            bq::rect m2 $x_first [expr {$y - $rail / 2}] $x_last [expr {$y + $rail / 2}]
        }
    }
    set first_unit [lindex $units_placed 1 1]
    bq::rect m2 [lindex $first_unit 0] [expr {$level(S) - $track / 2}] \
        [expr {$x_last + 3.0}] [expr {$level(S) + $track / 2}]

    # UNITS
    foreach unit $units_placed {
        lassign $unit role bbox geometry
        set columns [dict get $geometry columns]
        set gates [dict get $geometry gates]
        if {$role eq "D"} {
            bq::rect m1 [lindex $bbox 0] [expr {$pad_bottom - 0.115}] [lindex $bbox 2] [expr {$pad_top + 0.115}]
            continue
        }
        set drain [expr {$role eq "A" ? "P" : "N"}]
        set gate_net [expr {$role eq "A" ? "N" : "P"}]
        for {set k 0} {$k < [llength $columns]} {incr k} {
            set net [expr {$k % 2 ? "S" : $drain}]
            bq::via via1 [lindex $columns $k] $level($net)
        }

        # Gate straps. Under 0.26 um of length the generator alternates the gate
        # contacts, even fingers below and odd fingers above.
        set top_gates {}
        set bottom_gates {}
        for {set j 0} {$j < [llength $gates]} {incr j} {
            if {$j % 2 || $l >= 0.26} { lappend top_gates [lindex $gates $j] }
            if {$j % 2 == 0 || $l >= 0.26} { lappend bottom_gates [lindex $gates $j] }
        }
        foreach side {top bottom} pad [list $pad_top $pad_bottom] list [list $top_gates $bottom_gates] \
                target [dict get $rail_y $gate_net] {
            set xa [expr {[lindex $list 0] - 0.145}]
            set xb [expr {[lindex $list end] + 0.145}]
            bq::rect m1 $xa [expr {$pad - 0.115}] $xb [expr {$pad + 0.115}]
            set stub [lindex $list [expr {[llength $list] / 2}]]
            bq::rect m1 [expr {$stub - 0.13}] $pad [expr {$stub + 0.13}] $target
            bq::via via1 $stub $target
        }
    }

    # BARS
    set bar_bottom [expr {$far_bottom - $rail / 2}]
    set bar_top [expr {$far_top + $rail / 2}]
    foreach {net left} [list P [lindex $bars_left 0] N [lindex $bars_left 1] \
                            N [lindex $bars_right 0] P [lindex $bars_right 1]] {
        set middle [expr {$left + $bar_width / 2}]
        bq::rect m3 $left $bar_bottom [expr {$left + $bar_width}] $bar_top
        foreach y [list $level($net) {*}[dict get $rail_y $net]] {
            bq::via via2 $middle $y
        }
    }

    # RING
    set ring [bq::guard [expr {$x_first - 0.6}] [expr {$bar_bottom - 0.6}] \
                        [expr {$x_last + 0.6}] [expr {$bar_top + 0.6}] -width 0.6]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    foreach unit $units_placed {
        lassign $unit role bbox
        if {$role ne "D"} continue
        set xa [expr {[lindex $bbox 0] + 0.1}]
        set xb [expr {[lindex $bbox 2] - 0.1}]
        bq::rect m1 $xa $iy1 $xb [expr {$pad_bottom - 0.115}]
        bq::rect m1 $xa [expr {$pad_top + 0.115}] $xb $iy2
    }

    # PINS
    set pin_top [expr {$oy2 + 1.0}]
    foreach net {P N} left [lrange $bars_left 0 1] index {1 2} {
        bq::rect m3 $left $bar_top [expr {$left + $bar_width}] $pin_top
        bq::pin $net m3 $left [expr {$pin_top - 0.5}] [expr {$left + $bar_width}] $pin_top $index
    }
    bq::pin S m2 [expr {$x_last + 2.5}] [expr {$level(S) - $track / 2}] \
        [expr {$x_last + 3.0}] [expr {$level(S) + $track / 2}] 3
    bq::pin VSS m1 $ox1 $oy1 $ix1 $oy2 4

    tech revert
    set pins [dict create \
        P [list m3 [lindex $bars_left 0] [expr {$pin_top - 0.5}] [expr {[lindex $bars_left 0] + $bar_width}] $pin_top] \
        N [list m3 [lindex $bars_left 1] [expr {$pin_top - 0.5}] [expr {[lindex $bars_left 1] + $bar_width}] $pin_top] \
        S [list m2 [expr {$x_last + 2.5}] [expr {$level(S) - $track / 2}] [expr {$x_last + 3.0}] [expr {$level(S) + $track / 2}]] \
        VSS [list m1 $ox1 $oy1 $ix1 $oy2]]
    return [dict create cell $name pins $pins ring [dict get $ring outer] \
        bbox [list $ox1 $oy1 [expr {$x_last + 3.0}] $pin_top]]
}
