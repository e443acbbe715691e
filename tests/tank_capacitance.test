source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] tank_decks.tcl]

tank::setup tank_capacitance
set limit_pct 2.0

# BENCH RESONANCE
# The calibration of the tank bench, on the given netlist: the code nearest 403.5 MHz and its resonance.
proc bench_resonance {name netlist} {
    set control ".control\nprint cal_code cal_mhz\n.endc\n.end"
    set body ".include $netlist\n[tank::circuit]\n$control"
    return [tank::checked_run ${name}_bench "" $body {cal_code cal_mhz}]
}

# DIFFERENTIAL CAPACITANCE
# The bench circuit with the coil taken out, at the calibration's mid DAC code. Two 1 H chokes hold the tank nodes at VDD, as the coil
# does, so the core keeps its operating point, and add under 1e-19 F across the tank at 403.5 MHz.
proc tank_farad {name netlist code} {
    set kept {}
    set removed 0
    set included 0
    foreach line [split [tank::circuit] \n] {
        set first [string tolower [lindex [split [string trim $line]] 0]]
        if {$first in {vtap lp rp ln rn}} {
            incr removed
        } elseif {$first eq ".include"} {
            incr included
        } else {
            lappend kept $line
        }
    }
    if {$removed != 5} { error "the deck's coil is not vtap, lp, rp, ln and rn" }
    if {$included != 1} { error "the deck has $included includes, not the calibration alone" }

    lappend kept "lchokep VDD TANKP 1" "lchoken VDD TANKN 1" "iprobe TANKN TANKP dc 0 ac 1"
    lappend kept "vref_supply iref_supply 0 {vdd}" "iref iref_supply IREF 1u" "ven EN 0 {vdd}" "vquench QUENCH 0 0" \
        "vcg1 CG1 0 {vdd}" "vcg0 CG0 0 {vdd}"
    foreach bit {0 1 2 3 4} {
        lappend kept "vicrit$bit ICRIT$bit 0 {vdd*[expr {(16 >> $bit) & 1}]}"
    }
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend kept "vbank$bit BANK$bit 0 {vdd*[expr {($code >> $bit) & 1}]}"
    }
    set control {
.control
ac lin 1 403.5e6 403.5e6
let c_diff = imag(1 / (v(TANKP) - v(TANKN))) / (2 * pi * 403.5e6)
print c_diff
.endc
.end}
    set body ".include $netlist\n[join $kept \n]\n$control"
    return [dict get [tank::checked_run ${name}_farad "" $body {c_diff}] c_diff]
}

# COMPARISON
proc agreement {bench_mhz farad} {
    if {!($farad > 0)} { error "differential capacitance $farad F is not positive" }
    if {!($bench_mhz > 0)} { error "the bench found no resonance" }
    set formula_mhz [tank::formula_mhz $farad]
    set off_pct [expr {100.0 * ($bench_mhz - $formula_mhz) / $formula_mhz}]
    if {abs($off_pct) > $::limit_pct} {
        error "bench resonance $bench_mhz MHz is [format %.2f $off_pct]% off 1/(2 pi sqrt(L C)) = [format %.3f $formula_mhz] MHz (C = $farad F)"
    }
    return $off_pct
}

proc check_netlist {name netlist} {
    set netlist [file normalize $netlist]
    if {![file isfile $netlist]} { error "no netlist $netlist" }
    set resonance [bench_resonance $name $netlist]
    set code [expr {int([dict get $resonance cal_code])}]
    set farad [tank_farad $name $netlist $code]
    set off_pct [agreement [dict get $resonance cal_mhz] $farad]
    puts "$name: code $code, [dict get $resonance cal_mhz] MHz, C = $farad F, [format %.3f $off_pct]% off the formula"
}

# NETLISTS GIVEN ON THE COMMAND LINE
if {$argc > 0} {
    foreach path $argv {
        case [file rootname [file tail $path]] { check_netlist [file rootname [file tail $path]] $path }
    }
    finish
}

# LIMIT
case agreement_inside_limit {
    set farad 8e-12
    set formula_mhz [tank::formula_mhz $farad]
    agreement [expr {$formula_mhz * 1.019}] $farad
    agreement [expr {$formula_mhz * 0.981}] $farad
}

case agreement_past_limit_above {
    set farad 8e-12
    expect_error { agreement [expr {[tank::formula_mhz $farad] * 1.021}] $farad } "*2.10% off*"
}

case agreement_past_limit_below {
    set farad 8e-12
    expect_error { agreement [expr {[tank::formula_mhz $farad] * 0.979}] $farad } "*-2.10% off*"
}

# STAND-IN CORE
# A capacitance that follows the BANK code, and a parallel loss that the comparison must ignore.
case stand_in_core {
    set path [file join $tank::scratch stand_in.spice]
    set handle [open $path w]
    puts $handle [tank::bank_core "470 - 0.75*code" 3k]
    close $handle
    check_netlist stand_in $path
}

# BROKEN NETLISTS
case missing_netlist_fails {
    expect_error { check_netlist missing [file join $tank::scratch absent.spice] } "no netlist*"
}

case wrong_ports_fail {
    set path [file join $tank::scratch wrong_ports.spice]
    set handle [open $path w]
    puts $handle ".subckt sro_core VDD VSS TANKP TANKN VG\nctank TANKP TANKN 8p\n.ends"
    close $handle
    expect_error { check_netlist wrong_ports $path } "ngspice*"
}

case core_without_capacitance_fails {
    set path [file join $tank::scratch no_capacitance.spice]
    set handle [open $path w]
    puts $handle ".subckt sro_core $tank::ports\n$tank::reference_load\nrleak TANKP TANKN 1meg\n.ends"
    close $handle
    expect_error { check_netlist no_capacitance $path } "*not positive*"
}

# PROJECT NETLISTS
case schematic_netlist {
    check_netlist schematic [file join $harness::root build xschem sro_core.spice]
}

case extracted_netlist {
    check_netlist extracted [file join $harness::root build extracted sro_core.spice]
}

finish
