source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] tank_decks.tcl]

tank::setup bench_tank
set target_mhz $tank::target_mhz
set figure_names {best_offset_mhz f_min_mhz f_max_mhz max_step_mhz band_step_mhz code g_tank_us sum_error_khz}
set calibration_names {cal_code cal_mhz cal_offset_mhz driven_code}

proc tank_figures {name core} {
    return [tank::checked_run $name $core [tank::bench] $::figure_names]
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

# A bank whose capacitance rises by the same amount at every code, given by the resonance of
# two of its codes.
proc linear_bank {first first_mhz second second_mhz {loss ""}} {
    set step [expr {([tank::exact_cap $second_mhz] - [tank::exact_cap $first_mhz]) / ($second - $first)}]
    set c0 [expr {[tank::exact_cap $first_mhz] - $first * $step}]
    set deltas [lmap bit {0 1 2 3 4 5 6} { expr {$step * (1 << $bit)} }]
    return [list $c0 $deltas]
}

proc code_mhz {bank code} {
    lassign $bank c0 deltas
    return [tank::exact_mhz [tank::bit_farad $c0 $deltas $code]]
}

proc bank_figures {name bank} {
    lassign $bank c0 deltas
    return [tank_figures $name [tank::bit_core $c0 $deltas]]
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
    set figures [tank_figures formula [tank::fixed_core $farad]]
    set found_mhz [dict get $figures f_min_mhz]
    expect_near $found_mhz [tank::formula_mhz $farad] 0.001 "resonance"
    expect {[dict get $figures f_max_mhz] == $found_mhz}
    expect_near [dict get $figures best_offset_mhz] [expr {abs($found_mhz - $target_mhz)}] 1e-6 "offset"
    expect {[dict get $figures max_step_mhz] == 0}
    expect {[dict get $figures code] == 0}

    set omega [expr {2 * $tank::pi * $found_mhz * 1e6}]
    set coil_us [expr {1e6 * $tank::coil_ohm / ($tank::coil_ohm ** 2 + ($omega * $tank::coil_henry) ** 2)}]
    expect_near [dict get $figures g_tank_us] $coil_us 0.02 "tank conductance"
}

case resonance_matches_formula_across_codes {
    set deltas [lmap bit {0 1 2 3 4 5 6} { expr {0.02e-12 * (1 << $bit)} }]
    set figures [tank_figures formula_codes [tank::bit_core 6.4e-12 $deltas]]
    expect_near [dict get $figures f_max_mhz] [tank::formula_mhz 6.4e-12] 0.001 "code 0 resonance"
    expect_near [dict get $figures f_min_mhz] [tank::formula_mhz [expr {6.4e-12 + 127 * 0.02e-12}]] 0.001 \
        "code 127 resonance"
}

# SWEEP EDGES
# The bit sweeps span 300 to 520 MHz. A tank outside them has no predicted resonance, and the row
# then reads the whole 403.5 MHz.
case found_above_sweep_bottom {
    set figures [tank_figures bottom_inside [tank::fixed_core [tank::exact_cap 305]]]
    expect_near [dict get $figures f_min_mhz] 305 0.0001 "resonance"
}

case fallback_below_sweep_bottom {
    set figures [tank_figures bottom_past [tank::fixed_core [tank::exact_cap 295]]]
    expect {[dict get $figures best_offset_mhz] == $target_mhz}
    expect {[dict get $figures f_min_mhz] == 0}
}

case found_below_sweep_top {
    set figures [tank_figures top_inside [tank::fixed_core [tank::exact_cap 515]]]
    expect_near [dict get $figures f_max_mhz] 515 0.0001 "resonance"
}

case fallback_above_sweep_top {
    set figures [tank_figures top_past [tank::fixed_core [tank::exact_cap 525]]]
    expect {[dict get $figures best_offset_mhz] == $target_mhz}
    expect {[dict get $figures f_min_mhz] == 0}
}

# NEAREST CODE
# Codes 40 and 41 straddle 403.5 MHz, once with the nearer one above and once below.
case nearest_code_above {
    set bank [linear_bank 40 403.8 41 403.1]
    set figures [bank_figures nearest_above $bank]
    expect {[dict get $figures code] == 40} "code [dict get $figures code]"
    expect_near [dict get $figures best_offset_mhz] 0.3 0.001 "best offset"
}

case nearest_code_below {
    set bank [linear_bank 40 403.9 41 403.2]
    set figures [bank_figures nearest_below $bank]
    expect {[dict get $figures code] == 41} "code [dict get $figures code]"
    expect_near [dict get $figures best_offset_mhz] 0.3 0.001 "best offset"
}

case range_and_step_of_linear_bank {
    set bank [linear_bank 0 470 127 380]
    set figures [bank_figures linear_range $bank]
    expect_near [dict get $figures f_max_mhz] 470 0.0001 "highest resonance"
    expect_near [dict get $figures f_min_mhz] 380 0.0001 "lowest resonance"
    expect_near [dict get $figures max_step_mhz] [expr {[code_mhz $bank 0] - [code_mhz $bank 1]}] 0.001 "largest step"
    expect {[dict get $figures sum_error_khz] < 1} "sum error [dict get $figures sum_error_khz] kHz"
}

# OFFSET JUST PAST THE ROW
case offset_past_limit_above {
    set bank [linear_bank 0 420 127 405.1]
    set figures [bank_figures past_above $bank]
    expect {[dict get $figures code] == 127}
    expect_near [dict get $figures best_offset_mhz] 1.6 0.001 "best offset"
}

case offset_past_limit_below {
    set bank [linear_bank 0 401.9 127 380]
    set figures [bank_figures past_below $bank]
    expect {[dict get $figures code] == 0}
    expect_near [dict get $figures best_offset_mhz] 1.6 0.001 "best offset"
}

# LARGEST STEP
# A large bit 0 puts the largest step at the first code; a large bit 6 puts it at code 63 to 64.
case step_past_limit_first {
    lassign [linear_bank 0 420 127 400] c0 deltas
    lset deltas 0 [expr {[tank::exact_cap 418.4] - [tank::exact_cap 420]}]
    set figures [tank_figures step_first [tank::bit_core $c0 $deltas]]
    expect_near [dict get $figures max_step_mhz] 1.6 0.002 "largest step"
}

case step_past_limit_last {
    lassign [linear_bank 0 420 127 400] c0 deltas
    set before [tank::exact_mhz [tank::bit_farad $c0 $deltas 63]]
    set missing [expr {[tank::exact_cap [expr {$before - 1.6}]] - [tank::bit_farad $c0 $deltas 63]}]
    lset deltas 6 [expr {$missing + [tank::bit_farad $c0 $deltas 63] - $c0}]
    set figures [tank_figures step_last [tank::bit_core $c0 $deltas]]
    expect_near [dict get $figures max_step_mhz] 1.6 0.002 "largest step"
}

# The largest step of a linear bank lies at its top, far above the band; the band step is the one
# across 403.5 MHz, and a step that only reaches the band edge still counts.
case band_step_apart_from_largest {
    set bank [linear_bank 0 470 127 380]
    set figures [bank_figures band_step $bank]
    set code [dict get $figures code]
    set steps {}
    for {set index 1} {$index < 128} {incr index} {
        set high [code_mhz $bank [expr {$index - 1}]]
        set low [code_mhz $bank $index]
        if {$high >= 402 && $low <= 405} { lappend steps [expr {$high - $low}] }
    }
    expect_near [dict get $figures band_step_mhz] [tcl::mathfunc::max {*}$steps] 0.001 "band step"
    expect {[dict get $figures band_step_mhz] < [dict get $figures max_step_mhz]}
}

case band_step_past_limit {
    lassign [linear_bank 63 404.5 127 395] c0 deltas
    set high [tank::bit_farad $c0 $deltas 63]
    set missing [expr {[tank::exact_cap [expr {[tank::exact_mhz $high] - 1.6}]] - $high}]
    lset deltas 6 [expr {$missing + $high - $c0}]
    set figures [tank_figures band_step_last [tank::bit_core $c0 $deltas]]
    set before [tank::exact_mhz $high]
    expect {$before >= 402 && $before - 1.6 <= 405} "the step from [format %.2f $before] MHz misses the band"
    expect_near [dict get $figures band_step_mhz] 1.6 0.002 "band step"
}

# BITS THAT DO NOT ADD UP
# A bank whose resonance falls linearly with the code does not add up bit by bit. The figures
# must say how far the sum strays, and the row must still read the measured code.
case sum_error_reported {
    set figures [tank_figures not_additive [tank::bank_core "470 - 0.75*code"]]
    expect {[dict get $figures sum_error_khz] > 1000} "sum error [dict get $figures sum_error_khz] kHz"
    set code [dict get $figures code]
    expect_near [dict get $figures best_offset_mhz] [expr {abs(470 - 0.75 * $code - $target_mhz)}] 0.001 \
        "offset of the measured code $code"
}

case not_additive_nearest_code {
    set figures [tank_figures not_additive_code [tank::bank_core "470 - 0.75*code"]]
    expect {[dict get $figures code] == 89} "code [dict get $figures code]"
}

# COST
# Every analysis of the extracted core costs seconds, so the bench must not sweep code by code.
case few_analyses {
    set bank [linear_bank 0 470 127 380]
    lassign $bank c0 deltas
    lassign [tank::run analyses [tank::bit_core $c0 $deltas] [tank::bench]] status output milliseconds
    expect {$status == 0} "ngspice exit $status"
    set analyses [llength [regexp -all -inline -line {^No\. of Data Rows : \d+$} $output]]
    expect {$analyses >= 8 && $analyses <= 20} "$analyses analyses"
    puts "tank bench: $analyses analyses, $milliseconds ms"
}

# BANK SEARCH
case search_linear_bank {
    set bank [linear_bank 0 470 127 380]
    lassign $bank c0 deltas
    set figures [calibration search_linear [tank::bit_core $c0 $deltas]]
    set best 0
    for {set code 1} {$code < 128} {incr code} {
        if {abs([code_mhz $bank $code] - $target_mhz) < abs([code_mhz $bank $best] - $target_mhz)} { set best $code }
    }
    expect {[dict get $figures cal_code] == $best} "code [dict get $figures cal_code], nearest $best"
    expect_near [dict get $figures cal_mhz] [code_mhz $bank $best] 0.00001 "calibrated resonance"
    expect {abs([dict get $figures driven_code] - $best) < 1e-9} "BANK nets carry [dict get $figures driven_code]"
}

case search_follows_supply {
    set bank [linear_bank 0 470 127 380]
    lassign $bank c0 deltas
    set figures [calibration search_supply [tank::bit_core $c0 $deltas] 0.70]
    set code [dict get $figures cal_code]
    expect {abs([dict get $figures driven_code] - $code) < 1e-9} "BANK nets carry [dict get $figures driven_code]"
    expect {[dict get $figures cal_offset_mhz] < 0.4} "offset [dict get $figures cal_offset_mhz]"
}

case search_above_band {
    lassign [linear_bank 0 490 127 440] c0 deltas
    set figures [calibration search_above [tank::bit_core $c0 $deltas]]
    expect {[dict get $figures cal_code] == 127}
    expect_near [dict get $figures cal_offset_mhz] 36.5 0.0001 "calibrated offset"
}

case search_below_band {
    lassign [linear_bank 0 400 127 350] c0 deltas
    set figures [calibration search_below [tank::bit_core $c0 $deltas]]
    expect {[dict get $figures cal_code] == 0}
    expect_near [dict get $figures cal_offset_mhz] 3.5 0.0001 "calibrated offset"
}

case search_without_crossing {
    set core ".subckt sro_core $tank::ports\n$tank::reference_load\nrleak TANKP TANKN 1meg\n.ends"
    set figures [calibration search_none $core]
    expect {[dict get $figures cal_mhz] == 0}
    expect {[dict get $figures cal_offset_mhz] == $target_mhz}
}

# KIT MODELS
case models_for_a_crossing {
    set header [models::header ss 0.70 0 low high]
    expect {[string match "*parameters_fet_ss.spice*" $header]}
    expect {[string match "*parameters_res_low.spice*" $header]}
    expect {[string match "*parameters_cap_high.spice*" $header]}
    expect {[string match "*rescap/res_low__cap_high__lin.spice*" $header]}
    expect {[regexp -line {^\.temp 0$} $header] && [regexp -line {^\.param vdd=0\.70$} $header]}
}

case models_of_unknown_corner_fail {
    expect_error { models::header nokit 0.75 27 } "*unknown process corner*"
    expect_error { models::header tt 0.75 27 nominal typical } "*typical, high or low*"
}

case crossings_without_netlist_fail {
    lassign [run_command [info nameofexecutable] [file join $harness::root benches crossings.tcl] \
        [file join $tank::scratch absent.spice]] code output
    expect {$code != 0} "exit 0: $output"
    expect {[string match "*no netlist*absent.spice*" $output]} $output
}

# BROKEN CORES
case missing_core_fails {
    expect_error { tank_figures missing "" } "ngspice*"
}

case wrong_ports_fail {
    set core ".subckt sro_core VDD VSS TANKP TANKN VG\nctank TANKP TANKN 6p\n.ends"
    expect_error { tank_figures wrong_ports $core } "ngspice*"
}

case tank_without_capacitance_fails_row {
    set core ".subckt sro_core $tank::ports\n$tank::reference_load\nrleak TANKP TANKN 1meg\n.ends"
    set figures [tank_figures no_capacitance $core]
    expect {[dict get $figures best_offset_mhz] == $target_mhz}
}

# Code 1 resonates above the sweep, so code 0 at 403.6 MHz must not pass the row.
case missed_code_fails_row {
    set c0 [tank::exact_cap 403.6]
    set deltas [list [expr {[tank::exact_cap 650] - $c0}] 0 0 0 0 0 0]
    set figures [tank_figures missed_code [tank::bit_core $c0 $deltas]]
    expect {[dict get $figures best_offset_mhz] == $target_mhz}
    expect {[dict get $figures f_min_mhz] == 0}
}

finish
