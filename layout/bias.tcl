# QUENCH BIAS GENERATOR
# Drawn as the cell sro_bias in the core's own coordinates, in the pocket below the bank and
# right of the pair, and placed at the core's origin:
#
#   top      PMOS mirror in one n-well with its n-tap ring: two rows of output | diode |
#            output, so that both devices share a centroid, the cascode and the pull-up right,
#            and the source switches of the output and the diode in a third row under them
#   below    substrate ring with the replicas top left, the gates under
#            them on a substrate stripe, and the source switches in a column on the right
#   right    the DAC array (bq::mirror), its sources and drains wired over its top row
#
#   metal 1  device columns, gate straps, rings
#   metal 2  tracks over the devices and the horizontal wiring
#   metal 3  vertical wiring
#   metal 4  the gates' channel, the tracks over the DAC array, and SUM and ENB out to
#            the left edge, where sro_precharge meets them

namespace eval bias {
    variable nlvt sky130_fd_pr__nfet_01v8_lvt
    variable plvt sky130_fd_pr__pfet_01v8_lvt
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8
}

# PMOS MIRROR
# Tracks over each row: the sources above the centre (POS under the outputs, PDS under the
# diode), Y on it, VG or SUM below it. The source switches take a third row at the bottom,
# their gate pads on top and their sources straight down to the ring.
proc bias::pmos {x0 top vss_y} {
    variable plvt
    dict with ::sizes::pmirror {}
    set cascode_nf [expr {int([dict get $::sizes::cascode nf])}]
    set cascode_l [dict get $::sizes::cascode l]
    set out_half [expr {int($out) / 4}]
    set diode_half [expr {int($diode) / 2}]
    if {$out_half * 4 != int($out) || $diode_half * 2 != int($diode)} {
        error "bias::pmos: the output needs a multiple of 4 fingers and the diode an even count"
    }
    set switch_w 2.0
    set pos_nf [expr {int(round($switch * $out / $switch_w))}]
    set pds_nf [expr {int(round($switch * $diode / $switch_w))}]
    if {abs($pos_nf * $switch_w - $switch * $out) > 1e-6 || abs($pds_nf * $switch_w - $switch * $diode) > 1e-6} {
        error "bias::pmos: the source switches need a whole number of $switch_w um fingers"
    }
    set out_width [expr {$out_half * (max($l, 0.185) + 0.29) + 0.29}]
    set diode_width [expr {$diode_half * (max($l, 0.185) + 0.29) + 0.29}]
    set cascode_width [expr {$cascode_nf * (max($cascode_l, 0.185) + 0.29) + 0.29}]
    set switch_pitch [expr {0.35 + 0.29}]
    set pos_width [expr {$pos_nf * $switch_pitch + 0.29}]
    set pds_width [expr {$pds_nf * $switch_pitch + 0.29}]
    set half_height [expr {$w / 2.0 + 0.505}]
    set pad_offset [expr {$w / 2.0 + 0.32}]

    # RING AND ROWS
    set ring_width 0.6
    set inner_x1 [expr {$x0 + 0.2 + $ring_width}]
    set inner_y2 [expr {$top - 0.2 - $ring_width}]
    set yc1 [expr {$inner_y2 - 0.7 - $half_height}]
    set yc2 [expr {$yc1 - 2 * $half_height - 1.0}]
    set yc3 [expr {$yc2 - $pad_offset - 0.73 - $switch_w / 2.0 - 0.32}]
    set inner_y1 [expr {$yc3 - $switch_w / 2.0 - 0.6}]
    set gap 0.8
    set xa [expr {$inner_x1 + 0.7 + $out_width / 2.0}]
    set xd [expr {$xa + $out_width / 2.0 + $gap + $diode_width / 2.0}]
    set xb [expr {$xd + $diode_width / 2.0 + $gap + $out_width / 2.0}]
    set x_sum [expr {$xb + $out_width / 2.0 + 1.1}]
    set xc [expr {$x_sum + 1.1 + $cascode_width / 2.0}]
    set inner_x2 [expr {$xc + $cascode_width / 2.0 + 0.7}]
    set ring [bq::guard $inner_x1 $inner_y1 $inner_x2 $inner_y2 -width $ring_width -type ntap]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    bq::rect nwell [expr {$ox1 - 0.18}] [expr {$oy1 - 0.18}] [expr {$ox2 + 0.18}] [expr {$oy2 + 0.18}]

    # Source joins run in metal 3 clear of the VG, Y and SUM joins.
    set pos_a [expr {$xa - 3.0}]
    set pds_x [expr {$xd + 3.0}]
    set pos_b [expr {$xb - 3.0}]

    set track 0.5
    set strap_x1 [expr {$xa - $out_width / 2.0 + 0.2}]
    foreach yc [list $yc1 $yc2] row {1 2} {
        set source_y [expr {$yc + 1.5}]
        set low_y [expr {$yc - 1.5}]
        foreach x [list $xa $xd $xb] nf [list $out_half $diode_half $out_half] role {out diode out} {
            set geometry [bq::mos $plvt $x $yc w $w l $l nf $nf]
            set device_cols [dict get $geometry cols]
            bq::column_vias $device_cols $source_y [expr {$role eq "out" ? $low_y : $yc}]
            bq::hline m2 [expr {[lindex $device_cols 0] - 0.25}] [expr {[lindex $device_cols end] + 0.25}] $source_y $track
            set cols($role,$x) $device_cols
        }
        foreach x [list $pos_a $pds_x $pos_b] {
            bq::via via2 $x $source_y
        }
        set first [lindex $cols(out,$xa) 0]
        set last [lindex $cols(out,$xb) end]
        foreach pad [list [expr {$yc + $pad_offset}] [expr {$yc - $pad_offset}]] {
            bq::gate_strap $strap_x1 [expr {$x_sum + 0.2}] $pad
            bq::via_stack $x_sum $pad
        }

        # VG (the row 2 track leaves the ring on the left), Y
        bq::hline m2 [expr {$row == 2 ? $x0 - 1.25 : $first - 0.3}] [expr {$last + 0.3}] $low_y $track
        bq::via via2 $xa $low_y
        bq::via via2 $xb $low_y
        bq::via via2 $xd $yc
        bq::via via2 $x_sum $low_y
        set diode_cols $cols(diode,$xd)
        if {$row == 1} {
            set cascode [bq::mos $plvt $xc $yc w $w l $cascode_l nf $cascode_nf botc 0]
            set cascode_cols [dict get $cascode cols]
            bq::column_vias $cascode_cols $yc $low_y
            bq::hline m2 [lindex $diode_cols 0] [expr {[lindex $cascode_cols end] + 0.3}] $yc $track
            bq::hline m2 [expr {$x_sum - 0.3}] [expr {[lindex $cascode_cols end] + 0.3}] $low_y $track
            set cascode_pad [dict get $cascode pad_top]
            set cascode_gates [dict get $cascode top_gates]
            bq::gate_strap [expr {[lindex $cascode_gates 0] - 0.2}] [expr {[lindex $cascode_gates end] + 0.2}] $cascode_pad

            # The cascode's gate goes to VSS on the bank's ring above, and down to the cell's
            # own ring as well, so that the cell is whole on its own.
            set gate_x [lindex $cascode_gates end]
            bq::via via1 $gate_x $cascode_pad
            bq::vline m2 $gate_x $cascode_pad [expr {$vss_y + 0.2}] 0.3
            bq::via via1 $gate_x $vss_y
            set cascode_gate [list [expr {$gate_x + 0.1}] $cascode_pad]
            bq::via via2 {*}$cascode_gate
            set sum_y $low_y
            set sum_x [expr {[lindex $cascode_cols end] + 0.3}]
        } else {
            bq::hline m2 [lindex $diode_cols 0] [expr {[lindex $diode_cols end] + 0.3}] $yc $track

            # Pull-up under the cascode: source down to the ring, drain to SUM, gate to EN.
            set pullup [bq::mos $plvt $xc $yc w 1 l 0.35 nf 1 botc 0]
            lassign [dict get $pullup cols] source drain
            bq::rect m1 [expr {$source - 0.115}] $inner_y1 [expr {$source + 0.115}] [dict get $pullup top]
            bq::rect m1 [expr {$drain - 0.115}] [expr {$low_y - 0.2}] [expr {$drain + 0.115}] [dict get $pullup top]
            bq::via via1 $drain $low_y
            bq::hline m2 [expr {$x_sum - 0.3}] [expr {$drain + 0.2}] $low_y $track
            set en_y [dict get $pullup pad_top]
            set en_x [expr {$drain + 1.0}]
            set gate [dict get $pullup gates]
            bq::rect m1 [expr {$gate - 0.145}] [expr {$en_y - 0.115}] [expr {$en_x + 0.2}] [expr {$en_y + 0.115}]
            bq::via_stack $en_x $en_y
        }
    }

    # joins between the rows
    set row2_low [expr {$yc2 - 1.5}]
    foreach x [list $xa $xb] {
        bq::vline m3 $x [expr {$row2_low - 0.2}] [expr {$yc1 - 1.3}] 0.4
    }
    bq::vline m3 $xd [expr {$yc2 - 0.2}] [expr {$yc1 + 0.2}] 0.4
    bq::vline m3 $x_sum [expr {$yc2 - $pad_offset - 0.2}] [expr {$yc1 + $pad_offset + 0.2}] 0.4

    # SOURCE SWITCHES
    # XPOS (gate STOP) under the left output half, XPDS (gate VSS) right of the POS join.
    # POS takes the track above the row's centre, PDS the one below.
    set pos_y [expr {$yc3 + 0.45}]
    set pds_y [expr {$yc3 - 0.45}]
    set pos_x [expr {$inner_x1 + 2.6 + $pos_width / 2.0}]
    set pds_xc [expr {$pos_b + 1.1 + $pds_width / 2.0}]
    foreach x [list $pos_x $pds_xc] nf [list $pos_nf $pds_nf] drain_y [list $pos_y $pds_y] role {pos pds} {
        set geometry [bq::mos $plvt $x $yc3 w $switch_w l 0.35 nf $nf botc 0]
        set device_cols [dict get $geometry cols]
        for {set k 0} {$k < [llength $device_cols]} {incr k} {
            set col [lindex $device_cols $k]
            if {$k % 2} {
                bq::via via1 $col $drain_y
            } else {
                bq::rect m1 [expr {$col - 0.115}] $inner_y1 [expr {$col + 0.115}] $yc3
            }
        }
        set switches($role) $geometry
    }
    set switch_pad [dict get $switches(pos) pad_top]
    set pos_gates [dict get $switches(pos) top_gates]
    bq::gate_strap [expr {[lindex $pos_gates 0] - 0.145}] [expr {[lindex $pos_gates end] + 0.145}] $switch_pad
    set pds_gates [dict get $switches(pds) top_gates]
    set pds_gate_x [expr {[lindex [dict get $switches(pds) cols] end] + 0.45}]
    bq::gate_strap [expr {[lindex $pds_gates 0] - 0.145}] [expr {$pds_gate_x + 0.115}] $switch_pad
    bq::via via1 $pds_gate_x $switch_pad
    set pds_last [lindex [dict get $switches(pds) cols] end-1]
    set pos_first [lindex [dict get $switches(pos) cols] 1]
    bq::hline m2 [expr {min($pos_a - 0.25, $pos_first - 0.2)}] [expr {$pos_b + 0.25}] $pos_y 0.5
    bq::hline m2 [expr {$pds_x - 0.25}] [expr {$pds_last + 0.2}] $pds_y 0.5
    foreach x [list $pos_a $pos_b] {
        bq::via via2 $x $pos_y
        bq::vline m3 $x [expr {$pos_y - 0.2}] [expr {$yc1 + 1.7}] 0.4
    }
    bq::via via2 $pds_x $pds_y
    bq::vline m3 $pds_x [expr {$pds_y - 0.2}] [expr {$yc1 + 1.7}] 0.4

    return [dict create outer [list $ox1 $oy1 $ox2 $oy2] nwell_bottom [expr {$oy1 - 0.18}] \
        vg [list [expr {$x0 - 1.0}] $row2_low] en [list $en_x $en_y] sum [list $sum_x $sum_y] \
        sum_strap [list [expr {$strap_x1 + 0.15}] [expr {$yc2 - $pad_offset}]] \
        stop [list [expr {[lindex $pos_gates 0] - 0.145}] $switch_pad] \
        vss_gates [list [list $pds_gate_x $switch_pad m2] [list {*}$cascode_gate m3]] \
        inner [list $inner_x1 $inner_y1 $inner_x2 $inner_y2]]
}

# Diffusion width of a switch of total width total, in fingers of 2 um at most.
proc bias::switch_width {total l} {
    set nf [expr {max(1, int(ceil($total / 2.0 - 1e-9)))}]
    return [expr {$nf * (max($l, 0.185) + 0.29) + 0.29}]
}

# Track from a via at x to a via at end, covering both.
proc bias::span {x end} {
    return [list [expr {min($x, $end) - 0.15}] [expr {max($x, $end) + 0.15}]]
}

# SOURCE SWITCHES
# One switch of total width total and length l, its diffusion's right edge at x_right and
# its top at top. Even columns to VSS on the track above the centre, odd ones to the drain
# track below it, which runs to exit on either side. A one-finger switch under 1.5 um has
# its gate contact on top and both columns brought down. Returns the drain track's y, the
# gate's point and the switch's lowest y.
proc bias::switch {total x_right top ring_x exit {l 0.15}} {
    variable nlvt
    set nf [expr {max(1, int(ceil($total / 2.0 - 1e-9)))}]
    set w [expr {round(double($total) / $nf * 100.0) / 100.0}]
    set width [bias::switch_width $total $l]
    set x [expr {$x_right - $width / 2.0}]
    if {$w < 1.5} {
        if {$nf != 1} { error "bias::switch: $total um needs fingers of 1.5 um or more" }
        set yc [expr {$top - 0.9 - $w / 2.0}]
        set device [bq::mos $nlvt $x $yc w $w l $l nf 1 botc 0]
        lassign [dict get $device cols] source drain
        set source_y [expr {$yc - $w / 2.0 - 0.4}]
        bq::rect m1 [expr {$source - 0.115}] [expr {$source_y - 0.13}] [expr {$source + 0.115}] $yc
        bq::via via1 $source $source_y
        bq::hline m2 {*}[bias::span $source $ring_x] $source_y 0.3
        bq::via via1 $drain $yc
        set drain_y $yc
        set gate_y [dict get $device pad_top]
        set gate_x [expr {$source - 0.45}]
        bq::rect m1 [expr {$gate_x - 0.18}] [expr {$gate_y - 0.115}] [dict get $device gates] [expr {$gate_y + 0.115}]
        set low [expr {$source_y - 0.2}]
    } else {
        set yc [expr {$top - 0.4 - $w / 2.0}]
        set device [bq::mos $nlvt $x $yc w $w l $l nf $nf topc [expr {$nf > 1}]]
        set cols [dict get $device cols]
        set offset [expr {min(0.7, $w / 2.0 - 0.55)}]
        set source_y [expr {$yc + $offset}]
        set drain_y [expr {$yc - $offset}]
        bq::column_vias $cols $source_y $drain_y
        set far_even [lindex $cols [expr {$nf % 2 ? $nf - 1 : $nf}]]
        bq::hline m2 [expr {min($ring_x, [lindex $cols 0]) - 0.15}] [expr {max($ring_x, $far_even) + 0.15}] $source_y 0.3
        set gate_x [expr {[lindex $cols 0] - 0.45}]
        set gate_y [dict get $device pad_bottom]
        set top_gates [dict get $device top_gates]
        bq::gate_strap [expr {$gate_x - 0.115}] [expr {[lindex [dict get $device bottom_gates] end] + 0.145}] $gate_y
        if {[llength $top_gates]} {
            bq::gate_strap [expr {$gate_x - 0.115}] [expr {[lindex $top_gates end] + 0.145}] [dict get $device pad_top]
            bq::rect m1 [expr {$gate_x - 0.115}] [expr {$gate_y - 0.115}] [expr {$gate_x + 0.115}] [expr {[dict get $device pad_top] + 0.115}]
        }
        set low [expr {$gate_y - 0.2}]
    }
    bq::via via1 $ring_x $source_y
    set cols [dict get $device cols]
    set far_odd [lindex $cols [expr {$nf % 2 ? $nf : $nf - 1}]]
    bq::hline m2 [expr {min($exit, [lindex $cols 1]) - 0.15}] [expr {max($exit, $far_odd) + 0.15}] $drain_y 0.3
    bq::via via1 $gate_x $gate_y
    return [dict create drain_y $drain_y gate [list $gate_x $gate_y] low $low]
}

# REPLICA
# The tail's replica left, the pair device's right, on one REP track above the centre and
# one VG track below it; the VG track runs left to the spine. Sources of the tail replica
# go to the ring on a track higher up, the pair replica's gate climbs to the mirror's ring.
proc bias::replica {x top spine_x ring_x vdd_y} {
    variable nlvt
    set tail_w [dict get $::sizes::tail w]
    set tail_l [dict get $::sizes::tail l]
    set pair_l [dict get $::sizes::pair l]
    dict with ::sizes::replica {}
    set yc [expr {$top - $tail_w / 2.0 - 0.5}]
    set rep_y [expr {$yc + 1.0}]
    set vg_y [expr {$yc - 1.0}]
    set vss_y [expr {$yc + min(3.0, $tail_w / 2.0 - 0.5)}]
    set tail_width [expr {$tail_nf * (max($tail_l, 0.185) + 0.29) + 0.29}]
    set tail [bq::mos $nlvt [expr {$x + 0.5 + $tail_width / 2.0}] $yc w $tail_w l $tail_l nf [expr {int($tail_nf)}]]
    set tail_cols [dict get $tail cols]
    bq::column_vias $tail_cols $vss_y $rep_y
    foreach pad [list [dict get $tail pad_top] [dict get $tail pad_bottom]] {
        bq::gate_strap [expr {$x - 0.115}] [expr {[lindex [dict get $tail gates] end] + 0.2}] $pad
    }
    bq::rect m1 [expr {$x - 0.115}] [dict get $tail pad_bottom] [expr {$x + 0.115}] [dict get $tail pad_top]
    bq::via via1 $x $vg_y
    bq::hline m2 {*}[bias::span [lindex $tail_cols end] $ring_x] $vss_y 0.3
    bq::via via1 $ring_x $vss_y

    set pair_width [expr {$pair_nf * (max($pair_l, 0.185) + 0.29) + 0.29}]
    set pair_x [expr {[dict get $tail right] + 1.0 + $pair_width / 2.0}]
    set pair [bq::mos $nlvt $pair_x $yc w $pair_w l $pair_l nf [expr {int($pair_nf)}]]
    set pair_cols [dict get $pair cols]
    bq::column_vias $pair_cols $rep_y $vg_y
    set gate_x [expr {[lindex $pair_cols end] + 0.45}]
    foreach pad [list [dict get $pair pad_top] [dict get $pair pad_bottom]] gates [list [dict get $pair top_gates] [dict get $pair bottom_gates]] {
        bq::gate_strap [expr {[lindex $gates 0] - 0.145}] [expr {$gate_x + 0.115}] $pad
    }
    bq::rect m1 [expr {$gate_x - 0.115}] [dict get $pair pad_bottom] [expr {$gate_x + 0.115}] [dict get $pair pad_top]
    bq::via via1 $gate_x [dict get $pair pad_top]
    bq::vline m2 $gate_x [dict get $pair pad_top] [expr {$vdd_y + 0.2}] 0.3
    bq::via via1 $gate_x $vdd_y

    bq::hline m2 {*}[bias::span [lindex $tail_cols 1] [lindex $pair_cols end]] $rep_y 0.3
    bq::hline m2 {*}[bias::span $spine_x [lindex $pair_cols end-1]] $vg_y 0.3
    return [expr {[dict get $tail pad_bottom] - 0.2}]
}

# GATES
# Each gate is a slice: nfets on a row along the substrate ring, pfets above them with their
# gate contacts facing the nfets' and joined in metal 1, an n-tap rail on top. Inputs are
# taken left of each contact, outputs on a metal 1 bracket right of the slice. Every input
# and output ends in a via 2, for a metal 3 riser. Returns the pins' points.
proc bias::gate_column {x yn pw} {
    variable nfet
    variable pfet
    set n [bq::mos $nfet $x $yn w 0.42 l 0.15 nf 1 botc 0]
    set p_bottom [expr {$yn + 0.21 + 0.96}]
    set p [bq::mos $pfet $x [expr {$p_bottom + $pw / 2.0}] w $pw l 0.15 nf 1 topc 0]
    bq::rect m1 [expr {$x - 0.145}] [expr {[dict get $n pad_top] - 0.115}] [expr {$x + 0.145}] [expr {[dict get $p pad_bottom] + 0.115}]
    bq::rect poly [expr {$x - 0.165}] [dict get $n pad_top] [expr {$x + 0.165}] [dict get $p pad_bottom]
    set in_x [expr {$x - 0.45}]
    set in_y [expr {$yn + 0.62}]
    bq::rect m1 [expr {$in_x - 0.1}] [expr {$in_y - 0.13}] $x [expr {$in_y + 0.13}]
    bq::via_stack $in_x $in_y
    return [list $n $p [list $in_x $in_y]]
}

# Drain columns of the slice's last nfet and pfet to a bracket on the right.
proc bias::gate_bracket {x yn p low} {
    set bx [expr {$x + 0.7}]
    set p_bottom [dict get $p bottom]
    bq::rect m1 [expr {$x + 0.125}] [expr {$yn - 0.21}] [expr {$bx + 0.115}] [expr {$yn + 0.02}]
    bq::rect m1 [expr {$x + 0.125}] [expr {$p_bottom + 0.05}] [expr {$bx + 0.115}] [expr {$p_bottom + 0.28}]
    bq::rect m1 [expr {$bx - 0.115}] [expr {min($low - 0.13, $yn - 0.21)}] [expr {$bx + 0.115}] [expr {$p_bottom + 0.28}]
    return $bx
}

# Sources: nfet column down to the ring, pfet column up to the rail.
proc bias::gate_supplies {n p ring_y rail_y} {
    set ns [lindex [dict get $n cols] 0]
    set ps [lindex [dict get $p cols] 0]
    bq::rect m1 [expr {$ns - 0.115}] $ring_y [expr {$ns + 0.115}] [dict get $n top]
    bq::rect m1 [expr {$ps - 0.115}] [dict get $p bottom] [expr {$ps + 0.115}] $rail_y
}

proc bias::inverter {x yn ring_y rail_y} {
    lassign [bias::gate_column $x $yn 0.84] n p in
    bias::gate_supplies $n $p $ring_y $rail_y
    set bx [bias::gate_bracket $x $yn $p [expr {$yn + 0.62}]]
    bq::via_stack $bx [expr {$yn + 0.62}]
    return [dict create in $in out [list $bx [expr {$yn + 0.62}]]]
}

# Two-input NOR: A left, B right. The pfets are in series, A's on VDD; A's nfet drain
# reaches the bracket in metal 2 under the row.
proc bias::nor {x yn ring_y rail_y} {
    set xb [expr {$x + 1.0}]
    lassign [bias::gate_column $x $yn 1.68] na pa in_a
    lassign [bias::gate_column $xb $yn 1.68] nb pb in_b
    bias::gate_supplies $na $pa $ring_y $rail_y
    set nb_source [lindex [dict get $nb cols] 0]
    bq::rect m1 [expr {$nb_source - 0.115}] $ring_y [expr {$nb_source + 0.115}] [dict get $nb top]

    # series node above the pfets
    set a_drain [lindex [dict get $pa cols] 1]
    set b_source [lindex [dict get $pb cols] 0]
    set p_top [dict get $pa top]
    bq::rect m1 [expr {$a_drain - 0.115}] [expr {$p_top - 0.2}] [expr {$b_source + 0.115}] [expr {$p_top + 0.23}]

    set low [expr {$yn - 0.75}]
    set bx [bias::gate_bracket $xb $yn $pb $low]
    set na_drain [lindex [dict get $na cols] 1]
    bq::rect m1 [expr {$na_drain - 0.115}] [expr {$low - 0.13}] [expr {$na_drain + 0.115}] [dict get $na top]
    bq::via via1 $na_drain $low
    bq::via via1 $bx $low
    bq::hline m2 [expr {$na_drain - 0.13}] [expr {$bx + 0.13}] $low 0.26
    bq::via via2 $bx $low
    return [dict create a $in_a b $in_b out [list $bx $low]]
}

# LOW-THRESHOLD GATES
# RUN and STOP, on the quench edge's path. Each input takes a one-finger nfet with its top
# level with the 1.8 V gates' nfets, clear of the row's n-well, under a two-finger pfet of
# the same row height; their gate pads are joined in metal 1. Outputs and the NOR's series
# node are gathered in metal 2 over the columns. Returns the pins' points.
proc bias::lvt_pair {x yn ring_y} {
    variable nlvt
    variable plvt
    set n [bq::mos $nlvt $x [expr {$yn - 0.21}] w 0.84 l 0.15 nf 1 botc 0]
    set p [bq::mos $plvt $x [expr {$yn + 2.01}] w 1.68 l 0.35 nf 2 topc 0]
    set pad [dict get $p pad_bottom]
    bq::gate_strap [expr {$x - 0.465}] [expr {$x + 0.465}] $pad
    bq::rect m1 [expr {$x - 0.145}] [expr {[dict get $n pad_top] - 0.115}] [expr {$x + 0.145}] [expr {$pad + 0.115}]
    bq::rect poly [expr {$x - 0.485}] [dict get $n pad_top] [expr {$x + 0.485}] $pad
    set source [lindex [dict get $n cols] 0]
    bq::rect m1 [expr {$source - 0.115}] $ring_y [expr {$source + 0.115}] [dict get $n top]
    set in_x [expr {$x - 0.5}]
    set in_y [expr {$yn + 0.62}]
    bq::rect m1 [expr {$in_x - 0.1}] [expr {$in_y - 0.13}] $x [expr {$in_y + 0.13}]
    bq::via_stack $in_x $in_y
    return [list $n $p [list $in_x $in_y]]
}

# Two-input NOR: A left, B right. A's pfet has VDD outside and the series node in the middle,
# B's the series node in the middle and the output outside.
proc bias::lvt_nor {x yn ring_y rail_y} {
    set xb [expr {$x + 1.9}]
    lassign [bias::lvt_pair $x $yn $ring_y] na pa in_a
    lassign [bias::lvt_pair $xb $yn $ring_y] nb pb in_b
    lassign [dict get $pa cols] a0 a1 a2
    lassign [dict get $pb cols] b0 b1 b2
    foreach col [list $a0 $a2] {
        bq::rect m1 [expr {$col - 0.115}] [dict get $pa bottom] [expr {$col + 0.115}] $rail_y
    }

    # series node
    set series_y [expr {$yn + 2.46}]
    bq::via via1 $a1 $series_y
    bq::via via1 $b1 $series_y
    bq::hline m2 [expr {$a1 - 0.13}] [expr {$b1 + 0.13}] $series_y 0.26

    # output
    set n_y [expr {$yn - 0.21}]
    set p_y [expr {$yn + 1.56}]
    set na_drain [lindex [dict get $na cols] 1]
    set nb_drain [lindex [dict get $nb cols] 1]
    foreach {col y} [list $b0 $p_y $b2 $p_y $na_drain $n_y $nb_drain $n_y] {
        bq::via via1 $col $y
    }
    bq::hline m2 [expr {$b0 - 0.13}] [expr {$b2 + 0.13}] $p_y 0.26
    bq::hline m2 [expr {$na_drain - 0.13}] [expr {$b2 + 0.13}] $n_y 0.26
    bq::vline m2 $b2 [expr {$n_y - 0.13}] [expr {$p_y + 0.13}] 0.26
    bq::via via2 $b2 $p_y
    return [dict create a $in_a b $in_b out [list $b2 $p_y]]
}

# Inverter: two nfets either side of one pfet, drains in the middle.
proc bias::lvt_inverter {x yn ring_y rail_y} {
    variable nlvt
    variable plvt
    set p [bq::mos $plvt $x [expr {$yn + 2.01}] w 1.68 l 0.35 nf 2 topc 0]
    set pad [dict get $p pad_bottom]
    bq::gate_strap [expr {$x - 0.745}] [expr {$x + 0.745}] $pad
    lassign [dict get $p cols] p0 p1 p2
    foreach col [list $p0 $p2] {
        bq::rect m1 [expr {$col - 0.115}] [dict get $p bottom] [expr {$col + 0.115}] $rail_y
    }
    set n_y [expr {$yn - 0.21}]
    set drains {}
    foreach side {-1 1} {
        set xn [expr {$x + $side * 0.6}]
        set n [bq::mos $nlvt $xn $n_y w 0.84 l 0.15 nf 1 botc 0]
        lassign [dict get $n cols] left right
        set source [expr {$side < 0 ? $left : $right}]
        lappend drains [expr {$side < 0 ? $right : $left}]
        bq::rect m1 [expr {$source - 0.115}] $ring_y [expr {$source + 0.115}] [dict get $n top]
        bq::rect m1 [expr {$xn - 0.145}] [expr {[dict get $n pad_top] - 0.115}] [expr {$xn + 0.145}] [expr {$pad + 0.115}]
        set n_pad [dict get $n pad_top]
    }
    bq::rect poly [expr {$x - 0.765}] $n_pad [expr {$x + 0.765}] $pad

    # output
    set p_y [expr {$yn + 1.56}]
    foreach col $drains { bq::via via1 $col $n_y }
    bq::via via1 $p1 $p_y
    bq::hline m2 [expr {[lindex $drains 0] - 0.13}] [expr {[lindex $drains 1] + 0.13}] $n_y 0.4
    bq::vline m2 $p1 [expr {$n_y - 0.13}] [expr {$p_y + 0.13}] 0.26
    bq::via via2 $p1 $p_y

    set in_x [expr {$x - 1.1}]
    set in_y [expr {$yn + 0.62}]
    bq::rect m1 [expr {$in_x - 0.1}] [expr {$in_y - 0.13}] [expr {$x - 0.6}] [expr {$in_y + 0.13}]
    bq::via_stack $in_x $in_y
    return [dict create in [list $in_x $in_y] out [list $p1 $p_y]]
}

# DAC ARRAY
# Right of the switch column, its top under the bank. One metal 4 track for each source and
# one for the drains (SUM) run over its top row and land on the spines. SUM, the node of
# highest impedance, takes the track furthest from the bank's N bus. Risers between the
# column and the array take each switched source and SUM up to its track, and IREF down
# to the G spine's foot.
proc bias::dac {dac exit top vss_y drains sum} {
    set pins [dict get $dac pins]
    lassign [dict get $dac bbox] bx1 by1 bx2 by2
    set groups [llength [dict get $::sizes::dac_mirror ratios]]
    set sources [list SREF SBASE]
    for {set b 0} {$b < $groups - 2} {incr b} { lappend sources SB$b }
    set pitch 0.75
    set dac_top [expr {$top + 1.7}]
    set track_y [expr {$dac_top - 0.6}]
    set risers [list SUM [expr {$exit + 0.5}]]
    for {set k 0} {$k < $groups} {incr k} {
        dict set tracks S$k $track_y
        set track_y [expr {$track_y - $pitch}]
        lappend risers [lindex $sources $k] [expr {$exit + 0.5 + ($k + 1) * $pitch}]
    }
    dict set tracks SUM $track_y
    set iref_x [expr {$exit + 0.5 + ($groups + 1) * $pitch}]
    set dx [expr {$iref_x + 0.8 - $bx1}]
    set dy [expr {$dac_top - $by2}]
    bq::place_origin [dict get $dac cell] $dx $dy
    set dac_bottom [expr {$by1 + $dy}]

    # spines to their tracks
    dict for {net box} $pins {
        if {$net in {G VSS}} continue
        lassign $box layer x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0 + $dx}]
        set track_net [expr {[string match D* $net] ? "SUM" : $net}]
        bq::via via3 $x [dict get $tracks $track_net]
        dict lappend reach $track_net $x
    }

    # risers from the switches and the mirror
    foreach {net x} $risers {
        lassign [expr {$net eq "SUM" ? $sum : [dict get $drains $net]}] fx fy
        set track_net [expr {$net eq "SUM" ? "SUM" : "S[lsearch $sources $net]"}]
        set track [dict get $tracks $track_net]
        bq::hline m2 $fx [expr {$x + 0.19}] $fy 0.3
        bq::via via2 $x $fy
        bq::vline m3 $x [expr {$fy - 0.2}] [expr {$track + 0.2}] 0.4
        bq::via via3 $x $track
        set xs [list $x {*}[dict get $reach $track_net]]
        bq::hline m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $track 0.3
    }

    # IREF along the array's lower ring side to the G spine
    lassign [dict get $pins G] - gx1 gy1 gx2 gy2
    set g_x [expr {($gx1 + $gx2) / 2.0 + $dx}]
    set iref_y [expr {$dac_bottom + 0.3}]
    lassign [dict get $drains IREF] fx fy
    bq::hline m2 $fx [expr {$iref_x + 0.19}] $fy 0.3
    bq::via via2 $iref_x $fy
    bq::vline m3 $iref_x [expr {$iref_y - 0.2}] [expr {$fy + 0.2}] 0.4
    bq::hline m3 [expr {$iref_x - 0.2}] [expr {$g_x + 0.2}] $iref_y 0.4
    bq::vline m3 $g_x [expr {$iref_y - 0.2}] [expr {$gy1 + $dy + 0.5}] 0.4

    # substrate: the mirror's ring to the bank's ring above
    set ring_x2 [expr {$bx2 + $dx}]
    bq::rect m1 [expr {$ring_x2 - 0.6}] [expr {$by2 + $dy - 0.6}] $ring_x2 [expr {$vss_y + 0.3}]
    return [list [expr {$bx1 + $dx}] $dac_bottom $ring_x2 [expr {$by2 + $dy}] $iref_x $iref_y]
}

# CELL
# anchors: left and top of the pocket, the y of the bank's ring (VSS) and the y where VG
# leaves for the tail. Returns the substrate ring, the PMOS ring, the foot of the VG spine
# and the pins: IREF, EN, QUENCH and I0..I4 on the bottom edge, SUM and ENB in metal 4
# on the left edge for sro_precharge.
proc bias::draw {name anchors} {
    dict with anchors {}
    set dac [bq::mirror ${name}_dac $::sizes::dac_mirror]
    bq::new_cell $name
    tech unlock *
    snap internal

    set pmos [bias::pmos $left $top $vss_y]
    lassign [dict get $pmos outer] pm_x1 pm_y1 pm_x2 pm_y2
    lassign [dict get $pmos inner] - - pm_inner_x2 -

    # SUBSTRATE RING
    set ring_width 0.6
    set outer_top [expr {[dict get $pmos nwell_bottom] - 0.4}]
    set inner_top [expr {$outer_top - $ring_width}]
    set inner_x1 [expr {$left + 0.2 + $ring_width}]
    set inner_x2 $pm_inner_x2
    set ring_mid_x2 [expr {$inner_x2 + $ring_width / 2.0}]
    set exit [expr {$pm_x2 + 0.6}]

    # STOP up to the output's source switch, 1.83 um in from the ring, clear of the VDD riser
    # (also metal 3, 0.6 um in); the replicas start under the riser's elbow. The elbow sits
    # where the VG clamp's gate was before the clamp moved into sro_precharge, so that the
    # replicas and everything below them keep their places.
    set vg_x [lindex [dict get $pmos vg] 0]
    bq::vline m2 $vg_x [expr {$vg_bottom - 0.15}] [expr {[lindex [dict get $pmos vg] 1] + 0.25}] 0.5
    set edge [expr {$vg_x - 0.25}]
    set stop_riser_x [expr {$inner_x1 + 1.83}]
    set stop_riser_y [expr {$inner_top - 3.275}]
    lassign [dict get $pmos stop] stop_x1 stop_y
    bq::rect m1 [expr {$stop_riser_x - 0.2}] [expr {$stop_y - 0.115}] $stop_x1 [expr {$stop_y + 0.115}]
    bq::via_stack $stop_riser_x $stop_y
    bq::vline m3 $stop_riser_x $stop_riser_y $stop_y 0.3

    # gates on VSS down to the ring: XPDS in metal 2, the cascode in metal 3
    set ring_top_y [expr {$outer_top - $ring_width / 2.0}]
    foreach point [dict get $pmos vss_gates] {
        lassign $point gate_x gate_y layer
        bq::vline $layer $gate_x [expr {$ring_top_y - 0.15}] [expr {$gate_y + 0.15}] 0.3
        bq::via via1 $gate_x $ring_top_y
        if {$layer eq "m3"} { bq::via via2 $gate_x $ring_top_y }
    }

    # SUM from the left end of the mirror's gate strap to the left edge
    lassign [dict get $pmos sum_strap] strap_x strap_y
    set sum_y [expr {$inner_top - 2.0}]
    bq::via_stack $strap_x $strap_y
    bq::via via3 $strap_x $strap_y
    bq::rect m3 [expr {$strap_x - 0.25}] [expr {$strap_y - 0.25}] [expr {$strap_x + 0.25}] [expr {$strap_y + 0.25}]
    bq::vline m4 $strap_x [expr {$sum_y - 0.2}] [expr {$strap_y + 0.2}] 0.4
    bq::hline m4 $edge [expr {$strap_x + 0.2}] $sum_y 0.4
    dict set pins SUM [list m4 $edge [expr {$sum_y - 0.2}] [expr {$edge + 0.6}] [expr {$sum_y + 0.2}]]

    set replica_low [bias::replica [expr {$inner_x1 + 2.8}] [expr {$stop_riser_y - 0.8}] $vg_x \
        [expr {$inner_x1 - $ring_width / 2.0}] [expr {$pm_y1 + $ring_width / 2.0}]]

    # SWITCH COLUMN
    # Top to bottom in source order, then the IREF pull-down. Gate risers step left.
    dict with ::sizes::dac {}
    set switches [list SREF [expr {$ref * $switch}] EN SBASE [expr {$base * $switch}] EN]
    for {set b 0} {$b < int($bits)} {incr b} {
        lappend switches SB$b [expr {(1 << $b) * $switch}] SW$b
    }
    lappend switches IREF 1 ENB
    set x_right [expr {$inner_x2 - 1.0}]
    set riser_x [expr {$x_right - 0.475 * ceil($base * $switch / 2.0) - 1.3}]
    set y [expr {$inner_top - 0.5}]
    set risers {}
    set drains {}
    foreach {net total gate_net} $switches {
        set device [bias::switch $total $x_right $y $ring_mid_x2 $exit]
        lassign [dict get $device gate] gate_x gate_y
        bq::hline m2 {*}[bias::span $riser_x $gate_x] $gate_y 0.26
        bq::via via2 $riser_x $gate_y
        lappend risers $gate_net $riser_x $gate_y
        dict set drains $net [list $exit [dict get $device drain_y]]
        set riser_x [expr {$riser_x - 0.8}]
        set y [expr {[dict get $device low] - 0.4}]
    }
    lappend risers STOP $stop_riser_x $stop_riser_y
    lappend risers EN {*}[dict get $pmos en]
    set dac_box [bias::dac $dac $exit $top $vss_y $drains [dict get $pmos sum]]

    # GATES AND CHANNEL
    # The gates stand under the replica on a substrate stripe from the ring's left side. Their
    # channel runs in metal 4 over them, where it crosses the switches' gate stubs freely.
    set rail_y2 [expr {$replica_low - 1.0}]
    set rail_y1 [expr {$rail_y2 - 0.4}]
    set yn [expr {$rail_y1 - 3.25}]
    set stripe_y2 [expr {$yn - 1.3}]
    set stripe_y1 [expr {$stripe_y2 - 0.6}]
    set track_nets {SW4 SW3 SW2 SW1 SW0 ENB EN RUN STOP IB}
    set channel_top [expr {$rail_y2 - 0.2}]
    foreach net $track_nets {
        set channel_y($net) [expr {$channel_top - 0.375}]
        set channel_top [expr {$channel_top - 0.75}]
    }
    set inner_y1 [expr {min($y, $stripe_y1) - 0.6}]
    set ring [bq::guard $inner_x1 $inner_y1 $inner_x2 $inner_top -width $ring_width]
    lassign $dac_box dac_x1 dac_y1 - - iref_x iref_y
    set bottom [expr {min($dac_y1, $inner_y1 - $ring_width)}]

    # substrate rings joined along the ring's lower side; IREF down to the edge
    bq::rect m1 $inner_x2 [expr {$inner_y1 - $ring_width}] [expr {$dac_x1 + 0.6}] $inner_y1
    bq::vline m3 $iref_x $bottom $iref_y 0.4
    dict set pins IREF [list m3 [expr {$iref_x - 0.2}] $bottom [expr {$iref_x + 0.2}] [expr {$bottom + 0.5}]]

    # gates along the ring
    set x [expr {$inner_x1 + 3.7}]
    set gate [bias::inverter $x $yn $stripe_y2 $rail_y1]
    set riser_list [list EN [dict get $gate in] ENB [dict get $gate out]]
    set x [expr {$x + 2.1}]
    set gate [bias::lvt_nor $x $yn $stripe_y2 $rail_y1]
    lappend riser_list ENB [dict get $gate a] QUENCH [dict get $gate b] RUN [dict get $gate out]
    set x [expr {$x + 4.5}]
    set gate [bias::lvt_inverter $x $yn $stripe_y2 $rail_y1]
    lappend riser_list RUN [dict get $gate in] STOP [dict get $gate out]
    set x [expr {$x + 2.2}]
    for {set b 0} {$b < int($bits)} {incr b} {
        set gate [bias::inverter $x $yn $stripe_y2 $rail_y1]
        lappend riser_list I$b [dict get $gate in] IB$b [dict get $gate out]
        set x [expr {$x + 1.9}]
        set gate [bias::nor $x $yn $stripe_y2 $rail_y1]
        lappend riser_list IB$b [dict get $gate a] ENB [dict get $gate b] SW$b [dict get $gate out]
        set x [expr {$x + 2.9}]
    }
    set logic_right [expr {$x - 1.6}]
    bq::rect psd [expr {$inner_x1 - 0.1}] $stripe_y1 [expr {$logic_right + 0.3}] $stripe_y2
    bq::rect li [expr {$inner_x1 - 0.1}] $stripe_y1 [expr {$logic_right + 0.3}] $stripe_y2
    bq::rect m1 [expr {$inner_x1 - 0.1}] $stripe_y1 [expr {$logic_right + 0.3}] $stripe_y2
    set stripe_y [expr {($stripe_y1 + $stripe_y2) / 2.0}]
    bq::ring_segments psc [expr {$inner_x1 + 0.3}] [expr {$stripe_y - 0.085}] $logic_right [expr {$stripe_y + 0.085}]
    bq::rect mcon [expr {$inner_x1 + 0.3}] [expr {$stripe_y - 0.085}] $logic_right [expr {$stripe_y + 0.085}]

    # VDD rail over an n-tap, joined to the PMOS ring by a metal 3 riser
    set vdd_x [expr {$inner_x1 + 0.6}]
    bq::rect nwell [expr {$inner_x1 + 0.2}] [expr {$yn + 0.57}] [expr {$logic_right + 0.6}] [expr {$rail_y2 + 0.4}]
    bq::rect nsd [expr {$inner_x1 + 0.45}] $rail_y1 $logic_right $rail_y2
    bq::rect li [expr {$inner_x1 + 0.45}] $rail_y1 $logic_right $rail_y2
    bq::rect m1 [expr {$inner_x1 + 0.4}] $rail_y1 $logic_right $rail_y2
    bq::ring_segments nsc [expr {$inner_x1 + 0.7}] [expr {$rail_y1 + 0.115}] [expr {$logic_right - 0.2}] [expr {$rail_y2 - 0.115}]
    bq::rect mcon [expr {$inner_x1 + 0.7}] [expr {$rail_y1 + 0.115}] [expr {$logic_right - 0.2}] [expr {$rail_y2 - 0.115}]
    set rail_y [expr {($rail_y1 + $rail_y2) / 2.0}]
    bq::via_stack $vdd_x $rail_y
    set pm_ring_y [expr {$pm_y1 + $ring_width / 2.0}]
    bq::via_stack $vdd_x $pm_ring_y
    bq::vline m3 $vdd_x [expr {$rail_y - 0.2}] [expr {$pm_ring_y + 0.2}] 0.3

    # RISERS
    # Pins drop to the bottom edge; every other riser reaches its channel track.
    set spans [dict create]
    foreach {net point} $riser_list {
        lassign $point rx ry
        if {$net in {EN QUENCH} || [string match {I[0-9]} $net]} {
            bq::vline m3 $rx $bottom $ry 0.3
            dict set pins $net [list m3 [expr {$rx - 0.15}] $bottom [expr {$rx + 0.15}] [expr {$bottom + 0.5}]]
            if {$net ne "EN"} continue
        }
        set track [expr {[string match {IB*} $net] ? "IB" : $net}]
        bq::vline m3 $rx $ry $channel_y($track) 0.3
        bq::via via3 $rx $channel_y($track)
        dict lappend spans $net $rx
    }
    foreach {net rx ry} $risers {
        bq::vline m3 $rx $ry $channel_y($net) 0.3
        bq::via via3 $rx $channel_y($net)
        dict lappend spans $net $rx
    }
    foreach net {ENB} {
        dict lappend spans $net [expr {$edge + 0.2}]
        set y $channel_y($net)
        dict set pins $net [list m4 $edge [expr {$y - 0.15}] [expr {$edge + 0.6}] [expr {$y + 0.15}]]
    }
    dict for {net xs} $spans {
        set track [expr {[string match {IB*} $net] ? "IB" : $net}]
        bq::hline m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] \
            $channel_y($track) 0.3
    }

    # PORTS
    lassign [dict get $ring outer] ring_x1 ring_y1
    set port_boxes [dict create \
        VDD [list m1 $pm_x1 [expr {$pm_y1 + 1.0}] [expr {$pm_x1 + $ring_width}] [expr {$pm_y1 + 2.0}]] \
        VSS [list m1 $ring_x1 [expr {$ring_y1 + 1.0}] [expr {$ring_x1 + $ring_width}] [expr {$ring_y1 + 2.0}]] \
        VG [list m2 [expr {$vg_x - 0.25}] [expr {$vg_bottom - 0.15}] [expr {$vg_x + 0.25}] [expr {$vg_bottom + 0.35}]]]
    set index 0
    foreach port {VDD VSS IREF EN QUENCH I4 I3 I2 I1 I0 VG SUM ENB} {
        set box [expr {[dict exists $pins $port] ? [dict get $pins $port] : [dict get $port_boxes $port]}]
        bq::pin $port {*}$box [incr index]
    }

    tech revert
    return [dict create ring [dict get $ring outer] pmos [dict get $pmos outer] pins $pins \
        vg [list $vg_x $vg_bottom]]
}
