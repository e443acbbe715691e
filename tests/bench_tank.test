source [file join [file dirname [info script]] harness.tcl]

set deck [file join $harness::root benches tank.sp]
set scratch [harness::scratch bench_tank]
set pi [expr {acos(-1)}]
set coil_henry 18.5e-9
set coil_ohm 1.56
set target_mhz 403.5
set figure_names {i_tail_ua best_offset_mhz f_min_mhz f_max_mhz max_step_mhz code g_tank_us}

# NGSPICE SET-UP
set handle [open [file join $scratch .spiceinit] w]
puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10"
close $handle
set env(SPICE_USERINIT_DIR) $scratch

# The bench diode needs the kit's transistor models. The continuous models load in well under a
# second, where the whole tt section of the combined library takes about 8 s for each run.
proc kit_models {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set lines {".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" ".param vdd=0.75"}
    foreach name {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet} {
        set path [file join $folder $name.spice]
        if {![file readable $path]} { error "kit model file $path is missing" }
        lappend lines ".include $path"
    }
    return [join $lines \n]
}

# STAND-IN CORES
proc ideal_core {farad} {
    return ".subckt sro_core VDD VSS TANKP TANKN VG\nctank TANKP TANKN $farad\n.ends"
}

# One capacitance for each BANK code, picked by the bench's bank parameter.
proc coded_core {farads} {
    set last [expr {[llength $farads] - 1}]
    set choice "c$last"
    for {set index [expr {$last - 1}]} {$index >= 0} {incr index -1} {
        set choice "bank == $index ? c$index : ($choice)"
    }
    set params {}
    for {set index 0} {$index <= $last} {incr index} {
        lappend params "c$index=[lindex $farads $index]"
    }
    return ".param [join $params]\n.subckt sro_core VDD VSS TANKP TANKN VG\nctank TANKP TANKN {$choice}\n.ends"
}

# Capacitance whose tank has Im(Z) = 0 at exactly this frequency, coil resistance included.
proc exact_cap {mhz} {
    set omega [expr {2 * $::pi * $mhz * 1e6}]
    return [expr {$::coil_henry / ($::coil_ohm ** 2 + ($omega * $::coil_henry) ** 2)}]
}

# BENCH RUNS
proc run_tank {name core {codes 1}} {
    set handle [open $::deck]
    set lines [split [read $handle] \n]
    close $handle
    set body [join [lrange $lines 1 end] \n]
    if {$codes != 1 && [regsub -line {^let codes = 1$} $body "let codes = $codes" body] != 1} {
        error "the deck has no single 'let codes = 1' line"
    }
    set path [file join $::scratch $name.sp]
    set handle [open $path w]
    puts $handle [join [list [lindex $lines 0] [kit_models] $core $body] \n]
    close $handle
    return [run_command ngspice -b $path]
}

proc tank_figures {name core {codes 1}} {
    lassign [run_tank $name $core $codes] status output
    if {$status != 0} { error "ngspice exit $status: [string range $output end-300 end]" }
    if {[regexp -line -nocase {^\s*error.*$} $output line]} { error "ngspice: $line" }
    set figures {}
    foreach {whole name value} [regexp -all -inline -line {^\s*(?:\w+\.)?(\w+) = (\S+)\s*$} $output] {
        dict set figures $name $value
    }
    foreach name $::figure_names {
        if {![dict exists $figures $name]} { error "$name is not printed" }
        if {![string is double -strict [dict get $figures $name]]} { error "$name is not a number" }
    }
    return $figures
}

# SUPPLY
# signoff places its corner's .param vdd ahead of the deck, so a .param vdd in the deck
# would override it and run every corner at the same supply.
case deck_leaves_vdd_to_signoff {
    set handle [open $::deck]
    set text [read $handle]
    close $handle
    expect {![regexp -line -nocase {^\s*\.param\s+vdd\s*=} $text]} "the deck sets vdd itself"
}

# RESONANCE
case resonance_matches_formula {
    set farad 6e-12
    set figures [tank_figures formula [ideal_core $farad]]
    set hand_mhz [expr {1e-6 / (2 * $pi * sqrt($coil_henry * $farad))}]
    set found_mhz [dict get $figures f_min_mhz]
    expect_near $found_mhz $hand_mhz 0.01 "resonance"
    expect {[dict get $figures f_max_mhz] == $found_mhz}
    expect {abs([dict get $figures best_offset_mhz] - abs($found_mhz - $target_mhz)) < 1e-6}
    expect {[dict get $figures max_step_mhz] == 0}
    expect {[dict get $figures code] == 0}

    set omega [expr {2 * $pi * $found_mhz * 1e6}]
    set coil_us [expr {1e6 * $coil_ohm / ($coil_ohm ** 2 + ($omega * $coil_henry) ** 2)}]
    expect_near [dict get $figures g_tank_us] $coil_us 0.02 "tank conductance"
}

# SWEEP EDGES
case found_above_sweep_bottom {
    set figures [tank_figures bottom_inside [ideal_core [exact_cap 305]]]
    expect_near [dict get $figures f_min_mhz] 305 0.001 "resonance"
}

case fallback_below_sweep_bottom {
    set figures [tank_figures bottom_past [ideal_core [exact_cap 295]]]
    expect {[dict get $figures best_offset_mhz] == $target_mhz}
    expect {[dict get $figures f_min_mhz] == 0 && [dict get $figures f_max_mhz] == 0}
}

case found_below_sweep_top {
    set figures [tank_figures top_inside [ideal_core [exact_cap 595]]]
    expect_near [dict get $figures f_max_mhz] 595 0.001 "resonance"
}

case fallback_above_sweep_top {
    set figures [tank_figures top_past [ideal_core [exact_cap 605]]]
    expect {[dict get $figures best_offset_mhz] == $target_mhz}
    expect {[dict get $figures f_min_mhz] == 0 && [dict get $figures f_max_mhz] == 0}
}

# CODE SEARCH
case best_code_first {
    set farads [lmap mhz {403.0 404.3 440.0} { exact_cap $mhz }]
    set figures [tank_figures rising [coded_core $farads] 3]
    expect {[dict get $figures code] == 0}
    expect_near [dict get $figures best_offset_mhz] 0.5 0.02 "best offset"
    expect_near [dict get $figures f_min_mhz] 403.0 0.0005 "lowest resonance"
    expect_near [dict get $figures f_max_mhz] 440.0 0.0005 "highest resonance"
    expect_near [dict get $figures max_step_mhz] 35.7 0.005 "largest step"
}

case best_code_last {
    set farads [lmap mhz {440.0 404.3 403.0} { exact_cap $mhz }]
    set figures [tank_figures falling [coded_core $farads] 3]
    expect {[dict get $figures code] == 2}
    expect_near [dict get $figures best_offset_mhz] 0.5 0.02 "best offset"
    expect_near [dict get $figures f_min_mhz] 403.0 0.0005 "lowest resonance"
    expect_near [dict get $figures f_max_mhz] 440.0 0.0005 "highest resonance"
    expect_near [dict get $figures max_step_mhz] 35.7 0.005 "largest step"
}

# BROKEN CORES
case missing_core_fails {
    expect_error { tank_figures missing "" } "ngspice*"
}

case wrong_ports_fail {
    set core ".subckt sro_core VDD VSS TANKP TANKN\nctank TANKP TANKN 6p\n.ends"
    expect_error { tank_figures wrong_ports $core } "ngspice*"
}

finish
