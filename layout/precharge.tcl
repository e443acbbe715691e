# C_G PRE-CHARGE
# Drawn as the cell sro_precharge. Devices stand in rows, each row over its own channel:
#
#   row P      VDD n-well: logic pfets
#   row N      logic nfets, the replica pair device, the foot, the segment switches, S2 and
#              the VG clamp
#   row C      the bootstrap MiM and C_G of CG[1]
#   row R      C_G of CG[0], the replica tail and the divider's two xhigh_po chains, whose
#              bars run up under channel C
#   row G      VDD n-well: the generator's switch and the generator; the bootstrap's pfets in
#              their own n-well on N1, then the divider's two clamp pfets in a VDD n-well, and
#              its clamp nfet in substrate
#
#   metal 1    device columns, gate straps, taps
#   metal 2    contact tracks over the multi-finger devices, every other channel track
#   metal 3    risers from every terminal down to the channel below its row, and one spine
#              per net on the right, which joins the channels and carries the ports down
#   metal 4    the other channel tracks, the MiM's top plate

namespace eval precharge {
    variable nlvt sky130_fd_pr__nfet_01v8_lvt
    variable plvt sky130_fd_pr__pfet_01v8_lvt
    variable pfet sky130_fd_pr__pfet_01v8
    variable nfet sky130_fd_pr__nfet_01v8
    variable pitch 0.8                  ;# risers, tracks and spines
}

# Terminal of a net at (x, y), already on metal 3; its riser drops to the row's channel.
proc precharge::terminal {net x y} {
    variable terminals
    lappend terminals [list $net $x $y]
}

# MOS SLOTS
# A one-finger device takes its source up and left, its drain higher up and right and its
# gate along the bottom pad to the left. Returns the slot's right edge.
proc precharge::single {device x_left top w l nets} {
    lassign $nets drain gate source
    set yc [expr {$top - $w / 2.0}]
    set x [expr {$x_left + 1.85 + ($l + 0.29) / 2.0}]
    set mos [bq::mos $device $x $yc w $w l $l nf 1 topc 0 botc 1]
    lassign [dict get $mos cols] c0 c1
    set source_y [expr {$top + 0.45}]
    set drain_y [expr {$top + 1.05}]
    set source_x [expr {$c0 - 0.55}]
    set drain_x [expr {$c1 + 0.55}]
    set gate_x [expr {$c0 - 1.35}]
    set pad [dict get $mos pad_bottom]

    bq::vline m1 $c0 $yc [expr {$source_y + 0.13}] 0.23
    bq::hline m1 $source_x $c0 $source_y 0.26
    bq::vline m1 $c1 $yc [expr {$drain_y + 0.13}] 0.23
    bq::hline m1 $c1 $drain_x $drain_y 0.26
    bq::gate_strap [expr {$gate_x - 0.1}] [expr {[dict get $mos gates] + 0.145}] $pad
    foreach net [list $source $drain $gate] px [list $source_x $drain_x $gate_x] py [list $source_y $drain_y $pad] {
        bq::via_stack $px $py
        precharge::terminal $net $px $py
    }
    return [expr {$drain_x + 0.3}]
}

# A multi-finger device: even columns on a metal 2 track above the centre, odd ones on a
# track below it, gate pads strapped on both sides and joined left of the first column.
proc precharge::multi {device x_left top w l nf nets} {
    lassign $nets drain gate source
    set yc [expr {$top - $w / 2.0}]
    set width [expr {$nf * (max($l, 0.185) + 0.29) + 0.29}]
    set mos [bq::mos $device [expr {$x_left + 1.6 + $width / 2.0}] $yc w $w l $l nf $nf]
    set cols [dict get $mos cols]
    set c0 [lindex $cols 0]
    set offset [expr {min(0.7, $w / 2.0 - 0.55)}]
    set even_y [expr {$yc + $offset}]
    set odd_y [expr {$yc - $offset}]
    bq::column_vias $cols $even_y $odd_y
    set even_x [expr {$c0 - 1.25}]
    set odd_x [expr {[lindex $cols end] + 0.55}]
    bq::hline m2 [expr {$even_x - 0.2}] [expr {[lindex $cols end-[expr {$nf % 2}]] + 0.15}] $even_y 0.3
    bq::hline m2 [expr {[lindex $cols 1] - 0.15}] [expr {$odd_x + 0.2}] $odd_y 0.3
    bq::via via2 $even_x $even_y
    bq::via via2 $odd_x $odd_y
    precharge::terminal $source $even_x $even_y
    precharge::terminal $drain $odd_x $odd_y

    set gate_x [expr {$c0 - 0.45}]
    set bottom_pad [dict get $mos pad_bottom]
    set top_pad [dict get $mos pad_top]
    set top_gates [dict get $mos top_gates]
    bq::gate_strap [expr {$gate_x - 0.115}] [expr {[lindex [dict get $mos bottom_gates] end] + 0.145}] $bottom_pad
    if {[llength $top_gates]} {
        bq::gate_strap [expr {$gate_x - 0.115}] [expr {[lindex $top_gates end] + 0.145}] $top_pad
        bq::vline m1 $gate_x [expr {$bottom_pad - 0.115}] [expr {$top_pad + 0.115}] 0.23
    }
    bq::via_stack $gate_x $bottom_pad
    precharge::terminal $gate $gate_x $bottom_pad
    return [expr {$odd_x + 0.3}]
}

proc precharge::mos {device x_left top w l nf nets} {
    if {$nf == 1} {
        return [precharge::single $device $x_left $top $w $l $nets]
    }
    return [precharge::multi $device $x_left $top $w $l $nf $nets]
}

# Tap stripe from x1 to x2 under the row's top, with its terminal at the left end.
proc precharge::tap_stripe {type x1 x2 y net} {
    set tap [expr {$type eq "ntap" ? "nsd" : "psd"}]
    set contact [expr {$type eq "ntap" ? "nsc" : "psc"}]
    foreach layer [list $tap li m1] {
        bq::rect $layer $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    }
    bq::ring_segments $contact [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
    bq::rect mcon [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
    set x [expr {$x1 + 0.5}]
    set y_low [expr {$y - 1.2}]
    bq::vline m1 $x $y $y_low 0.3
    bq::via_stack $x $y_low
    precharge::terminal $net $x $y_low
}

# The divider's clamps: two pfets on one diffusion, drains at the ends, the shared source in
# the middle tied down to the gate strap and up to the well's tap stripe at tap_y (VDD).
proc precharge::clamps {device x_left top w l tap_y nets} {
    lassign $nets left_drain right_drain
    set yc [expr {$top - $w / 2.0}]
    set width [expr {2 * ($l + 0.29) + 0.29}]
    set mos [bq::mos $device [expr {$x_left + 0.5 + $width / 2.0}] $yc w $w l $l nf 2 topc 0 botc 1]
    lassign [dict get $mos cols] c0 c1 c2
    set pad [dict get $mos pad_bottom]
    set gates [dict get $mos bottom_gates]
    bq::gate_strap [expr {[lindex $gates 0] - 0.145}] [expr {[lindex $gates end] + 0.145}] $pad
    bq::vline m1 $c1 [expr {$pad - 0.115}] $tap_y 0.23
    set drain_y [expr {$top + 0.45}]
    foreach column [list $c0 $c2] net [list $left_drain $right_drain] {
        bq::vline m1 $column $yc [expr {$drain_y + 0.13}] 0.23
        bq::via_stack $column $drain_y
        precharge::terminal $net $column $drain_y
    }
    return [expr {$c2 + 1.0}]
}

# Fingers of one width for a device of total width, none wider than widest and each on the
# 5 nm grid, l long. Returns {w l nf}.
proc precharge::fingers {total widest l} {
    set count [expr {int(ceil(double($total) / $widest - 1e-9))}]
    while {abs([bq::on_grid [expr {double($total) / $count}]] * $count - $total) > 1e-6} {
        incr count
    }
    return [list [bq::on_grid [expr {double($total) / $count}]] $l $count]
}

# A row of devices from x, their diffusion tops at top. Each entry: device w l nf nets.
proc precharge::device_row {x top entries} {
    foreach entry $entries {
        lassign $entry device w l nf nets
        set x [precharge::mos $device $x $top $w $l $nf $nets]
    }
    return $x
}

# DIVIDER CHAIN
# Bars of one generated cell joined in series by metal 1 jumpers at alternate ends; an even
# count leaves both ends at the top, where the terminals are taken. The count is the
# smallest even one whose bars stay within longest and divide the length on the 5 nm grid,
# so that the bars add up to the schematic's length exactly.
proc precharge::chain {x top total longest first_net last_net} {
    set bars [expr {int(ceil($total / $longest))}]
    if {$bars % 2} { incr bars }
    while {abs([bq::on_grid [expr {double($total) / $bars}]] * $bars - $total) > 1e-6} {
        incr bars 2
    }
    set segment [bq::on_grid [expr {double($total) / $bars}]]
    set cell [bq::device_cell sky130_fd_pr__res_xhigh_po_0p35 l $segment nx $bars guard 0]
    lassign [bq::cell_bbox $cell] rx1 ry1 rx2 ry2
    set bbox [bq::place $cell $x [expr {$top - ($ry2 - $ry1)}]]
    lassign $bbox bx1 by1 bx2 by2
    set first [expr {$bx1 + 0.175}]
    for {set k 0} {$k < $bars - 1} {incr k} {
        set xa [expr {$first + $k * 0.83 - 0.125}]
        set xb [expr {$first + ($k + 1) * 0.83 + 0.125}]
        if {$k % 2} {
            bq::rect m1 $xa [expr {$by2 - 0.03}] $xb [expr {$by2 - 0.33}]
        } else {
            bq::rect m1 $xa [expr {$by1 + 0.03}] $xb [expr {$by1 + 0.33}]
        }
    }
    set pad_y [expr {$by2 - 1.04}]
    set last [expr {$first + ($bars - 1) * 0.83}]
    foreach bar_x [list $first $last] net [list $first_net $last_net] {
        bq::via_stack $bar_x $pad_y
        precharge::terminal $net $bar_x $pad_y
    }
    return [list {*}$bbox $pad_y]
}

# BOOTSTRAP CAPACITOR
# The generator brings the bottom plate up to metal 4 along its right edge, so the top
# plate leaves from the middle of its left side, to a via 3 that keeps 1.34 um from the
# plate (capm.11) and 1.2 um from the bottom plate's metal 3 (capm.2b). The bottom plate
# leaves from its lower edge near the left. x is the slot's left edge.
proc precharge::mim {x top side bottom_net top_net} {
    set cell [bq::device_cell sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    lassign [bq::cell_bbox $cell] cx1 cy1 cx2 cy2
    set drop_x [expr {$x + 0.5}]
    set plate_left [expr {$drop_x + 1.6}]
    set bbox [bq::place $cell $plate_left [expr {$top - ($cy2 - $cy1)}]]
    set dx [expr {$plate_left - $cx1}]
    set dy [expr {$top - ($cy2 - $cy1) - $cy1}]
    lassign [bq::layer_bbox $cell m3] m3x1 m3y1 - -
    lassign [bq::layer_bbox $cell mimcap] capx1 capy1 capx2 capy2
    set plate_x [expr {$m3x1 + $dx + 0.8}]
    set plate_y [expr {$m3y1 + $dy}]
    bq::vline m3 $plate_x [expr {$plate_y + 0.5}] [expr {$plate_y - 0.3}] 0.4
    precharge::terminal $bottom_net $plate_x [expr {$plate_y - 0.3}]
    set mid_y [expr {($capy1 + $capy2) / 2.0 + $dy}]
    bq::hline m4 [expr {$drop_x - 0.3}] [expr {$capx1 + $dx + 1.0}] $mid_y 0.6
    bq::via via3 $drop_x $mid_y
    precharge::terminal $top_net $drop_x $mid_y
    return [list $x [expr {$plate_y - 0.5}] [lindex $bbox 2] [lindex $bbox 3]]
}

# CHANNELS
# Each net with a terminal in the row above takes a track, on metal 4 and metal 2 in turn,
# so that two nets share a pitch; the risers drop onto it. Tracks are drawn once the spines
# are placed. Returns the channel's bottom.
proc precharge::channel {top} {
    variable terminals
    variable pitch
    variable tracks
    set xs [lsort -real [lmap t $terminals { lindex $t 1 }]]
    for {set k 1} {$k < [llength $xs]} {incr k} {
        if {[lindex $xs $k] - [lindex $xs $k-1] < $pitch - 0.05} {
            error "precharge::channel: risers at [lindex $xs $k-1] and [lindex $xs $k] are too close"
        }
    }
    set y [expr {$top - 0.6}]
    set layer m4
    foreach net [lsort -unique [lmap t $terminals { lindex $t 0 }]] {
        set riser_xs {}
        foreach point $terminals {
            lassign $point name x y0
            if {$name ne $net} continue
            # no riser shorter than 0.9 um, for metal 3's minimum area
            set reach [expr {max(0.2, 0.45 - abs($y0 - $y) / 2.0)}]
            if {$y0 < $y} { set reach [expr {-$reach}] }
            bq::vline m3 $x [expr {$y0 + $reach}] [expr {$y - $reach}] 0.3
            bq::via [expr {$layer eq "m4" ? "via3" : "via2"}] $x $y
            lappend riser_xs $x
        }
        lappend tracks [list $net $y [tcl::mathfunc::min {*}$riser_xs] [tcl::mathfunc::max {*}$riser_xs] $layer]
        if {$layer eq "m4"} {
            set layer m2
        } else {
            set layer m4
            set y [expr {$y - $pitch}]
        }
    }
    set terminals {}
    if {$layer eq "m2"} { set y [expr {$y - $pitch}] }
    return [expr {$y + $pitch - 0.6}]
}

# CELL
# anchors: left and top of the cell, and optionally exits, a dict of port {y layer}. Returns
# the bbox, the substrate ring, the pins, which are on metal 3 at the bottom edge, the exits
# as {layer x1 y1 x2 y2} ending on the right edge, and the probe labels' points.
proc precharge::draw {name anchors} {
    variable nlvt
    variable plvt
    variable pfet
    variable nfet
    variable pitch
    variable terminals {}
    variable tracks {}
    dict with anchors {}
    bq::new_cell $name
    tech unlock *
    snap internal

    dict with ::sizes::pmirror {}
    dict with ::sizes::precharge {}
    dict with ::sizes::boost {}
    set pair_l [dict get $::sizes::pair l]
    set pair_w [dict get $::sizes::replica pair_w]
    set tail_w [dict get $::sizes::tail w]
    set tail_l [dict get $::sizes::tail l]
    set ring_width 0.6
    set inner_x1 [expr {$left + $ring_width}]
    set inner_y2 [expr {$top - $ring_width}]
    set x0 [expr {$inner_x1 + 2.0}]

    # ROW P
    set well_top [expr {$inner_y2 - 1.5}]
    set tap_y [expr {$well_top - 0.6}]
    set p_top [expr {$tap_y - 2.0}]
    set row_p [list \
        [list $plvt 0.84 0.35 1 {QB QUENCH VDD}] \
        [list $plvt 1.68 0.35 1 {MCGN C1 VDD}] \
        [list $plvt 1.68 0.35 1 {CGN C0 MCGN}] \
        [list $plvt 2.52 0.35 1 {MAPRE ENB VDD}] \
        [list $plvt 2.52 0.35 1 {MBPRE QB MAPRE}] \
        [list $plvt 2.52 0.35 1 {PRE CGN MBPRE}] \
        [list $plvt 3.36 0.35 1 {PREB PRE VDD}] \
        [list $plvt 1.68 0.35 1 {PRE2 PREB VDD}] \
        [list $plvt 3.36 0.35 3 {MASEL ENB VDD}] \
        [list $plvt 3.36 0.35 3 {MBSEL CGN MASEL}] \
        [list $plvt 3.36 0.35 3 {SEL QUENCH MBSEL}] \
        [list $plvt 3.36 0.35 2 {MRUN ENB VDD}] \
        [list $plvt 3.36 0.35 2 {RUN QUENCH MRUN}] \
        [list $plvt 3.36 0.35 1 {CL RUN VDD}] \
        [list $plvt 3.36 0.35 2 {X SEL VDD}] \
        [list $plvt 3.36 0.35 2 {D1 X VDD}]]
    set x [precharge::device_row [expr {$x0 + 1.0}] $p_top $row_p]
    set vdd_right [expr {$x + 0.3}]
    precharge::tap_stripe ntap [expr {$x0 - 0.2}] [expr {$vdd_right - 0.4}] $tap_y VDD

    set right $vdd_right
    set p_bottom [expr {$p_top - [tcl::mathfunc::max {*}[lmap entry $row_p { lindex $entry 1 }]] - 1.0}]
    bq::rect nwell [expr {$x0 - 0.6}] [expr {$p_bottom + 0.3}] $vdd_right $well_top
    set y [precharge::channel [expr {$p_bottom - 0.3}]]

    # ROW N
    set tap_y [expr {$y - 1.3}]
    set n_top [expr {$tap_y - 2.0}]
    set x [precharge::device_row [expr {$x0 + 1.0}] $n_top [list \
        [list $nlvt 0.42 0.15 1 {QB QUENCH VSS}] \
        [list $nlvt 0.42 0.15 1 {CGN C1 VSS}] \
        [list $nlvt 0.42 0.15 1 {CGN C0 VSS}] \
        [list $nlvt 0.42 0.15 1 {PRE ENB VSS}] \
        [list $nlvt 0.42 0.15 1 {PRE QB VSS}] \
        [list $nlvt 0.42 0.15 1 {PRE CGN VSS}] \
        [list $nlvt 1.68 0.15 1 {PREB PRE VSS}] \
        [list $nlvt 0.84 0.15 1 {PRE2 PREB VSS}] \
        [list $nlvt 1.68 0.15 1 {SEL ENB VSS}] \
        [list $nlvt 1.68 0.15 1 {SEL CGN VSS}] \
        [list $nlvt 1.68 0.15 1 {SEL QUENCH VSS}] \
        [list $nlvt 1.68 0.15 1 {RUN ENB VSS}] \
        [list $nlvt 1.68 0.15 1 {RUN QUENCH VSS}] \
        [list $nlvt 1.68 0.15 1 {CL RUN VSS}] \
        [list $nlvt 3.36 0.15 1 {X SEL VSS}] \
        [list $nlvt 3.36 0.15 1 {D1 X VSS}] \
        [list $nlvt $out_n 0.15 1 {G X VSS}] \
        [list $nlvt $pair_w $pair_l [expr {int($gen_pair_nf)}] {T VDD GREP}] \
        [list $nlvt {*}[precharge::fingers $foot $pair_w $switch_l] {FOOT PRE2 VSS}] \
        [list $nlvt {*}[precharge::fingers $seg_hi $pair_w $switch_l] {Z1 C1 VSS}] \
        [list $nlvt {*}[precharge::fingers $seg_lo $pair_w $switch_l] {Z0 C0 VSS}] \
        [list $nlvt {*}[precharge::fingers $s2 $pair_w $switch_l] {T G VG}] \
        [list $nlvt {*}[precharge::fingers $clamp $pair_w $switch_l] {VG CL VSS}]]]
    precharge::tap_stripe ptap [expr {$x0 - 0.2}] [expr {$x - 0.4}] $tap_y VSS

    set right [expr {max($right, $x)}]
    set y [precharge::channel [expr {$n_top - $pair_w - 1.3}]]

    # ROW C
    set tap_y [expr {$y - 1.3}]
    set c_top [expr {$tap_y - 2.0}]
    lassign [precharge::mim [expr {$x0 + 1.0}] [expr {$tap_y - 1.2}] $cap D1 N1] - cap_bottom cap_right -
    set x [precharge::device_row [expr {$cap_right + 0.5}] $c_top [list \
        [list $nlvt $tail_w $cap_l [expr {int($cap_hi)}] {Z1 T Z1}]]]
    set right [expr {max($right, $x)}]
    precharge::tap_stripe ptap [expr {$x0 - 0.2}] [expr {$x - 0.4}] $tap_y VSS
    set channel_c [expr {min($c_top - $tail_w - 1.3, $cap_bottom - 1.2)}]
    set y [precharge::channel $channel_c]

    # ROW R
    # The divider's bars stand right of the replica tail, from just under XCG1 down past this
    # row's channel, under the tracks of both; the row's tap stripe stops short of them. Poly
    # and metal 1 are free under a channel, and 1079 um of bars need the height. The MiM sits
    # left in row C and reaches lower than XCG1, which leaves room under XCG1 for the bars'
    # terminals above channel C's tracks.
    set divider_top [expr {$c_top - $tail_w - 1.3}]
    set pad_floor [expr {$channel_c - 0.1}]   ;# 0.5 um above channel C's first track
    set tap_y [expr {$y - 1.3}]
    set r_top [expr {$tap_y - 2.0}]
    set x [precharge::device_row [expr {$x0 + 1.0}] $r_top [list \
        [list $nlvt $tail_w $cap_l [expr {int($cap_lo)}] {Z0 T Z0}] \
        [list $nlvt $tail_w $tail_l [expr {int($gen_nf)}] {GREP TAP FOOT}]]]
    precharge::tap_stripe ptap [expr {$x0 - 0.2}] [expr {$x - 0.4}] $tap_y VSS
    set bar 19.0                        ;# longest bar
    if {$x + 1.5 < $cap_right + 1.0} { error "precharge: the divider would run under the MiM" }
    lassign [precharge::chain [expr {$x + 1.5}] $divider_top $r1 $bar T TAP] - r1_bottom x - pad_y
    lassign [precharge::chain [expr {$x + 1.5}] $divider_top $r2 $bar TAP FOOT] - r2_bottom x -
    if {$pad_y < $pad_floor} { error "precharge: the divider's terminals fall into channel C" }
    set right [expr {max($right, $x)}]
    set y [precharge::channel [expr {$r_top - $tail_w - 1.3}]]
    set y [expr {min($y, $r1_bottom - 0.6, $r2_bottom - 0.6)}]

    # ROW G
    # VDD n-well: the generator's switch and the generator; then the bootstrap's pfets in a well
    # of their own on N1, which rises above VDD; then the divider's two clamp pfets in a VDD
    # well and its clamp nfet in substrate.
    set well_top [expr {$y - 0.5}]
    set tap_y [expr {$well_top - 0.6}]
    set g_top [expr {$tap_y - 2.0}]
    set x [precharge::device_row [expr {$x0 + 1.0}] $g_top [list \
        [list $plvt 2 0.35 [expr {int($switch * $gen / 2)}] {PGS PREB VDD}] \
        [list $plvt $w $l [expr {int($gen)}] {T SUM PGS}]]]
    set vdd_right [expr {$x + 0.3}]
    precharge::tap_stripe ntap [expr {$x0 - 0.2}] [expr {$vdd_right - 0.4}] $tap_y VDD
    set g_bottom [expr {$g_top - $w - 1.0}]
    bq::rect nwell [expr {$x0 - 0.6}] [expr {$g_bottom + 0.3}] $vdd_right $well_top

    set n1_left [expr {$vdd_right + 1.4}]
    set x [precharge::device_row [expr {$n1_left + 1.4}] $g_top [list \
        [list $plvt $pre 0.35 1 {N1 G VDD}] \
        [list $plvt $out_p 0.35 1 {G X N1}]]]
    set n1_right [expr {$x + 0.3}]
    precharge::tap_stripe ntap [expr {$n1_left + 0.4}] [expr {$n1_right - 0.4}] $tap_y N1
    bq::rect nwell $n1_left [expr {$g_top - max($pre, $out_p) - 0.7}] $n1_right [expr {$tap_y + 0.6}]

    # divider clamps, 1.3 um from the N1 well
    set clamp_w 0.42
    set clamp_left [expr {$n1_right + 1.3}]
    set clamp_right [precharge::clamps $pfet [expr {$clamp_left + 1.5}] $g_top $clamp_w 1.0 $tap_y {TAP FOOT}]
    precharge::tap_stripe ntap [expr {$clamp_left + 0.4}] [expr {$clamp_right - 0.4}] $tap_y VDD
    bq::rect nwell $clamp_left [expr {$g_top - $clamp_w - 0.9}] $clamp_right [expr {$tap_y + 0.6}]

    # divider's nfet clamp, with its own substrate tap
    set cln_tap [expr {$clamp_right + 0.3}]
    set cln_right [precharge::single $nfet [expr {$cln_tap + 0.9}] $g_top $clamp_w 1.0 {TAP VSS VSS}]
    precharge::tap_stripe ptap $cln_tap [expr {$cln_right - 0.4}] $tap_y VSS
    set right [expr {max($right, $cln_right)}]
    set y [precharge::channel [expr {$g_top - $w - 1.3}]]

    # SPINES
    # A net on more than one channel, or a port, has a spine right of the rows.
    set ports {VDD VSS QUENCH ENB C1 C0 SUM VG}
    foreach track $tracks {
        dict lappend track_ys [lindex $track 0] [lindex $track 1]
    }
    set spine_x [expr {$right + 1.5}]
    set spines {}
    foreach net [list {*}$ports {*}[lsort [dict keys $track_ys]]] {
        if {[dict exists $spines $net]} continue
        if {$net in $ports || [llength [dict get $track_ys $net]] > 1} {
            dict set spines $net $spine_x
            set spine_x [expr {$spine_x + $pitch}]
        }
    }
    foreach track $tracks {
        lassign $track net track_y x1 x2 layer
        if {[dict exists $spines $net]} {
            set x2 [dict get $spines $net]
            bq::via [expr {$layer eq "m4" ? "via3" : "via2"}] $x2 $track_y
        }
        bq::hline $layer [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $track_y 0.3
    }

    # SUBSTRATE RING
    set inner_x2 [expr {$spine_x + 0.2}]
    set inner_y1 [expr {$y - 0.6}]
    set ring [bq::guard $inner_x1 $inner_y1 $inner_x2 $inner_y2 -width $ring_width]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    set bottom [expr {$oy1 - 1.0}]
    bq::via_stack [dict get $spines VSS] [expr {$oy1 + $ring_width / 2.0}]

    # EXITS
    # A port asked for in exits also leaves by the right edge, at the height nearest the one
    # asked for that keeps clear of every channel track, since the tracks cross the spines.
    set blocked [lmap track $tracks { lindex $track 1 }]
    set exits {}
    if {[dict exists $anchors exits]} {
        dict for {net wish} [dict get $anchors exits] {
            lassign $wish wanted layer
            set exit_y [precharge::free_y $wanted $blocked [expr {$inner_y1 + 1.0}] [expr {$inner_y2 - 1.0}]]
            lappend blocked $exit_y
            dict lappend track_ys $net $exit_y
            set spine [dict get $spines $net]
            set half [expr {$layer eq "m4" ? 0.2 : 0.15}]
            bq::via [expr {$layer eq "m4" ? "via3" : "via2"}] $spine $exit_y
            bq::hline $layer [expr {$spine - 0.2}] $ox2 $exit_y [expr {2 * $half}]
            dict set exits $net [lmap value [list $layer $spine [expr {$exit_y - $half}] $ox2 [expr {$exit_y + $half}]] {
                expr {[string is double $value] ? [bq::on_grid $value] : $value}
            }]
        }
    }

    # PINS
    set pins {}
    dict for {net x} $spines {
        set ys [dict get $track_ys $net]
        set low [expr {$net in $ports ? $bottom : [tcl::mathfunc::min {*}$ys] - 0.2}]
        bq::vline m3 $x [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] $low 0.3
        if {$net in $ports} {
            set box [lmap value [list [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.5}]] { bq::on_grid $value }]
            bq::pin $net m3 {*}$box
            dict set pins $net [list m3 {*}$box]
        }
    }

    # Benches probe T, G and N1, so each is labelled on its first track.
    set probes {}
    foreach net {T G N1} {
        foreach track $tracks {
            lassign $track track_net track_y x1 - layer
            if {$track_net ne $net} continue
            bq::set_box [expr {$x1 - 0.15}] [expr {$track_y - 0.15}] [expr {$x1 + 0.15}] [expr {$track_y + 0.15}]
            label $net FreeSans 0.2 0 0 0 c $layer
            dict set probes $net [list $layer [bq::on_grid $x1] [bq::on_grid $track_y]]
            break
        }
    }

    tech revert
    set bbox [lmap value [list $ox1 $bottom $ox2 $oy2] { bq::on_grid $value }]
    set ring [lmap value [list $ox1 $oy1 $ox2 $oy2] { bq::on_grid $value }]
    return [dict create bbox $bbox ring $ring pins $pins exits $exits probes $probes]
}

# Height nearest wanted, on the 5 nm grid, at least 0.75 um from every height in blocked.
proc precharge::free_y {wanted blocked low high} {
    for {set step 0} {$step < 4000} {incr step} {
        foreach sign {1 -1} {
            set y [bq::on_grid [expr {$wanted + $sign * $step * 0.005}]]
            if {$y < $low || $y > $high} continue
            set clear 1
            foreach other $blocked {
                if {abs($y - $other) < 0.75} { set clear 0; break }
            }
            if {$clear} { return $y }
        }
    }
    error "precharge::free_y: no free height near $wanted"
}
