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
    foreach key {unit bits finger fingers bias} {
        if {![dict exists $params $key]} { error "bq::capbank: missing size parameter $key" }
        if {![string is double -strict [dict get $params $key]]} {
            error "bq::capbank: $key is not a number: [dict get $params $key]"
        }
    }
    dict with params {
        if {$unit < 2.0 || $unit > 30.0} { error "bq::capbank: unit = $unit um is outside the cap_mim_m3_1 range of 2 to 30 um" }
        if {$bits != int($bits) || $bits < 1 || $bits > 8} { error "bq::capbank: bits = $bits must be a whole number from 1 to 8" }
        if {$finger < 1.0 || $finger > 10.0} { error "bq::capbank: finger = $finger um is outside 1 to 10 um (two metal 2 tracks per switch)" }
        if {$fingers != int($fingers) || $fingers < 1 || $fingers > 64} { error "bq::capbank: fingers = $fingers must be a whole number from 1 to 64" }
        if {$bias < 10.0 || $bias > 2000.0} { error "bq::capbank: bias = $bias um is outside 10 to 2000 um" }
    }
    return $params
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
        set count [expr {$fingers * $units}]
        lappend lines "XS$b BP$b G$b BN$b VSS $switch L=0.15 W=$width nf=$count [bq::junctions $finger $count]"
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
