# SRO_CORE

lappend auto_path [file normalize lib]
package require bayquench
source layout/sizes.tcl
source layout/bias.tcl
source layout/precharge.tcl
file mkdir build/gds
drc off

# PAIR AND BANK
set pair [bq::ccpair sro_pair $sizes::pair]
set bank [bq::capbank sro_bank $sizes::bank]
bq::new_cell sro_core
tech unlock *
snap internal
bq::place_origin sro_pair 0 0
set pins [dict get $pair pins]
lassign [dict get $pair ring] pair_x1 pair_y1 pair_x2 pair_y2
lassign [lrange [dict get $pins P] 1 end] p_x1 p_y1 p_x2 p_y2
lassign [lrange [dict get $pins N] 1 end] n_x1 n_y1 n_x2 n_y2
lassign [lrange [dict get $pins S] 1 end] s_x1 s_y1 s_x2 s_y2

# TAIL
# The tail sits under the pair's S bus, its left ring side in line with the pair's.
dict with sizes::tail {
    set tail_cell [bq::device_cell sky130_fd_pr__nfet_01v8_lvt w $w l $l nf $nf m 1 guard 0 full_metal 1]
    set tail_w $w
    set tail_nf $nf
}
lassign [bq::cell_bbox $tail_cell] probe_x1 probe_y1 probe_x2 probe_y2
set half_width [expr {($probe_x2 - $probe_x1) / 2.0}]
set ring_left 2.0
set ring_right 1.0
set ring_top 1.0
set ring_bottom 1.4
set tail_x [expr {$pair_x1 + 0.6 + $ring_left + $half_width}]
set tail_y [expr {$s_y1 - 1.5 - 0.6 - $ring_top - [bq::mos_reach $tail_w]}]
set tail_box [bq::place_origin $tail_cell $tail_x $tail_y]
lassign $tail_box dev_x1 dev_y1 dev_x2 dev_y2
set tail_geometry [bq::mos_geometry $tail_box $tail_w $tail_nf]
set columns [dict get $tail_geometry columns]
set gates [dict get $tail_geometry gates]
set pad_top [dict get $tail_geometry pad_top]
set pad_bottom [dict get $tail_geometry pad_bottom]
set track 1.0
set tail_track_y [expr {$tail_y + 2.0}]
set vss_track_y [expr {$tail_y - 2.0}]

set ring [bq::guard [expr {$dev_x1 - $ring_left}] [expr {$pad_bottom - $ring_bottom}] \
                    [expr {$dev_x2 + $ring_right}] [expr {$pad_top + $ring_top}] -width 0.6]
lassign [dict get $ring outer] tail_ox1 tail_oy1 tail_ox2 tail_oy2
lassign [dict get $ring inner] tail_ix1 tail_iy1 tail_ix2 tail_iy2

# drains to TAIL, sources to VSS
bq::rect m2 [lindex $columns 0] [expr {$tail_track_y - $track / 2}] [lindex $columns end] [expr {$tail_track_y + $track / 2}]
bq::rect m2 [lindex $columns 0] [expr {$vss_track_y - $track / 2}] [expr {$tail_ox2 - 0.1}] [expr {$vss_track_y + $track / 2}]
bq::column_vias $columns $tail_track_y $vss_track_y
bq::via via1 [expr {$tail_ox2 - 0.3}] $vss_track_y

# TAIL stripes up to the pair's S bus
for {set xs [expr {$dev_x1 + 1.0}]} {$xs < $dev_x2 - 0.5} {set xs [expr {$xs + 2.4}]} {
    bq::rect m3 [expr {$xs - 0.5}] [expr {$tail_track_y - $track / 2}] [expr {$xs + 0.5}] $s_y2
    bq::via via2 $xs $tail_track_y 0.9 0.5
    bq::via via3 $xs [expr {($s_y1 + $s_y2) / 2.0}] 0.9 [expr {$s_y2 - $s_y1 - 0.2}]
}

# gate straps and the VG spine
set vg_x [expr {$dev_x1 - 1.0}]
foreach pad [list $pad_top $pad_bottom] {
    bq::gate_strap [expr {$vg_x - 0.2}] [expr {[lindex $gates end] + 0.155}] $pad
}
bq::rect m1 [expr {$vg_x - 0.2}] [dict get $tail_geometry reach_bottom] [expr {$vg_x + 0.2}] [dict get $tail_geometry reach_top]
bq::rect m1 [expr {$vg_x - 0.2}] $pad_top [expr {$vg_x + 0.2}] [expr {$pad_top + 0.65}]
set vg_strap_y [expr {$pad_top + 0.5}]
bq::via via1 $vg_x $vg_strap_y
set vg_bottom [expr {$tail_oy1 - 1.5}]    ;# foot of the bias generator's VG spine

# rings joined in metal 1 along their common left side
bq::rect m1 $tail_ox1 $tail_oy2 [expr {$tail_ox1 + 0.6}] $pair_y1

# TANK CAPACITORS
# The bank sits right of the fixed tank, with its N bus on the pair's N bus level. Its own
# P and N buses, extended left as wide metal 4 doubled in metal 5, are the tank rails, so the
# bank's current never leaves them. The P bus of the pair climbs to the P rail in metal 5
# left of the row, where the N rail has no metal 5. Each fixed unit reaches its rails with
# wide bands: the top plate on metal 4, the bottom plate on metal 3 with a via 3 array under
# the rail. A bottom-plate band stops clear of the pair's N bus, which lies under the N rail too.
set rail 8.0
set band_gap 3.0
set strap_x1 [expr {$p_x1 - 6.0}]
set strap_x2 [expr {$p_x1 - 2.0}]
set n_rail_y1 $n_y1
set n_rail_y2 [expr {$n_rail_y1 + $rail}]
set cap_y [expr {$n_rail_y2 + $band_gap}]
set cap_x [expr {$p_x1 + 1.0}]
set unit_gap 2.0
set cap_cell [bq::device_cell sky130_fd_pr__cap_mim_m3_1 {*}$sizes::tank_unit nx 1 ny 1]
set x $cap_x
set units {}
foreach role $sizes::tank_pattern {
    set bbox [bq::place $cap_cell $x $cap_y]
    lappend units [list $role $bbox]
    set x [expr {[lindex $bbox 2] + $unit_gap}]
}
set cap_right [expr {$x - $unit_gap}]
set cap_top [lindex $units 0 1 3]

# BANK
set bank_pins [dict get $bank pins]
lassign [dict get $bank bbox] bank_bx1 bank_by1 bank_bx2 bank_by2
set bank_dx [expr {$cap_right + 6.0 - $bank_bx1}]
set bank_dy [expr {$n_rail_y1 - [lindex [dict get $bank_pins N] 2]}]
bq::place_origin sro_bank $bank_dx $bank_dy
proc bank_pin {name} {
    global bank_pins bank_dx bank_dy
    lassign [dict get $bank_pins $name] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $bank_dx}] [expr {$y1 + $bank_dy}] [expr {$x2 + $bank_dx}] [expr {$y2 + $bank_dy}]]
}
set bank_left [expr {$bank_bx1 + $bank_dx}]
lassign [bank_pin P] - bank_p_x1 bank_p_y1 bank_p_x2 bank_p_y2
lassign [bank_pin N] - bank_n_x1 bank_n_y1 bank_n_x2 bank_n_y2

set p_rail_y2 $bank_p_y2
set p_rail_y1 [expr {$p_rail_y2 - $rail}]
if {$p_rail_y1 < $cap_top + $band_gap} { error "sro_core: the bank is too low for the fixed tank row" }
set rail_right [expr {$bank_left - 1.0}]

# bank ring down to the pair's ring, clear of the rails' metal 4 and the stripes' metal 3
lassign [bank_pin VSS] - bank_vss_x1 bank_vss_y1 bank_vss_x2
bq::rect m1 $bank_vss_x1 [expr {$pair_y2 - 0.6}] $bank_vss_x2 [expr {$bank_vss_y1 + 0.6}]

bq::rect m4 $n_x1 $n_rail_y1 $rail_right $n_rail_y2
bq::rect m4 $rail_right $bank_n_y1 [expr {$bank_n_x1 + 2.0}] $bank_n_y2
bq::rect m5 [expr {$strap_x2 + 2.0}] $n_rail_y1 $rail_right $n_rail_y2
bq::rect m4 $strap_x1 $p_rail_y1 $rail_right $p_rail_y2
bq::rect m4 $rail_right $bank_p_y1 [expr {$bank_p_x1 + 2.0}] $bank_p_y2
bq::rect m5 $strap_x1 $p_rail_y1 $rail_right $p_rail_y2
foreach {y1 x1} [list $n_rail_y1 [expr {$strap_x2 + 2.0}] $p_rail_y1 $strap_x1] {
    set y2 [expr {$y1 + $rail}]
    for {set xv [expr {$x1 + 1.5}]} {$xv < $rail_right - 1.5} {set xv [expr {$xv + 4.0}]} {
        foreach yv [list [expr {$y1 + 2.0}] [expr {$y2 - 2.0}]] {
            bq::via via4 $xv $yv
        }
    }
}

foreach unit $units {
    lassign $unit role bbox
    lassign $bbox left bottom right top
    set band_x1 [expr {$left + 2.0}]
    set band_x2 [expr {$right - 4.0}]
    if {$role eq "X"} {
        bq::rect m4 $band_x1 [expr {$top - 0.395}] $band_x2 $p_rail_y1
        bq::rect m3 $band_x1 [expr {$n_rail_y1 + 2.5}] $band_x2 $bottom
        bq::via via3 [expr {($band_x1 + $band_x2) / 2.0}] [expr {$n_rail_y1 + 5.0}] \
            [expr {$band_x2 - $band_x1 - 0.2}] 4.6
    } else {
        bq::rect m4 $band_x1 $n_rail_y2 $band_x2 [expr {$bottom + 0.395}]
        bq::rect m3 $band_x1 $top $band_x2 [expr {$p_rail_y2 - 1.0}]
        bq::via via3 [expr {($band_x1 + $band_x2) / 2.0}] [expr {$p_rail_y2 - 4.0}] \
            [expr {$band_x2 - $band_x1 - 0.2}] 5.6
    }
}

# P bus to the P rail
bq::rect m4 $strap_x1 $p_y1 $p_x2 $p_y2
bq::rect m5 $strap_x1 $p_y1 $strap_x2 $p_rail_y2
bq::via via4 [expr {($strap_x1 + $strap_x2) / 2.0}] [expr {($p_y1 + $p_y2) / 2.0 - 0.2}] 3.2 1.18

# QUENCH BIAS GENERATOR
# Drawn in the pocket under the bank, right of the pair, in the core's coordinates.
set bank_bottom [expr {$bank_by1 + $bank_dy}]
set bias_left [expr {$pair_x2 + 2.0}]
set bias [bias::draw sro_bias [dict create left $bias_left top [expr {$bank_bottom - 2.4}] \
    vss_y [expr {$bank_vss_y1 + 0.3}] vg_bottom $vg_bottom]]
bq::new_cell sro_core
tech unlock *
snap internal
bq::place_origin sro_bias 0 0
lassign [dict get $bias ring] bias_ox1 bias_oy1 bias_ox2 bias_oy2

# VG from the tail's spine to the bias generator's, between the pair and sro_precharge
lassign [dict get $bias vg] bias_vg_x bias_vg_y
bq::rect m2 [expr {$vg_x - 0.25}] [expr {$vg_strap_y - 0.25}] [expr {$bias_vg_x + 0.25}] [expr {$vg_strap_y + 0.25}]

# Substrate ring of the bias generator to the pair's ring
bq::rect m1 [expr {$pair_x2 - 0.6}] [expr {$bias_oy2 - 0.6}] [expr {$bias_ox1 + 0.6}] $bias_oy2
bq::rect m1 [expr {$pair_x2 - 0.6}] [expr {$bias_oy2 - 0.6}] $pair_x2 [expr {$pair_y1 + 0.6}]

# VDD from the bank's rail: west across the bank's ring below its logic, down the gap between
# the fixed tank and the bank, then east above the pair's ring to the mirror's n-tap ring.
lassign [bank_pin VDD] - vdd_x1 vdd_y1 vdd_x2 vdd_y2
set vdd_x [expr {($vdd_x1 + $vdd_x2) / 2.0}]
set vdd_y [expr {$vdd_y1 + 0.65}]
set vdd_gap_x [expr {($cap_right + $bank_left) / 2.0}]
set vdd_run_y [expr {$pair_y2 + 0.5}]
bq::via via1 $vdd_x $vdd_y
bq::rect m2 [expr {$vdd_gap_x - 0.25}] [expr {$vdd_y - 0.2}] [expr {$vdd_x + 0.13}] [expr {$vdd_y + 0.2}]
bq::rect m2 [expr {$vdd_gap_x - 0.25}] [expr {$vdd_run_y - 0.25}] [expr {$vdd_gap_x + 0.25}] [expr {$vdd_y + 0.2}]
bq::rect m2 [expr {$vdd_gap_x - 0.25}] [expr {$vdd_run_y - 0.25}] [expr {$bias_left + 0.65}] [expr {$vdd_run_y + 0.25}]
bq::via via1 [expr {$bias_left + 0.5}] $vdd_run_y

# C_G PRE-CHARGE
# sro_precharge fills the pocket under the pair, between the tail and the bias generator.
# Its ports leave by its right edge, level with the bias generator's pins where they can.
proc middle_y {box} {
    lassign $box - - y1 - y2
    return [expr {($y1 + $y2) / 2.0}]
}
lassign [dict get $bias pmos] pmos_x1 pmos_y1
set bias_pins [dict get $bias pins]
set precharge_left [bq::on_grid [expr {$tail_ox2 + 1.2}]]
set precharge_top [bq::on_grid [expr {$vg_strap_y - 1.0}]]   ;# under the VG strap
set precharge_exits [dict create \
    SUM [list [middle_y [dict get $bias_pins SUM]] m4] \
    VDD [list [expr {$precharge_top - 4.0}] m4] \
    VG [list [expr {$precharge_top - 6.0}] m2] \
    ENB [list [middle_y [dict get $bias_pins ENB]] m4] \
    QUENCH [list [expr {[lindex [dict get $bias_pins QUENCH] 2] - 8.0}] m4]]
set precharge [precharge::draw sro_precharge [dict create left $precharge_left top $precharge_top exits $precharge_exits]]
bq::new_cell sro_core
tech unlock *
snap internal
bq::place_origin sro_precharge 0 0
lassign [dict get $precharge ring] pre_ox1 pre_oy1 pre_ox2 pre_oy2
set exits [dict get $precharge exits]
if {$pre_ox2 > $bias_vg_x - 1.5} { error "sro_core: sro_precharge reaches the bias generator's VG spine" }

# substrate ring to the pair's ring at both ends of its top side
foreach x [list $pre_ox1 [expr {$pre_ox2 - 0.6}]] {
    bq::rect m1 $x [expr {$pre_oy2 - 0.6}] [expr {$x + 0.6}] [expr {$pair_y1 + 0.6}]
}

# SUM and ENB straight across to the bias generator's pins, or with a jog in metal 3
set jog_x [expr {$pre_ox2 + 1.0}]
foreach net {SUM ENB} {
    lassign [dict get $exits $net] - - exit_y1 exit_x2 exit_y2
    lassign [dict get $bias_pins $net] - pin_x1 pin_y1 pin_x2 pin_y2
    set exit_y [middle_y [dict get $exits $net]]
    set pin_y [middle_y [dict get $bias_pins $net]]
    if {abs($exit_y - $pin_y) < 0.01} {
        bq::rect m4 $exit_x2 $pin_y1 $pin_x2 $pin_y2
        continue
    }
    bq::rect m4 $exit_x2 $exit_y1 [expr {$jog_x + 0.2}] $exit_y2
    bq::via via3 $jog_x $exit_y
    set reach [expr {max(0.2, 0.45 - abs($exit_y - $pin_y) / 2.0)}]   ;# metal 3 minimum area
    bq::rect m3 [expr {$jog_x - 0.15}] [expr {min($exit_y, $pin_y) - $reach}] [expr {$jog_x + 0.15}] [expr {max($exit_y, $pin_y) + $reach}]
    bq::via via3 $jog_x $pin_y
    bq::rect m4 [expr {$jog_x - 0.2}] $pin_y1 $pin_x2 $pin_y2
    set jog_x [expr {$jog_x + 0.8}]
}

# VG in metal 2 onto the bias generator's spine
lassign [dict get $exits VG] - - exit_y1 exit_x2 exit_y2
if {$exit_y1 < $bias_vg_y} { error "sro_core: sro_precharge's VG leaves below the VG spine" }
bq::rect m2 $exit_x2 $exit_y1 [expr {$bias_vg_x + 0.25}] $exit_y2

# VDD up the gap and over the VG spine onto the left side of the PMOS mirror's n-tap ring
lassign [dict get $exits VDD] - - exit_y1 exit_x2 exit_y2
set exit_y [middle_y [dict get $exits VDD]]
set vdd_tap_x [expr {$pmos_x1 + 0.3}]
set vdd_tap_y [expr {$pmos_y1 + 1.5}]
bq::rect m4 $exit_x2 $exit_y1 [expr {$jog_x + 0.2}] $exit_y2
bq::via via3 $jog_x $exit_y
bq::rect m3 [expr {$jog_x - 0.15}] [expr {$exit_y - 0.2}] [expr {$jog_x + 0.15}] [expr {$vdd_tap_y + 0.2}]
bq::via via3 $jog_x $vdd_tap_y
bq::rect m4 [expr {$jog_x - 0.2}] [expr {$vdd_tap_y - 0.2}] [expr {$vdd_tap_x + 0.2}] [expr {$vdd_tap_y + 0.2}]
foreach kind {via1 via2 via3} { bq::via $kind $vdd_tap_x $vdd_tap_y }
bq::rect m3 [expr {$vdd_tap_x - 0.25}] [expr {$vdd_tap_y - 0.25}] [expr {$vdd_tap_x + 0.25}] [expr {$vdd_tap_y + 0.25}]

# bias generator's pins down to the core's bottom edge
set core_bottom [lindex [dict get $precharge bbox] 1]
foreach net {IREF EN QUENCH I0 I1 I2 I3 I4} {
    lassign [dict get $bias_pins $net] layer x1 y1 x2 y2
    bq::rect $layer $x1 $core_bottom $x2 $y2
    dict set bias_pins $net [list $layer $x1 $core_bottom $x2 [expr {$core_bottom + 0.5}]]
}

# QUENCH under the bias generator onto its pin's riser
lassign [dict get $exits QUENCH] - - exit_y1 exit_x2 exit_y2
lassign [dict get $bias_pins QUENCH] - pin_x1 - pin_x2 -
set quench_x [expr {($pin_x1 + $pin_x2) / 2.0}]
bq::rect m4 $exit_x2 $exit_y1 [expr {$quench_x + 0.2}] $exit_y2
bq::via via3 $quench_x [middle_y [dict get $exits QUENCH]]

# probe labels on T and G, and on VG at the tail's gate strap: a bench under a layout fault
# reaches only nets labelled here, and the calibration reads VG
bq::set_box [expr {$vg_x - 0.15}] [expr {$vg_strap_y - 0.15}] [expr {$vg_x + 0.15}] [expr {$vg_strap_y + 0.15}]
label VG FreeSans 0.2 0 0 0 c m2
dict for {net point} [dict get $precharge probes] {
    if {$net ni {T G}} continue
    lassign $point layer x y
    bq::rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $net FreeSans 0.2 0 0 0 c $layer
}

# PINS
# The tank pins sit where the rails meet the bank, which holds most of the tank capacitance.
set pin_x [expr {$rail_right - 6.0}]
bq::pin VSS m1 $tail_ox1 $tail_oy1 [expr {$tail_ox1 + 0.6}] $tail_oy2 2
bq::pin TANKP m5 [expr {$pin_x - 2.0}] $p_rail_y1 [expr {$pin_x + 2.0}] $p_rail_y2 3
bq::pin TANKN m5 [expr {$pin_x - 2.0}] $n_rail_y1 [expr {$pin_x + 2.0}] $n_rail_y2 4
bq::pin VDD {*}[bank_pin VDD] 1
foreach {port index} {IREF 5 EN 6 QUENCH 7} {
    bq::pin $port {*}[dict get $bias_pins $port] $index
}
bq::pin CG\[1\] {*}[dict get $precharge pins C1] 8
bq::pin CG\[0\] {*}[dict get $precharge pins C0] 9
for {set bit 4} {$bit >= 0} {incr bit -1} {
    bq::pin ICRIT\[$bit\] {*}[dict get $bias_pins I$bit] [expr {14 - $bit}]
}
for {set bit 6} {$bit >= 0} {incr bit -1} {
    bq::pin BANK\[$bit\] {*}[bank_pin B$bit] [expr {21 - $bit}]
}

tech revert
select top cell
expand
gds write build/gds/sro_core.gds
puts "wrote build/gds/sro_core.gds"
quit -noprompt
