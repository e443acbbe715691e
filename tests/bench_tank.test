source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] tank_decks.tcl]

tank::setup bench_tank
set target_mhz $tank::target_mhz
set figure_names {i_tail_ua best_offset_mhz f_min_mhz f_max_mhz max_step_mhz code g_tank_us}
set calibration_names {cal_code cal_mhz cal_offset_mhz driven_code}

proc tank_figures {name core {codes ""}} {
    return [tank::checked_run $name $core [tank::bench $codes] $::figure_names]
}

# The calibration alone, followed by the code that the BANK nets carry afterwards.
proc calibration {name core {vdd 0.75}} {
    set control {
.control
op
let driven_code = (v(BANK0) + 2*v(BANK1) + 4*v(BANK2) + 8*v(BANK3) + 16*v(BANK4) + 32*v(BANK5) + 64*v(BANK6)) / v(VDD)
print cal_code cal_mhz cal_offset_mhz driven_code
.endc
.end}
    return [tank::checked_run $name $core "[tank::circuit]\n$control" $::calibration_names $vdd]
}

# SUPPLY
# signoff places its corner's .param vdd ahead of the deck, so a .param vdd in the deck
# would override it and run every corner at the same supply.
case deck_leaves_vdd_to_signoff {
    foreach path [list $tank::deck $tank::include] {
        set text [tank::text $path]
        expect {![regexp -line -nocase {^\s*\.param\s+vdd\s*=} $text]} "$path sets vdd itself"
    }
}

# RESONANCE
case resonance_matches_formula {
    set farad 6e-12
    set figures [tank_figures formula [tank::fixed_core $farad] 1]
    set found_mhz [dict get $figures f_min_mhz]
    expect_near $found_mhz [tank::formula_mhz $farad] 0.001 "resonance"
    expect {[dict get $figures f_max_mhz] == $found_mhz}
    expect {abs([dict get $figures best_offset_mhz] - abs($found_mhz - $target_mhz)) < 1e-6}
    expect {[dict get $figures max_step_mhz] == 0}
    expect {[dict get $figures code] == 0}

    set omega [expr {2 * $tank::pi * $found_mhz * 1e6}]
    set coil_us [expr {1e6 * $tank::coil_ohm / ($tank::coil_ohm ** 2 + ($omega * $tank::coil_henry) ** 2)}]
    expect_near [dict get $figures g_tank_us] $coil_us 0.02 "tank conductance"
}

# A capacitance rising with the code, against the formula at the first and the last code.
case resonance_matches_formula_across_codes {
    set core ".subckt sro_core $tank::ports
bcode code 0 V={(v(BANK\[0\]) + 2*v(BANK\[1\]) + 4*v(BANK\[2\]) + 8*v(BANK\[3\]) + 16*v(BANK\[4\]) + 32*v(BANK\[5\]) + 64*v(BANK\[6\])) / v(VDD)}
ctank TANKP TANKN C={6.4e-12 + 0.02e-12*v(code)}
.ends"
    set figures [tank_figures formula_codes $core]
    expect_near [dict get $figures f_max_mhz] [tank::formula_mhz 6.4e-12] 0.001 "code 0 resonance"
    expect_near [dict get $figures f_min_mhz] [tank::formula_mhz [expr {6.4e-12 + 127 * 0.02e-12}]] 0.001 "code 127 resonance"
}

# SWEEP EDGES
case found_above_sweep_bottom {
    set figures [tank_figures bottom_inside [tank::fixed_core [tank::exact_cap 305]] 1]
    expect_near [dict get $figures f_min_mhz] 305 0.0001 "resonance"
}

case fallback_below_sweep_bottom {
    set figures [tank_figures bottom_past [tank::fixed_core [tank::exact_cap 295]] 1]
    expect {[dict get $figures best_offset_mhz] == $target_mhz}
    expect {[dict get $figures f_min_mhz] == 0 && [dict get $figures f_max_mhz] == 0}
}

case found_below_sweep_top {
    set figures [tank_figures top_inside [tank::fixed_core [tank::exact_cap 595]] 1]
    expect_near [dict get $figures f_max_mhz] 595 0.0001 "resonance"
}

case fallback_above_sweep_top {
    set figures [tank_figures top_past [tank::fixed_core [tank::exact_cap 605]] 1]
    expect {[dict get $figures best_offset_mhz] == $target_mhz}
    expect {[dict get $figures f_min_mhz] == 0 && [dict get $figures f_max_mhz] == 0}
}

# NEAREST CODE
case best_code_first {
    set figures [tank_figures best_first [tank::bank_core [tank::listed {403.2 402.1 401.6}]] 3]
    expect {[dict get $figures code] == 0}
    expect_near [dict get $figures best_offset_mhz] 0.3 0.001 "best offset"
    expect_near [dict get $figures f_min_mhz] 401.6 0.00001 "lowest resonance"
    expect_near [dict get $figures f_max_mhz] 403.2 0.00001 "highest resonance"
    expect_near [dict get $figures max_step_mhz] 1.1 0.001 "largest step"
}

case best_code_last {
    set figures [tank_figures best_last [tank::bank_core [tank::listed {405.6 404.9 403.7}]] 3]
    expect {[dict get $figures code] == 2}
    expect_near [dict get $figures best_offset_mhz] 0.2 0.001 "best offset"
    expect_near [dict get $figures f_min_mhz] 403.7 0.00001 "lowest resonance"
    expect_near [dict get $figures f_max_mhz] 405.6 0.00001 "highest resonance"
    expect_near [dict get $figures max_step_mhz] 1.2 0.001 "largest step"
}

case offset_past_limit_above {
    set figures [tank_figures past_above [tank::bank_core [tank::listed {407.5 406.3 405.1}]] 3]
    expect {[dict get $figures code] == 2}
    expect_near [dict get $figures best_offset_mhz] 1.6 0.001 "best offset"
}

case offset_past_limit_below {
    set figures [tank_figures past_below [tank::bank_core [tank::listed {401.9 401.0 400.2}]] 3]
    expect {[dict get $figures code] == 0}
    expect_near [dict get $figures best_offset_mhz] 1.6 0.001 "best offset"
}

# LARGEST STEP
case step_past_limit_first {
    set figures [tank_figures step_first [tank::bank_core [tank::listed {404.0 402.4 400.9}]] 3]
    expect_near [dict get $figures max_step_mhz] 1.6 0.001 "largest step"
}

case step_past_limit_last {
    set figures [tank_figures step_last [tank::bank_core [tank::listed {404.0 402.5 400.9}]] 3]
    expect_near [dict get $figures max_step_mhz] 1.6 0.001 "largest step"
}

# Steps past the narrow window, upwards and downwards, are found by the wide sweep.
case wide_fallback_rising {
    set figures [tank_figures rising [tank::bank_core [tank::listed {403.0 404.3 440.0}]] 3]
    expect {[dict get $figures code] == 0}
    expect_near [dict get $figures f_max_mhz] 440.0 0.00001 "highest resonance"
    expect_near [dict get $figures max_step_mhz] 35.7 0.0001 "largest step"
}

case wide_fallback_falling {
    set figures [tank_figures falling [tank::bank_core [tank::listed {440.0 404.3 403.0}]] 3]
    expect {[dict get $figures code] == 2}
    expect_near [dict get $figures f_min_mhz] 403.0 0.00001 "lowest resonance"
    expect_near [dict get $figures max_step_mhz] 35.7 0.0001 "largest step"
}

# FULL BANK
case full_bank {
    lassign [tank::run full_bank [tank::bank_core "470 - 0.75*code" 3k] [tank::bench]] status output milliseconds
    expect {$status == 0} "ngspice exit $status"
    set figures [tank::figures $output $figure_names]
    expect {[dict get $figures code] == 89}
    expect_near [dict get $figures best_offset_mhz] 0.25 0.001 "best offset"
    expect_near [dict get $figures f_min_mhz] 374.75 0.00001 "lowest resonance"
    expect_near [dict get $figures f_max_mhz] 470.0 0.00001 "highest resonance"
    expect_near [dict get $figures max_step_mhz] 0.75 0.001 "largest step"

    set points 0
    foreach count [regexp -all -inline -line {^No\. of Data Rows : (\d+)$} $output] {
        if {[string is integer $count]} { incr points $count }
    }
    expect {$points > 128 && $points < 30 * 128} "$points AC points for 128 codes"
    puts "full bank: $points analysis points, $milliseconds ms"
}

# BANK SEARCH
case search_monotonic_bank {
    set figures [calibration search_monotonic [tank::bank_core "470 - 0.75*code"]]
    expect {[dict get $figures cal_code] == 89}
    expect_near [dict get $figures cal_mhz] 403.25 0.00001 "calibrated resonance"
    expect_near [dict get $figures cal_offset_mhz] 0.25 0.001 "calibrated offset"
    expect {abs([dict get $figures driven_code] - 89) < 1e-9} "BANK nets carry [dict get $figures driven_code]"
}

case search_follows_supply {
    set figures [calibration search_supply [tank::bank_core "470 - 0.75*code"] 0.70]
    expect {[dict get $figures cal_code] == 89}
    expect {abs([dict get $figures driven_code] - 89) < 1e-9} "BANK nets carry [dict get $figures driven_code]"
}

case search_above_band {
    set figures [calibration search_above [tank::bank_core "560 - 0.75*code"]]
    expect {[dict get $figures cal_code] == 127}
    expect_near [dict get $figures cal_offset_mhz] 61.25 0.0001 "calibrated offset"
}

case search_below_band {
    set figures [calibration search_below [tank::bank_core "400 - 0.5*code"]]
    expect {[dict get $figures cal_code] == 0}
    expect_near [dict get $figures cal_offset_mhz] 3.5 0.0001 "calibrated offset"
}

# The search ends on the bracket 88 and 89. Code 90 is raised to 403.45 MHz, outside it.
case search_checks_neighbours {
    set figures [calibration search_kink [tank::bank_core "470 - 0.75*code + (code > 89.5 && code < 90.5 ? 0.95 : 0)"]]
    expect {[dict get $figures cal_code] == 90}
    expect_near [dict get $figures cal_offset_mhz] 0.05 0.001 "calibrated offset"
}

case search_without_crossing {
    set core ".subckt sro_core $tank::ports\nrleak TANKP TANKN 1meg\n.ends"
    set figures [calibration search_none $core]
    expect {[dict get $figures cal_mhz] == 0}
    expect {[dict get $figures cal_offset_mhz] == $target_mhz}
}

# BROKEN CORES
case missing_core_fails {
    expect_error { tank_figures missing "" 1 } "ngspice*"
}

case wrong_ports_fail {
    set core ".subckt sro_core VDD VSS TANKP TANKN VG\nctank TANKP TANKN 6p\n.ends"
    expect_error { tank_figures wrong_ports $core 1 } "ngspice*"
}

case tank_without_capacitance_fails_row {
    set core ".subckt sro_core $tank::ports\nrleak TANKP TANKN 1meg\n.ends"
    set figures [tank_figures no_capacitance $core 3]
    expect {[dict get $figures best_offset_mhz] == $target_mhz}
}

# Code 1 resonates above the sweep, so code 0 at 403.6 MHz must not pass the row.
case missed_code_fails_row {
    set figures [tank_figures missed_code [tank::bank_core [tank::listed {403.6 650 403.0}]] 3]
    expect {[dict get $figures best_offset_mhz] == $target_mhz}
    expect {[dict get $figures f_min_mhz] == 0}
}

finish
