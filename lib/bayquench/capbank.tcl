# SWITCHED MIM BANK
# Every bit owns one or more columns of MiM units, P-side arrays above the centre line
# and N-side arrays below it, their bottom plates joined per bit by metal 3 bars along
# the centre gap. Under each column a switch stands upright across the centre line, one
# finger per unit, its drains and sources strapped to the bars through via 2. Bias
# resistors lie under the outer rows, RP above and RN below, and the logic of every bit
# sits above RP of bit 0.
#
#   metal 1  switch stripes, gate straps, ties and stubs, gate risers left of each bit, logic
#   metal 2  switch straps, plate risers, tracks from the logic, D lanes right of each bit
#   metal 3  bottom plates and the centre bars
#   metal 4  top plates and the P and N buses
#
# Nothing but plates and bars is drawn in metal 3: any other metal 3 must keep 1.34 um
# from a MiM (capm.11), more than the gap between columns.

namespace eval bq {
    variable bank_rule [dict create \
        gap 2.6 bar 0.6 bus 2.0 ring 0.6 bar_pitch 0.83 block 4.0 logic_step 1.3 \
        resistor_head 2.08 track 0.32 wire 0.4]
}

# Bit layout: rows per side in a column, and the columns of every bit.
proc bq::capbank_rows {bits} {
    return [expr {1 << ($bits / 2)}]
}

proc bq::capbank_slices {bits} {
    set rows [bq::capbank_rows $bits]
    set slices {}
    for {set b 0} {$b < $bits} {incr b} {
        set units [expr {1 << $b}]
        set ny [expr {min($units, $rows)}]
        lappend slices [list $b [expr {$units / $ny}] $ny]
    }
    return $slices
}

# Odd bar count so that one end of the chain faces the switch and the other faces away.
proc bq::capbank_bars {room} {
    set bars [expr {int(floor(($room - 0.35) / 0.83)) + 1}]
    if {$bars % 2 == 0} { incr bars -1 }
    if {$bars < 1} { error "bq::capbank: no room for a bias resistor in a column $room um wide" }
    return $bars
}

# Series resistor chain from one generated cell of parallel bars, its lower-left corner
# at (x, y). The terminal ends face the switch on the side given by inner (bottom or top).
# Returns the centres of the first and last bars and the y of both heads.
proc bq::capbank_resistor {cell bars x y height inner} {
    set bbox [bq::place $cell $x $y]
    set head 2.08
    set first [expr {[lindex $bbox 0] + 0.175}]
    set pads {}
    for {set k 0} {$k < $bars} {incr k} { lappend pads [expr {$first + $k * 0.83}] }
    set bottom [lindex $bbox 1]
    set top [lindex $bbox 3]
    set inner_y [expr {$inner eq "bottom" ? $bottom : $top}]
    set outer_y [expr {$inner eq "bottom" ? $top : $bottom}]
    set inner_sign [expr {$inner eq "bottom" ? 1 : -1}]

    # JUMPERS
    # Outer ends join bars 0-1, 2-3, ...; inner ends join 1-2, 3-4, ...
    for {set k 0} {$k < $bars - 1} {incr k} {
        set xa [expr {[lindex $pads $k] - 0.125}]
        set xb [expr {[lindex $pads [expr {$k + 1}]] + 0.125}]
        if {$k % 2 == 0} {
            set edge [expr {$outer_y - $inner_sign * 0.03}]
            bq::rect m1 $xa $edge $xb [expr {$edge - $inner_sign * 0.3}]
        } else {
            set edge [expr {$inner_y + $inner_sign * 0.03}]
            bq::rect m1 $xa $edge $xb [expr {$edge + $inner_sign * 0.3}]
        }
    }
    return [dict create bbox $bbox first $first last [lindex $pads end] \
        inner_pad [expr {$inner_y + $inner_sign * $head / 2.0}] \
        outer_pad [expr {$outer_y - $inner_sign * $head / 2.0}] \
        body_inner [expr {$inner_y + $inner_sign * $head}] body_outer [expr {$outer_y - $inner_sign * $head}]]
}

# Two inverters of one bit stacked in a block: B to D in the upper row, D to G in the lower
# row. The lower row's gate strap is the upper row's drain bar. Returns the y of the input
# strap and of both output bars.
proc bq::capbank_logic {ncell pcell xn top ring_x rail_x} {
    set dx 1.3
    set rows {}
    set yn [expr {$top - 0.94}]
    for {set row 0} {$row < 2} {incr row} {
        bq::place $ncell $xn $yn
        bq::place $pcell [expr {$xn + $dx}] [expr {$yn - 0.645}]
        set pad [expr {$yn + 0.825}]
        set bar [expr {$yn - 0.84}]
        if {$row == 0} {
            bq::rect m1 [expr {$xn + 0.22}] [expr {$pad - 0.115}] [expr {$xn + $dx + 0.69}] [expr {$pad + 0.115}]
        }
        bq::rect m1 [expr {$xn + 0.22}] [expr {$bar - 0.115}] [expr {$xn + $dx + 0.69}] [expr {$bar + 0.115}]
        bq::rect m1 [expr {$xn + 0.47}] [expr {$bar - 0.115}] [expr {$xn + 0.70}] [expr {$yn + 0.2}]
        bq::rect m1 [expr {$xn + $dx + 0.21}] [expr {$bar - 0.115}] [expr {$xn + $dx + 0.44}] [expr {$yn - 0.2}]

        # sources to the ring and to the rail
        bq::rect m1 $ring_x [expr {$yn + 0.13}] [expr {$xn + 0.26}] [expr {$yn + 0.55}]
        bq::rect m1 [expr {$xn + $dx + 0.65}] [expr {$yn - 0.335}] $rail_x [expr {$yn + 0.505}]
        lappend rows [list $pad $bar]
        set yn [expr {$yn - 1.665}]
    }
    return [list [lindex $rows 0 0] [lindex $rows 0 1] [lindex $rows 1 1]]
}

proc bq::capbank {name params} {
    set params [bq::capbank_check $params]
    dict with params {}
    set bits [expr {int($bits)}]
    set fingers [expr {int($fingers)}]
    dict with bq::bank_rule {}

    bq::new_cell $name
    tech unlock *
    snap internal

    # COLUMN GEOMETRY
    set plate [expr {$unit + 1.86}]
    set pitch [expr {$plate + 1.2}]
    set slices [bq::capbank_slices $bits]
    set bars [bq::capbank_bars [expr {$plate + 0.1}]]
    set segment [bq::on_grid [expr {$bias / double($bars)}]]
    set resistor [bq::device_cell sky130_fd_pr__res_xhigh_po_0p35 l $segment nx $bars guard 0]
    lassign [bq::cell_bbox $resistor] rx1 ry1 rx2 ry2
    set res_width [expr {$rx2 - $rx1}]
    set res_height [expr {$ry2 - $ry1}]
    set ncell [bq::device_cell sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 m 1 guard 0 full_metal 1 topc 1 botc 0]
    set pcell [bq::device_cell sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 m 1 guard 0 full_metal 1 topc 1 botc 0]

    set switch_left 1.05
    set tie_offset 0.45

    # Logic width sets where the first column starts.
    set ring_x 0.0
    set xn [expr {$ring_x + 0.9}]
    set rail_x [expr {$xn + 2.7}]
    set logic_right [expr {$rail_x + 0.75}]
    set first_bar [expr {($plate - $res_width) / 2.0 + 0.175}]
    set last_bar [expr {$first_bar + ($bars - 1) * $bar_pitch}]
    set x0 [expr {max($ring_x + 0.9, $logic_right + 0.6 - ($last_bar - 0.15))}]

    # SWITCH CELLS
    # Bit 0 splits its unit into lsb_fingers fingers, so that its column and the logic over it
    # stay low. Left of a switch lies the tap stripe, right of it the gate tie and, after a
    # bit's last column, the D lane; the next bit's gate riser sits in the gap.
    set switches [dict create]
    foreach slice $slices {
        lassign $slice b nx ny
        lassign [bq::capbank_fingers $params $b] per_unit w
        set nf [expr {$per_unit * $ny}]
        set w [bq::on_grid $w]
        set cell [bq::mos_cell sky130_fd_pr__nfet_01v8_lvt w $w l 0.15 nf $nf]
        lassign [bq::layer_bbox $cell ndiff] dx1 dy1 dx2 dy2
        lassign [bq::cell_bbox $cell] ux1 uy1 ux2 uy2
        set middle [expr {($dy1 + $dy2) / 2.0}]
        set half [expr {max($uy2 - $middle, $middle - $uy1)}]
        set width [expr {$dx2 - $dx1}]
        if {$switch_left + $width + $tie_offset + 0.15 + 0.14 > $pitch - 0.75} {
            error "bq::capbank: a switch of $nf fingers ([format %.2f $width] um) leaves no room for its tap, gate tie and D lane under a $unit um unit"
        }
        dict set switches $b [dict create nf $nf w $w width $width half $half]
    }

    set columns {}
    set x $x0
    foreach slice $slices {
        lassign $slice b nx ny
        for {set c 0} {$c < $nx} {incr c} {
            lappend columns [list $b $c $x]
            dict set slice_right $b [expr {$x + $plate}]
            dict set lanes $b [expr {$x + $switch_left + [dict get $switches $b width] + $tie_offset + 0.2}]
            if {$c == 0} { dict set slice_left $b $x }
            set x [expr {$x + $pitch}]
        }
    }
    set last_right [expr {$x - $pitch + $plate}]

    # LEVELS
    # Bit 0's resistors sit on its own switch, the others' on the tallest switch.
    set half_max 0.0
    dict for {b switch} $switches {
        if {$b > 0 || $bits == 1} { set half_max [expr {max($half_max, [dict get $switch half])}] }
    }
    set res_low [expr {$half_max + 1.3}]
    set res_zero [expr {[dict get $switches 0 half] + 1.3}]
    set zone_low [expr {max($res_zero + $res_height + 0.8, $res_low + $resistor_head + 0.6)}]
    set zone_top [expr {$zone_low + $bits * $block}]
    set inner_top [expr {max($res_low + $res_height, $zone_top) + 0.8}]

    # ARRAYS AND BARS
    # The generator centres an array on its own origin, plates included.
    set array_top 0.0
    set bar_y(P) [list [expr {$gap / 2.0 - $bar}] [expr {$gap / 2.0}]]
    set bar_y(N) [list [expr {-$gap / 2.0}] [expr {-$gap / 2.0 + $bar}]]
    foreach slice $slices {
        lassign $slice b nx ny
        set array [bq::device_cell sky130_fd_pr__cap_mim_m3_1 w $unit l $unit nx $nx ny $ny]
        set width [expr {$nx * $plate + ($nx - 1) * 1.2}]
        set height [expr {$ny * ($unit + 0.4) + ($ny - 1) * 1.2}]
        set xa [dict get $slice_left $b]
        set xb [expr {$xa + $width}]
        bq::place_origin $array [expr {$xa + $width / 2.0}] [expr {$gap / 2.0 + $height / 2.0}]
        bq::place_origin $array [expr {$xa + $width / 2.0}] [expr {-$gap / 2.0 - $height / 2.0}]
        set plate_top [expr {$gap / 2.0 + $height}]
        set array_top [expr {max($array_top, $plate_top + 0.6)}]
        bq::rect m3 $xa [lindex $bar_y(P) 0] $xb [lindex $bar_y(P) 1]
        bq::rect m3 $xa [lindex $bar_y(N) 0] $xb [lindex $bar_y(N) 1]
        dict set slice_top $b $plate_top
    }

    # RING AND BUSES
    set ring [bq::guard $ring_x -$inner_top [expr {$last_right + 1.05}] $inner_top -width $ring]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    set bus_low [expr {max($array_top + 0.5, $oy2 - $bus)}]
    set bus_high [expr {$bus_low + $bus}]
    bq::rect m4 $ox1 $bus_low $ox2 $bus_high
    bq::rect m4 $ox1 -$bus_high $ox2 -$bus_low
    foreach column $columns {
        lassign $column b c x
        set top [dict get $slice_top $b]
        bq::rect m4 [expr {$x + 0.395}] [expr {$top - 0.5}] [expr {$x + $unit + 0.005}] $bus_low
        bq::rect m4 [expr {$x + 0.395}] -$bus_low [expr {$x + $unit + 0.005}] [expr {-$top + 0.5}]
    }

    # LOGIC
    # Bit 0 at the bottom, so that no track of a higher bit lies below another bit's
    # D lane where that lane turns down.
    set half_track [expr {$track / 2.0}]
    set half_wire [expr {$wire / 2.0}]
    set via_x [expr {$xn + 1.105}]
    set tracks [dict create]
    for {set b 0} {$b < $bits} {incr b} {
        set block_top [expr {$zone_low + ($b + 1) * $block}]
        lassign [bq::capbank_logic $ncell $pcell $xn $block_top [expr {$ring_x - 0.1}] [expr {$rail_x + 0.15}]] input d_y g_y
        bq::rect m2 $ox1 [expr {$input - $half_wire}] [expr {$via_x + 0.2}] [expr {$input + $half_wire}]
        bq::via via1 $via_x $input
        bq::via via1 $via_x $d_y
        if {$b > 0} { bq::via via1 $via_x $g_y }
        dict set tracks $b [dict create input $input D $d_y G $g_y]
    }

    # supply rail over the n-tap, in one n-well with the pfets
    set rail_low $zone_low
    set rail_high [expr {$zone_top + 0.1}]
    bq::rect nwell [expr {$xn + 1.3}] [expr {$rail_low - 0.4}] [expr {$rail_x + 0.8}] [expr {$rail_high + 0.4}]
    bq::rect nsd [expr {$rail_x + 0.05}] $rail_low [expr {$rail_x + 0.45}] $rail_high
    bq::rect li [expr {$rail_x + 0.1}] $rail_low [expr {$rail_x + 0.4}] $rail_high
    bq::rect m1 [expr {$rail_x + 0.1}] $rail_low [expr {$rail_x + 0.4}] $rail_high
    bq::ring_segments nsc [expr {$rail_x + 0.165}] [expr {$rail_low + 0.2}] [expr {$rail_x + 0.335}] [expr {$rail_high - 0.2}]
    bq::rect mcon [expr {$rail_x + 0.165}] [expr {$rail_low + 0.2}] [expr {$rail_x + 0.335}] [expr {$rail_high - 0.2}]

    # COLUMNS
    foreach column $columns {
        lassign $column b c x
        set switch [dict get $switches $b]
        lassign [lmap key {nf w width half} { dict get $switch $key }] nf w width switch_top
        set mos [bq::mos sky130_fd_pr__nfet_01v8_lvt [expr {$x + $switch_left + $width / 2.0}] 0 w $w l 0.15 nf $nf]
        set cols [dict get $mos cols]
        set right [dict get $mos right]
        set pad_top [dict get $mos pad_top]
        set pad_bottom [dict get $mos pad_bottom]
        set tie [expr {$right + $tie_offset}]

        # Drains to the P bar and sources to the N bar, along the centre line.
        set drains {}
        set sources {}
        for {set k 0} {$k < [llength $cols]} {incr k} {
            lappend [expr {$k % 2 ? "sources" : "drains"}] [lindex $cols $k]
        }
        foreach net {drains sources} sign {1 -1} {
            set list [set $net]
            set y [expr {$sign * ($gap / 2.0 - $bar / 2.0)}]
            set x1 [lindex $list 0]
            set x2 [lindex $list end]
            foreach column_x $list { bq::via via1 $column_x $y }
            bq::rect m2 [expr {$x1 - 0.13}] [expr {$y - $half_track}] [expr {$x2 + 0.13}] [expr {$y + $half_track}]
            bq::via via2 [expr {($x1 + $x2) / 2.0}] $y [expr {$x2 - $x1 + 0.28}]
        }
        set bp_x [lindex $drains 0]
        set bn_x [lindex $sources 0]

        # Gate strap over the lower pads, tied right of the switch to the stub over the upper ones.
        bq::rect m1 [expr {[lindex $cols 0] + 0.1}] [expr {$pad_bottom - 0.115}] [expr {$tie + 0.15}] [expr {$pad_bottom + 0.115}]
        bq::rect m1 [expr {$tie - 0.15}] [expr {$pad_bottom - 0.115}] [expr {$tie + 0.15}] [expr {$pad_top + 0.115}]

        bq::rect psd [expr {$x + 0.45}] -$switch_top [expr {$x + 0.75}] $switch_top
        bq::rect li [expr {$x + 0.45}] -$switch_top [expr {$x + 0.75}] $switch_top
        bq::ring_segments psc [expr {$x + 0.515}] [expr {-$switch_top + 0.2}] [expr {$x + 0.685}] [expr {$switch_top - 0.2}]

        # Gate stub across the bit, from its riser left of the first column.
        set riser [expr {[dict get $slice_left $b] - 0.6}]
        bq::rect m1 [expr {$riser - 0.15}] [expr {$pad_top - 0.115}] [expr {$tie + 0.15}] [expr {$pad_top + 0.115}]
        if {$c != 0} continue
        set g_y [dict get $tracks $b G]
        bq::rect m1 [expr {$riser - 0.15}] [expr {$pad_top - 0.115}] [expr {$riser + 0.15}] [expr {$g_y + 0.115}]
        if {$b == 0} {
            bq::rect m1 [expr {$riser - 0.15}] [expr {$g_y - 0.115}] [expr {$xn + 0.3}] [expr {$g_y + 0.115}]
        } else {
            bq::rect m2 $via_x [expr {$g_y - $half_wire}] [expr {$riser + 0.2}] [expr {$g_y + $half_wire}]
            bq::via via1 $riser $g_y
        }

        # BIAS RESISTORS
        set low [expr {$b == 0 ? $res_zero : $res_low}]
        set rx [expr {$x + ($plate - $res_width) / 2.0}]
        set upper [bq::capbank_resistor $resistor $bars $rx $low $res_height bottom]
        set lower [bq::capbank_resistor $resistor $bars $rx [expr {-$low - $res_height}] $res_height top]
        foreach chain [list $upper $lower] net_x [list $bp_x $bn_x] sign {1 -1} {
            set first [dict get $chain first]
            set pad [dict get $chain inner_pad]
            set jog [expr {$sign * ($switch_top + 0.85)}]
            bq::rect m2 [expr {$net_x - $half_track}] [expr {$sign * ($gap / 2.0 - $bar / 2.0)}] [expr {$net_x + $half_track}] [expr {$jog + $sign * $half_track}]
            bq::rect m2 [expr {min($net_x, $first) - $half_track}] [expr {$jog - $half_track}] [expr {max($net_x, $first) + $half_track}] [expr {$jog + $half_track}]
            bq::rect m2 [expr {$first - $half_track}] $jog [expr {$first + $half_track}] $pad
            bq::via via1 $first $pad
        }
        dict set tracks $b upper $upper
        dict set tracks $b lower $lower
    }

    # D LANES
    # D leaves the logic on a P-side track, turns down in metal 2 right of its bit's last
    # switch, and comes back on a short N-side track to RN.
    set pins {}
    for {set b 0} {$b < $bits} {incr b} {
        set info [dict get $tracks $b]
        set d_y [dict get $info D]
        set upper [dict get $info upper]
        set lower [dict get $info lower]
        set last [dict get $upper last]
        set lane [expr {max([dict get $lanes $b], $last - 0.2)}]
        set n_y [expr {[dict get $lower body_inner] - 0.8}]
        bq::rect m2 $via_x [expr {$d_y - $half_wire}] [expr {$lane + $half_track}] [expr {$d_y + $half_wire}]
        bq::rect m2 [expr {$lane - $half_track}] [expr {$n_y - $half_wire}] [expr {$lane + $half_track}] [expr {$d_y + $half_wire}]
        bq::rect m2 [expr {$last - 0.2}] [expr {$n_y - $half_wire}] [expr {$lane + $half_track}] [expr {$n_y + $half_wire}]
        bq::rect m1 [expr {$last - 0.15}] [expr {min($d_y, [dict get $upper outer_pad])}] \
            [expr {$last + 0.15}] [expr {max($d_y, [dict get $upper outer_pad])}]
        bq::via via1 $last $d_y
        bq::rect m1 [expr {$last - 0.15}] [dict get $lower outer_pad] [expr {$last + 0.15}] [expr {$n_y + 0.2}]
        bq::via via1 $last $n_y
        set input [dict get $info input]
        bq::pin B$b m2 $ox1 [expr {$input - $half_wire}] [expr {$ox1 + 0.6}] [expr {$input + $half_wire}] [expr {$b + 5}]
        dict set pins B$b [bq::capbank_box m2 $ox1 [expr {$input - $half_wire}] [expr {$via_x + 0.2}] [expr {$input + $half_wire}]]
    }

    # PINS
    bq::pin P m4 $ox1 $bus_low [expr {$ox1 + 2.0}] $bus_high 1
    bq::pin N m4 $ox1 -$bus_high [expr {$ox1 + 2.0}] -$bus_low 2
    bq::pin VDD m1 [expr {$rail_x + 0.1}] [expr {$rail_high - 0.6}] [expr {$rail_x + 0.4}] $rail_high 3
    bq::pin VSS m1 $ox1 $oy1 $ring_x $oy2 4
    dict set pins P [bq::capbank_box m4 $ox1 $bus_low $ox2 $bus_high]
    dict set pins N [bq::capbank_box m4 $ox1 -$bus_high $ox2 -$bus_low]
    dict set pins VDD [bq::capbank_box m1 [expr {$rail_x + 0.1}] $rail_low [expr {$rail_x + 0.4}] $rail_high]
    dict set pins VSS [bq::capbank_box m1 $ox1 $oy1 $ring_x $oy2]

    tech revert
    return [dict create cell $name pins $pins bbox [lrange [bq::capbank_box - $ox1 -$bus_high $ox2 $bus_high] 1 end]]
}

proc bq::capbank_box {layer args} {
    return [list $layer {*}[lmap value $args { bq::on_grid $value }]]
}
