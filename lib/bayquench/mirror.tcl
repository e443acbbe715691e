# RATIOED MIRROR ARRAY
# Unit devices turned on their side, gate across the row, drain contacts above the gate and
# source contacts below it. Neighbours in the active part of a row share one gate contact
# column; a dummy at each end keeps its own, on VSS. The placement is bq::mirror_pattern.
#
#   tap      a stripe between rows, in tap and local interconnect, joined to the ring
#   metal 1  contact rows, gate columns, one drain and one source stub over every unit
#   metal 2  G and drain tracks over the upper half of each row, source tracks below
#   metal 3  one spine per net across all rows: G to the bottom edge, the others to the top
#
# Every unit carries both stubs over the same span, whichever tracks it lands on, so the
# metal over each gate is the same in all groups.

# Vias on a horizontal metal 2 track: the wider enclosure runs along the track, and along
# the stub or spine on the other layer. The kit's draw procedures turn it across the track.
proc bq::mirror_via1 {x y} {
    bq::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    bq::rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    bq::rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc bq::mirror_via2 {x y} {
    bq::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    bq::rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    bq::rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

# Spine positions, evenly spread
proc bq::mirror_spines {nets candidates} {
    set candidates [lsort -real -unique $candidates]
    set first [lindex $candidates 0]
    set last [lindex $candidates end]
    set count [llength $nets]
    set taken {}
    set spines {}
    for {set j 0} {$j < $count} {incr j} {
        set target [expr {$count == 1 ? ($first + $last) / 2.0 : $first + $j * ($last - $first) / ($count - 1.0)}]
        set best ""
        foreach x $candidates {
            if {[llength $taken] && $x < [lindex $taken end] + 0.7} continue
            if {$best eq "" || abs($x - $target) < abs($best - $target)} { set best $x }
        }
        if {$best eq ""} { error "bq::mirror: no room over the array for the spine of [lindex $nets $j]" }
        lappend taken $best
        lappend spines [lindex $nets $j] $best
    }
    return $spines
}

proc bq::mirror {name params} {
    set params [bq::mirror_check $params]
    dict with params {}
    dict with bq::mirror_rule {}
    set groups [llength $ratios]
    set rows [bq::mirror_rows $params]
    set pattern [bq::mirror_pattern $ratios $rows]
    set shape [bq::mirror_shape $params $rows]
    set row_pitch [dict get $shape pitch]
    set offset [dict get $shape offset]
    set half_height [dict get $shape half_height]

    bq::new_cell $name
    tech unlock *
    snap internal
    set unit [bq::device_cell sky130_fd_pr__nfet_01v8_lvt w $w l $l nf 1 m 1 guard 0 full_metal 1 topc 1 botc 1]

    # UNIT GEOMETRY
    set active_pitch [expr {$w + $shared}]
    set dummy_pitch [expr {$w + $dummy_gap}]
    set pad_x [expr {$w / 2.0 + 0.275}]
    set pad_metal [expr {$w / 2.0 + 0.39}]
    set contact_top [expr {$l / 2.0 + $contact}]
    set stub_x [expr {min($w / 4.0 + 0.1, $w / 2.0 - 0.13)}]
    set stub_half 0.13
    set longest [tcl::mathfunc::max {*}[dict get $shape lengths]]
    set array_half [expr {($longest - 1) * $active_pitch / 2.0 + $dummy_pitch + $pad_metal}]

    # TRACKS
    set nets [list G]
    for {set k 1} {$k < $groups} {incr k} { lappend nets D$k }
    for {set k 0} {$k < $groups} {incr k} { lappend nets S$k }
    dict set level G $offset
    for {set k 1} {$k < $groups} {incr k} { dict set level D$k [expr {$offset + $k * $track}] }
    for {set k 0} {$k < $groups} {incr k} { dict set level S$k [expr {-$offset - $k * $track}] }
    set reach [dict get $shape reach]
    set drain_stub [list [expr {$offset - 0.2}] [expr {max($contact_top, $reach)}]]
    set source_stub [list [expr {-max($contact_top, $reach)}] [expr {0.2 - $offset}]]

    # RING
    set inner_half [expr {$array_half + $margin}]
    set bottom [expr {-$half_height - $margin}]
    set top [expr {($rows - 1) * $row_pitch + $half_height + $margin}]
    set ring [bq::guard -$inner_half $bottom $inner_half $top -width $ring]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2

    # SPINES
    # Candidates on a 50 nm step, clear of the stub vias of every row
    set stubs {}
    for {set r 0} {$r < $rows} {incr r} {
        set count [expr {[llength [lindex $pattern $r]] - 2}]
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {($i - ($count - 1) / 2.0) * $active_pitch}]
            lappend stubs [expr {$x - $stub_x}] [expr {$x + $stub_x}]
        }
    }
    set candidates {}
    for {set x [expr {0.2 - $array_half}]} {$x <= $array_half - 0.2} {set x [expr {$x + 0.05}]} {
        set clear 1
        foreach stub $stubs {
            if {abs($x - $stub) < 0.3} { set clear 0; break }
        }
        if {$clear} { lappend candidates [bq::on_grid $x] }
    }
    set order [list S0]
    for {set k 1} {$k < $groups} {incr k} { lappend order D$k S$k }
    set order [linsert $order [expr {[llength $order] / 2 + 1}] G]
    set spines [bq::mirror_spines $order $candidates]
    set g_spine [dict get $spines G]

    # ROWS
    for {set r 0} {$r < $rows} {incr r} {
        set centre [expr {$r * $row_pitch}]
        set row [lindex $pattern $r]
        set count [expr {[llength $row] - 2}]
        set first [expr {-($count - 1) * $active_pitch / 2.0}]
        set last [expr {-$first}]

        foreach net $nets {
            set y [expr {$centre + [dict get $level $net]}]
            bq::rect m2 -$array_half [expr {$y - 0.15}] $array_half [expr {$y + 0.15}]
        }

        # dummies, shorted and tied to the ring in metal 1
        foreach x [list [expr {$first - $dummy_pitch}] [expr {$last + $dummy_pitch}]] side {-1 1} {
            bq::set_box $x $centre $x $centre
            getcell $unit 90 child 0 0 parent [bq::on_grid $x]um [bq::on_grid $centre]um
            magic::select clear
            bq::rect m1 [expr {$x - $pad_metal}] [expr {$centre - $contact_top}] \
                [expr {$x + $pad_metal}] [expr {$centre + $contact_top}]
            set ring_x [expr {$side < 0 ? $ix1 : $ix2}]
            bq::rect m1 $ring_x [expr {$centre - $contact_top}] [expr {$x - $side * $pad_metal}] [expr {$centre + $contact_top}]
        }

        # units and their stubs
        set gate_columns {}
        for {set i 0} {$i < $count} {incr i} {
            set group [lindex $row [expr {$i + 1}]]
            set x [expr {$first + $i * $active_pitch}]
            bq::set_box $x $centre $x $centre
            getcell $unit 90 child 0 0 parent [bq::on_grid $x]um [bq::on_grid $centre]um
            magic::select clear
            set drain [expr {$group == 0 ? "G" : "D$group"}]
            set dx [expr {$x - $stub_x}]
            set sx [expr {$x + $stub_x}]
            bq::rect m1 [expr {$dx - $stub_half}] [expr {$centre + [lindex $drain_stub 0]}] \
                [expr {$dx + $stub_half}] [expr {$centre + [lindex $drain_stub 1]}]
            bq::rect m1 [expr {$sx - $stub_half}] [expr {$centre + [lindex $source_stub 0]}] \
                [expr {$sx + $stub_half}] [expr {$centre + [lindex $source_stub 1]}]
            bq::mirror_via1 $dx [expr {$centre + [dict get $level $drain]}]
            bq::mirror_via1 $sx [expr {$centre + [dict get $level S$group]}]
            lappend gate_columns [expr {$x - $pad_x}] [expr {$x + $pad_x}]
        }

        # Gate columns down to G. The G spine lands its own via 2 on the track, so no
        # via 1 is stacked under it.
        set g_y [expr {$centre + $offset}]
        foreach x [lsort -real -unique [lmap x $gate_columns { bq::on_grid $x }]] {
            bq::rect m1 [expr {$x - 0.115}] $centre [expr {$x + 0.115}] [expr {$g_y + 0.2}]
            if {abs($x - $g_spine) < 0.5} continue
            bq::mirror_via1 $x $g_y
        }

        foreach {net x} $spines {
            bq::mirror_via2 $x [expr {$centre + [dict get $level $net]}]
        }
    }

    # TAPS BETWEEN ROWS
    # No metal 1, so that stubs reaching past their contact rows may cross the stripe.
    for {set r 1} {$r < $rows} {incr r} {
        set y [expr {($r - 0.5) * $row_pitch}]
        bq::rect psd $ix1 [expr {$y - $tap / 2.0}] $ix2 [expr {$y + $tap / 2.0}]
        bq::rect li $ix1 [expr {$y - 0.165}] $ix2 [expr {$y + 0.165}]
        bq::ring_segments psc [expr {$ix1 + 0.3}] [expr {$y - 0.085}] [expr {$ix2 - 0.3}] [expr {$y + 0.085}]
    }

    # SPINES AND PINS
    set pins {}
    set index 1
    foreach net $nets {
        set x [dict get $spines $net]
        if {$net eq "G"} {
            set box [list [expr {$x - 0.2}] $oy1 [expr {$x + 0.2}] [expr {($rows - 1) * $row_pitch + $offset + 0.2}]]
            set label [list [expr {$x - 0.2}] $oy1 [expr {$x + 0.2}] [expr {$oy1 + 1.0}]]
        } else {
            set box [list [expr {$x - 0.2}] [expr {[dict get $level $net] - 0.2}] [expr {$x + 0.2}] $oy2]
            set label [list [expr {$x - 0.2}] [expr {$oy2 - 1.0}] [expr {$x + 0.2}] $oy2]
        }
        bq::rect m3 {*}$box
        bq::pin $net m3 {*}$label $index
        dict set pins $net [list m3 {*}[lmap value $box { bq::on_grid $value }]]
        incr index
    }
    bq::pin VSS m1 $ox1 $oy1 $ix1 $oy2 $index
    dict set pins VSS [list m1 {*}[lmap value [list $ox1 $oy1 $ix1 $oy2] { bq::on_grid $value }]]

    tech revert
    set outline [lmap value [dict get $ring outer] { bq::on_grid $value }]
    return [dict create cell $name pins $pins bbox $outline ring $outline rows $rows pattern $pattern]
}
