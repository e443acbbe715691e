# SCHEMATIC NETLISTS
# Written from the size parameters alone, never read back from a layout, and free of
# Magic commands so that plain tclsh can run them.

namespace eval bq {}

proc bq::spice_number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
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
