# SCHEMATIC NETLISTS
# Written from the size parameters alone, never read back from a layout, and free of
# Magic commands so that plain tclsh can run them.

namespace eval bq {}

proc bq::spice_number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

# Drain and source areas and perimeters of a multi-finger device whose inner diffusions are
# shared, as the kit's generator draws it with 0.29 um contact columns. The bank's off-state
# capacitance is mostly these junctions, so the schematic must carry them.
proc bq::junctions {finger count} {
    set column 0.29
    set drains [expr {($count + 1) / 2}]
    set sources [expr {($count + 2) / 2}]
    set values [list \
        ad [expr {$drains * $finger * $column}] as [expr {$sources * $finger * $column}] \
        pd [expr {2 * $drains * ($finger + $column)}] ps [expr {2 * $sources * ($finger + $column)}]]
    return [join [lmap {name value} $values { string cat $name = [bq::spice_number $value] }]]
}

proc bq::ccpair_check {params} {
    foreach key {w l nf units} {
        if {![dict exists $params $key]} { error "bq::ccpair: missing size parameter $key" }
        if {![string is double -strict [dict get $params $key]]} {
            error "bq::ccpair: $key is not a number: [dict get $params $key]"
        }
    }
    dict with params {
        if {$w < 2.0} { error "bq::ccpair: w = $w um leaves no room for three metal 2 tracks (2 um or more)" }
        if {$l < 0.15} { error "bq::ccpair: l = $l um is under the nfet_01v8_lvt minimum of 0.15 um" }
        if {$nf < 2 || $nf % 2} { error "bq::ccpair: nf = $nf must be even and 2 or more" }
        if {$units < 2 || $units % 2} { error "bq::ccpair: units = $units must be even (ABBA pattern)" }
    }
    return $params
}

proc bq::ccpair_netlist {name params} {
    set params [bq::ccpair_check $params]
    dict with params {}
    set width [bq::spice_number [expr {$w * $nf}]]
    set device sky130_fd_pr__nfet_01v8_lvt
    set lines [list ".subckt $name P N S VSS"]
    lappend lines "XA P N S VSS $device L=[bq::spice_number $l] W=$width nf=$nf m=$units"
    lappend lines "XB N P S VSS $device L=[bq::spice_number $l] W=$width nf=$nf m=$units"
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# SWITCHED MIM BANK
proc bq::capbank_check {params} {
    if {![dict exists $params lsb_fingers] && [dict exists $params fingers]} {
        dict set params lsb_fingers [dict get $params fingers]
    }
    foreach key {unit bits finger fingers bias lsb_fingers} {
        if {![dict exists $params $key]} { error "bq::capbank: missing size parameter $key" }
        if {![string is double -strict [dict get $params $key]]} {
            error "bq::capbank: $key is not a number: [dict get $params $key]"
        }
    }
    dict with params {
        if {$unit < 2.0 || $unit > 30.0} { error "bq::capbank: unit = $unit um is outside the cap_mim_m3_1 range of 2 to 30 um" }
        if {$bits != int($bits) || $bits < 1 || $bits > 8} { error "bq::capbank: bits = $bits must be a whole number from 1 to 8" }
        if {$finger < 1.0 || $finger > 100.0} { error "bq::capbank: finger = $finger um is outside 1 to 100 um" }
        if {$fingers != int($fingers) || $fingers < 1 || $fingers > 64} { error "bq::capbank: fingers = $fingers must be a whole number from 1 to 64" }
        if {$bias < 10.0 || $bias > 2000.0} { error "bq::capbank: bias = $bias um is outside 10 to 2000 um" }
        if {$lsb_fingers != int($lsb_fingers) || $lsb_fingers < 1 || $lsb_fingers > 64} {
            error "bq::capbank: lsb_fingers = $lsb_fingers must be a whole number from 1 to 64"
        }
        set grid_steps [expr {double($finger) * $fingers / $lsb_fingers / 0.005}]
        if {abs($grid_steps - round($grid_steps)) > 1e-6} {
            error "bq::capbank: $lsb_fingers fingers of bit 0 split its [expr {$finger * $fingers}] um off the 5 nm grid"
        }
    }
    return $params
}

# Fingers per unit and finger width of bit b's switch: bit 0 splits its unit into lsb_fingers.
proc bq::capbank_fingers {params b} {
    dict with params {}
    set per_unit [expr {$b == 0 ? int($lsb_fingers) : int($fingers)}]
    return [list $per_unit [expr {double($finger) * $fingers / $per_unit}]]
}

proc bq::capbank_netlist {name params} {
    set params [bq::capbank_check $params]
    dict with params {}
    set bits [expr {int($bits)}]
    set fingers [expr {int($fingers)}]
    set cap sky130_fd_pr__cap_mim_m3_1
    set switch sky130_fd_pr__nfet_01v8_lvt
    set resistor sky130_fd_pr__res_xhigh_po_0p35
    set ports [list P N VDD VSS]
    for {set b 0} {$b < $bits} {incr b} { lappend ports B$b }
    set lines [list ".subckt $name [join $ports]"]
    set side [bq::spice_number $unit]
    for {set b 0} {$b < $bits} {incr b} {
        set units [expr {1 << $b}]
        set width [bq::spice_number [expr {$finger * $fingers * $units}]]
        lappend lines "XCP$b P BP$b $cap W=$side L=$side m=$units"
        lappend lines "XCN$b N BN$b $cap W=$side L=$side m=$units"
        lassign [bq::capbank_fingers $params $b] per_unit finger_w
        set count [expr {$per_unit * $units}]
        lappend lines "XS$b BP$b G$b BN$b VSS $switch L=0.15 W=$width nf=$count [bq::junctions $finger_w $count]"
        lappend lines "XRP$b BP$b D$b VSS $resistor L=[bq::spice_number $bias] mult=1"
        lappend lines "XRN$b BN$b D$b VSS $resistor L=[bq::spice_number $bias] mult=1"
        lappend lines "XI${b}N D$b B$b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1"
        lappend lines "XI${b}P D$b B$b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1"
        lappend lines "XG${b}N G$b D$b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1"
        lappend lines "XG${b}P G$b D$b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1"
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# MIRROR ARRAY
# Spacings of bq::mirror, kept here so that the schematic's dummies follow the drawn rows.
# The tap stripe between rows keeps the middle of a large array within 15 um of a tap (LU.2).
namespace eval bq {
    variable mirror_rule [dict create \
        shared 0.55 dummy_gap 1.2 track 0.44 contact 0.26 diffusion 0.29 tap 0.5 tap_space 0.3 \
        margin 0.35 ring 0.6 pad_reach 0.44]
}

proc bq::mirror_check {params} {
    foreach key {w l ratios} {
        if {![dict exists $params $key]} { error "bq::mirror: missing size parameter $key" }
    }
    foreach key {w l} {
        if {![string is double -strict [dict get $params $key]]} {
            error "bq::mirror: $key is not a number: [dict get $params $key]"
        }
    }
    set ratios [dict get $params ratios]
    if {[catch {llength $ratios}]} { error "bq::mirror: ratios is not a list: $ratios" }
    foreach ratio $ratios {
        if {![string is double -strict $ratio]} { error "bq::mirror: ratio $ratio is not a number" }
        if {$ratio != int($ratio) || $ratio < 1 || $ratio > 64} {
            error "bq::mirror: ratio $ratio must be a whole number from 1 to 64"
        }
    }
    dict with params {
        if {$w < 0.7 || $w > 10.0} { error "bq::mirror: w = $w um is outside 0.7 to 10 um (a drain and a source stub side by side)" }
        if {$l < 0.15 || $l > 20.0} { error "bq::mirror: l = $l um is outside the nfet_01v8_lvt range of 0.15 to 20 um" }
    }
    if {[llength $ratios] < 2 || [llength $ratios] > 8} {
        error "bq::mirror: [llength $ratios] ratios; a mirror has 2 to 8 groups"
    }
    set units [tcl::mathop::+ {*}$ratios]
    if {$units > 256} { error "bq::mirror: $units units; the array holds 256 at most" }
    dict set params ratios [lmap ratio $ratios { expr {int($ratio)} }]
    return $params
}

# Units per row, bottom row first. The lengths are symmetric about the middle, so that
# every unit has a partner through the array's centre; an odd row count carries any odd unit.
proc bq::mirror_lengths {units rows} {
    if {$rows < 1 || $rows > $units} { error "bq::mirror: $rows rows cannot hold $units units" }
    set base [expr {$units / $rows}]
    set extra [expr {$units % $rows}]
    if {$rows % 2 == 0 && $extra % 2} {
        error "bq::mirror: $units units in $rows rows cannot be laid symmetric about the centre"
    }
    set lengths [lrepeat $rows $base]
    set middle [expr {($rows - 1) / 2}]
    if {$extra % 2} {
        lset lengths $middle [expr {$base + 1}]
        incr extra -1
    }
    for {set lower [expr {$rows / 2 - 1}]} {$extra > 0} {incr lower -1} {
        set upper [expr {$rows - 1 - $lower}]
        lset lengths $lower [expr {$base + 1}]
        lset lengths $upper [expr {$base + 1}]
        incr extra -2
    }
    return $lengths
}

# Row pitch and outline
proc bq::mirror_shape {params rows} {
    dict with params {}
    dict with bq::mirror_rule {}
    set groups [llength $ratios]
    set lengths [bq::mirror_lengths [tcl::mathop::+ {*}$ratios] $rows]
    set offset [expr {max($track / 2.0, 0.37 - $l / 2.0)}]
    set reach [expr {$offset + ($groups - 1) * $track + 0.2}]
    set row_space [expr {2.0 * ($diffusion + $tap_space) + $tap}]
    set pitch [expr {max($l + $row_space, 2.0 * $reach + 0.14, $reach + $l / 2.0 + $contact + 0.14)}]
    set half_height [expr {max($l / 2.0 + $diffusion, $reach)}]
    set longest [tcl::mathfunc::max {*}$lengths]
    set width [expr {($longest - 1) * ($w + $shared) + 2.0 * ($w + $dummy_gap) + $w + 2.0 * $pad_reach \
        + 2.0 * ($margin + $ring)}]
    set height [expr {($rows - 1) * $pitch + 2.0 * $half_height + 2.0 * ($margin + $ring)}]
    return [dict create lengths $lengths pitch $pitch offset $offset reach $reach \
        half_height $half_height width $width height $height]
}

# Squarest row count
proc bq::mirror_rows {params} {
    set units [tcl::mathop::+ {*}[dict get $params ratios]]
    set best 1
    set best_score Inf
    for {set rows 1} {$rows <= $units} {incr rows} {
        if {$rows % 2 == 0 && ($units % $rows) % 2} continue
        set shape [bq::mirror_shape $params $rows]
        set score [expr {abs(log([dict get $shape width] / [dict get $shape height]))}]
        if {$score < $best_score - 1e-9} {
            set best $rows
            set best_score $score
        }
    }
    return $best
}

# Common-centroid placement: a list of rows, bottom first, each a list of group indices
# between two dummies D. Every unit is paired with the unit through the array's centre.
# Pairs go out from the middle, each to the group furthest behind its share. Odd units
# take the centre, or else the pairs nearest to it, smallest group first.
proc bq::mirror_pattern {ratios rows} {
    set units [tcl::mathop::+ {*}$ratios]
    set lengths [bq::mirror_lengths $units $rows]

    # slots in doubled coordinates about the centre
    set halves {}
    set centre ""
    for {set r 0} {$r < $rows} {incr r} {
        set length [lindex $lengths $r]
        set y [expr {2 * $r - ($rows - 1)}]
        for {set i 0} {$i < $length} {incr i} {
            set x [expr {2 * $i - ($length - 1)}]
            if {$x == 0 && $y == 0} {
                set centre [list $r $i]
            } elseif {$y < 0 || ($y == 0 && $x < 0)} {
                lappend halves [list [expr {abs($y)}] [expr {abs($x)}] $r $i]
            }
        }
    }
    set halves [lsort -integer -index 1 $halves]
    set halves [lsort -integer -index 0 $halves]

    # odd units, smallest group first
    set odd {}
    set pairs {}
    for {set k 0} {$k < [llength $ratios]} {incr k} {
        set count [lindex $ratios $k]
        if {$count % 2} { lappend odd [list $k $count] }
        lappend pairs [expr {$count / 2}]
    }
    set odd [lmap item [lsort -integer -index 1 $odd] { lindex $item 0 }]

    foreach length $lengths { lappend grid [lrepeat $length ""] }
    if {$centre ne ""} {
        lset grid {*}$centre [lindex $odd 0]
        set odd [lrange $odd 1 end]
    }
    set next 0
    foreach {first second} $odd {
        lassign [lindex $halves $next] - - r i
        lset grid $r $i $first
        lset grid [expr {$rows - 1 - $r}] [expr {[lindex $lengths $r] - 1 - $i}] $second
        incr next
    }

    # pairs dealt out from the middle
    set total [tcl::mathop::+ {*}$pairs]
    set dealt [lrepeat [llength $pairs] 0]
    for {set n 0} {$n < $total} {incr n} {
        set pick -1
        set lag -Inf
        for {set k 0} {$k < [llength $pairs]} {incr k} {
            if {[lindex $dealt $k] >= [lindex $pairs $k]} continue
            set behind [expr {double([lindex $pairs $k]) * ($n + 1) / $total - [lindex $dealt $k]}]
            if {$behind > $lag + 1e-9} {
                set pick $k
                set lag $behind
            }
        }
        lset dealt $pick [expr {[lindex $dealt $pick] + 1}]
        lassign [lindex $halves $next] - - r i
        lset grid $r $i $pick
        lset grid [expr {$rows - 1 - $r}] [expr {[lindex $lengths $r] - 1 - $i}] $pick
        incr next
    }
    return [lmap row $grid { list D {*}$row D }]
}

proc bq::mirror_netlist {name params} {
    set params [bq::mirror_check $params]
    dict with params {}
    set groups [llength $ratios]
    set ports [list G]
    for {set k 1} {$k < $groups} {incr k} { lappend ports D$k }
    for {set k 0} {$k < $groups} {incr k} { lappend ports S$k }
    lappend ports VSS
    set device "sky130_fd_pr__nfet_01v8_lvt L=[bq::spice_number $l] W=[bq::spice_number $w]"
    set lines [list ".subckt $name [join $ports]"]
    for {set k 0} {$k < $groups} {incr k} {
        set drain [expr {$k == 0 ? "G" : "D$k"}]
        for {set i 0} {$i < [lindex $ratios $k]} {incr i} {
            lappend lines "XU${k}_$i $drain G S$k VSS $device"
        }
    }
    set rows [bq::mirror_rows $params]
    for {set i 0} {$i < 2 * $rows} {incr i} {
        lappend lines "XDUMMY$i VSS VSS VSS VSS $device"
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
