# SRO_CORE

lappend auto_path [file normalize lib]
package require bayquench
source layout/sizes.tcl
file mkdir build/gds
drc off

# PAIR
set pair [bq::ccpair sro_pair $sizes::pair]
bq::new_cell sro_core
tech unlock *
snap internal
bq::place_origin sro_pair 0 0
set pins [dict get $pair pins]
lassign [dict get $pair ring] pair_x1 pair_y1 pair_x2 pair_y2
lassign [lrange [dict get $pins S] 1 end] s_x1 s_y1 s_x2 s_y2
set tail_track_y [expr {($s_y1 + $s_y2) / 2.0}]

# TAIL
dict with sizes::tail {
    set tail_cell [bq::device_cell sky130_fd_pr__nfet_01v8_lvt w $w l $l nf $nf m 1 guard 0 full_metal 1]
    set track_offset 2.0
    set track 1.0
    set tail_y [expr {$tail_track_y - $track_offset}]
    set probe [bq::place_origin $tail_cell 1000 $tail_y]
    set half_width [expr {([lindex $probe 2] - [lindex $probe 0]) / 2.0}]
}
magic::select clear
bq::set_box [expr {1000 - $half_width}] [lindex $probe 1] [expr {1000 + $half_width}] [lindex $probe 3]
magic::select area
delete
set ring_gap 1.0
set tail_x [expr {$pair_x2 + $ring_gap + 0.6 + 2.0 + $half_width}]
set tail_box [bq::place_origin $tail_cell $tail_x $tail_y]
lassign $tail_box dev_x1 dev_y1 dev_x2 dev_y2
set tail_geometry [bq::mos_geometry $tail_box [dict get $sizes::tail w] [dict get $sizes::tail nf]]
set columns [dict get $tail_geometry columns]
set gates [dict get $tail_geometry gates]
set pad_top [dict get $tail_geometry pad_top]
set pad_bottom [dict get $tail_geometry pad_bottom]
set vss_track_y [expr {$tail_y - $track_offset}]

set ring [bq::guard [expr {$dev_x1 - 2.0}] [expr {$pad_bottom - 1.4}] \
                    [expr {$dev_x2 + 1.0}] [expr {$pad_top + 1.0}] -width 0.6]
lassign [dict get $ring outer] tail_ox1 tail_oy1 tail_ox2 tail_oy2
lassign [dict get $ring inner] tail_ix1 tail_iy1 tail_ix2 tail_iy2

# tracks: drains to TAIL, sources to VSS
bq::rect m2 $s_x1 [expr {$tail_track_y - $track / 2}] [lindex $columns end] [expr {$tail_track_y + $track / 2}]
bq::rect m2 [lindex $columns 0] [expr {$vss_track_y - $track / 2}] [expr {$tail_ox2 - 0.1}] [expr {$vss_track_y + $track / 2}]
for {set k 0} {$k < [llength $columns]} {incr k} {
    bq::via via1 [lindex $columns $k] [expr {$k % 2 ? $vss_track_y : $tail_track_y}]
}
bq::via via1 [expr {$tail_ox2 - 0.3}] $vss_track_y

# gate straps and the VG spine
set vg_x [expr {$dev_x1 - 1.0}]
foreach pad [list $pad_top $pad_bottom] {
    bq::rect m1 [expr {$vg_x - 0.2}] [expr {$pad - 0.115}] [expr {[lindex $gates end] + 0.155}] [expr {$pad + 0.115}]
}
bq::rect m1 [expr {$vg_x - 0.2}] [expr {$pad_bottom - 0.115}] [expr {$vg_x + 0.2}] [expr {$pad_top + 0.115}]
bq::via via1 $vg_x [expr {$pad_bottom - 0.5}]
bq::rect m1 [expr {$vg_x - 0.2}] [expr {$pad_bottom - 0.65}] [expr {$vg_x + 0.2}] $pad_bottom
set vg_bottom [expr {$tail_oy1 - 1.5}]
bq::rect m2 [expr {$vg_x - 0.25}] $vg_bottom [expr {$vg_x + 0.25}] [expr {$pad_bottom - 0.35}]

# rings joined in metal 1
set join_y1 [expr {max($pair_y1, $tail_oy1)}]
bq::rect m1 $pair_x2 $join_y1 $tail_ox1 [expr {$join_y1 + 1.0}]

# TANK CAPACITORS
lassign [lrange [dict get $pins P] 1 end] p_x1 p_y1 p_x2 p_y2
lassign [lrange [dict get $pins N] 1 end] n_x1 n_y1 n_x2 n_y2
set row_top [expr {max($p_y2, $tail_oy2)}]
set rail 2.0
set n_rail_y1 [expr {$row_top + 1.0}]
set n_rail_y2 [expr {$n_rail_y1 + $rail}]
set cap_y [expr {$n_rail_y2 + 3.0}]
set cap_x [expr {$p_x2 + 3.0}]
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
set p_rail_y1 [expr {$cap_top + 3.0}]
set p_rail_y2 [expr {$p_rail_y1 + $rail}]
set rail_x1 [expr {$p_x1 - 0.5}]
bq::rect m4 $rail_x1 $n_rail_y1 $cap_right $n_rail_y2
bq::rect m4 $rail_x1 $p_rail_y1 $cap_right $p_rail_y2

# Top plates leave the MiM upwards or downwards on metal 4; the bottom plate is
# reached through the generator's metal 4 strip on the unit's right edge.
foreach unit $units {
    lassign $unit role bbox
    lassign $bbox left bottom right top
    set plate_x1 [expr {$left + 0.395 + 4.0}]
    set plate_x2 [expr {$left + 0.395 + 8.0}]
    set strip_x1 [expr {$right - 0.5}]
    set strip_x2 [expr {$right - 0.02}]
    if {$role eq "X"} {
        bq::rect m4 $plate_x1 [expr {$top - 0.395}] $plate_x2 $p_rail_y1
        bq::rect m4 $strip_x1 $n_rail_y2 $strip_x2 [expr {$bottom + 0.06}]
    } else {
        bq::rect m4 $plate_x1 $n_rail_y2 $plate_x2 [expr {$bottom + 0.395}]
        bq::rect m4 $strip_x1 [expr {$top - 0.06}] $strip_x2 $p_rail_y1
    }
}

# pair bars up to the rails
bq::rect m3 $p_x1 $p_y2 $p_x2 [expr {($p_rail_y1 + $p_rail_y2) / 2.0 + 0.3}]
bq::via via3 [expr {($p_x1 + $p_x2) / 2.0}] [expr {($p_rail_y1 + $p_rail_y2) / 2.0}]
bq::rect m3 $n_x1 $n_y2 $n_x2 [expr {($n_rail_y1 + $n_rail_y2) / 2.0 + 0.3}]
bq::via via3 [expr {($n_x1 + $n_x2) / 2.0}] [expr {($n_rail_y1 + $n_rail_y2) / 2.0}]

# PINS
bq::pin VDD m2 [expr {$tail_ox2 - 3.0}] [expr {$tail_oy1 - 2.5}] [expr {$tail_ox2}] [expr {$tail_oy1 - 1.5}] 1
bq::pin VSS m1 $pair_x1 $pair_y1 [expr {$pair_x1 + 0.6}] $pair_y2 2
bq::pin TANKP m4 [expr {$cap_right - 3.0}] $p_rail_y1 $cap_right $p_rail_y2 3
bq::pin TANKN m4 [expr {$cap_right - 3.0}] $n_rail_y1 $cap_right $n_rail_y2 4
bq::pin VG m2 [expr {$vg_x - 0.25}] $vg_bottom [expr {$vg_x + 0.25}] [expr {$vg_bottom + 0.5}] 5

tech revert
select top cell
expand
gds write build/gds/sro_core.gds
puts "wrote build/gds/sro_core.gds"
quit -noprompt
