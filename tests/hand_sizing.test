source [file join [file dirname [info script]] harness.tcl]

set script [file join $harness::root sizing hand_sizing.tcl]
set inputs_dir [file join $harness::root tests cases hand_sizing]
set standin [file join $inputs_dir kit libs.tech ngspice]
source $script
source [file join $harness::root sizing lvt_dc.tcl]

set pi [expr {acos(-1.0)}]
set coil 18.5e-9

# HELPERS

# Figures by name as {value unit op limit verdict}, the last three empty on plain lines
proc figures {lines} {
    set result {}
    foreach line $lines {
        if {[string index $line 0] eq "#"} continue
        if {[regexp {^(\S+) = (\S+) ?(.*?) (<=|>=) (\S+) (pass|miss)$} $line -> name value unit op limit verdict]} {
            dict set result $name [list $value $unit $op $limit $verdict]
        } elseif {[regexp {^(\S+) = (\S+) ?(.*)$} $line -> name value unit]} {
            dict set result $name [list $value $unit {} {} {}]
        } else {
            error "unparsed line: $line"
        }
    }
    if {[dict size $result] == 0} { error "no figures" }
    return $result
}

proc field {figures name index} {
    if {![dict exists $figures $name]} { error "no line $name" }
    return [lindex [dict get $figures $name] $index]
}
proc value {figures name} { field $figures $name 0 }
proc verdict {figures name} { field $figures $name 4 }

proc standin_run {{overrides {}} {kit ""}} {
    if {$kit eq ""} { set kit $::standin }
    return [figures [sizing::run $kit $overrides]]
}

proc cli {args} {
    return [run_command [info nameofexecutable] $::script {*}$args]
}

# Stand-in kit copy with files replaced or removed
proc variant {name replacements {removals {}}} {
    set root [harness::scratch hand_sizing_$name]
    file copy [file join $::inputs_dir kit] [file join $root kit]
    set kit [file join $root kit libs.tech ngspice]
    foreach {source target} $replacements {
        file copy -force [file join $::inputs_dir $source] [file join $root kit $target]
    }
    foreach target $removals {
        file delete [file join $root kit $target]
    }
    return $kit
}

proc expect_failure {result pattern} {
    lassign $result code output
    expect {$code != 0} {exit code 0 for a broken input: $output}
    expect {[string match -nocase $pattern $output]} {message '$output' does not match '$pattern'}
    expect {![string match *tank_capacitance* $output]} "figures printed before the error"
}

# Pass with the input at inside, miss at past
proc expect_edge {line input inside past {base {}}} {
    set at_inside [standin_run [dict merge $base [list $input $inside]]]
    set at_past [standin_run [dict merge $base [list $input $past]]]
    expect {[verdict $at_inside $line] eq "pass"} {$line with $input = $inside: [dict get $at_inside $line]}
    expect {[verdict $at_past $line] eq "miss"} {$line with $input = $past: [dict get $at_past $line]}
}

# HAND NUMBERS

case hand_numbers {
    set figures [standin_run]
    foreach {name mhz} {tank_capacitance_402mhz 402 tank_capacitance_403p5mhz 403.5 tank_capacitance_405mhz 405} {
        set expected [expr {1e12 / ((2 * $pi * $mhz * 1e6) ** 2 * $coil)}]
        expect_near [value $figures $name] $expected 0.01 $name
    }
    expect_near [value $figures tank_capacitance_403p5mhz] 8.41 0.01 "tank capacitance"

    set reactance [expr {2 * $pi * 403e6 * $coil}]
    set parallel [expr {30 * $reactance}]
    expect_near [value $figures coil_reactance] $reactance 0.01 reactance
    expect_near [value $figures parallel_resistance] $parallel 0.01 R_p
    expect_near [value $figures parallel_resistance] 1405 0.01 R_p
    expect_near [value $figures series_resistance_per_half] [expr {2 * $pi * 403e6 * 9.25e-9 / 30}] 0.01 "series R"
    expect_near [value $figures critical_gm_per_device] [expr {2 / $parallel * 1e3}] 0.01 g_m
    expect_near [value $figures critical_gm_per_device] 1.42 0.01 g_m
    expect_near [value $figures icrit_gmid_27] [expr {2 * 2 / $parallel / 27 * 1e6}] 0.01 "I_crit at 27"
    expect_near [value $figures icrit_gmid_20] [expr {2 * 2 / $parallel / 20 * 1e6}] 0.01 "I_crit at 20"
    set full [expr {0.2 / (2 / $pi * $parallel) * 1e6}]
    expect_near [value $figures tail_full_switching] $full 0.01 "full switching"
    expect_near [value $figures tail_weak_inversion] [expr {$full / 0.92}] 0.01 "weak inversion"
    expect_near [value $figures decay_time_constant] [expr {2 * $parallel * 8.41e-12 * 1e9}] 0.01 decay
}

case loss_budget_hand {
    set figures [standin_run]
    set coil_g [expr {1 / (30 * 2 * $pi * 403e6 * $coil)}]
    expect_near [value $figures bank_conductance_allowed] [expr {0.1 * $coil_g * 1e6}] 0.01 "allowed G"
    set effective [expr {1 / (1.1 * $coil_g)}]
    expect_near [value $figures parallel_resistance_with_bank] $effective 0.01 R_p,eff
    expect_near [value $figures icrit_with_bank_gmid_20] [expr {4 / $effective / 20 * 1e6}] 0.01 "I_crit with loss"
    expect_near [value $figures ramp_end_needed] [expr {1.15 * 0.2 / (2 / $pi * $effective * 0.92) * 1e6}] 0.01 "end of ramp"
}

# Stand-in terms (fF/um2, fF/um, tol_m3) are 2.0, 0.2 and 0 at typical, 2.2, 0.3 and +0.06 um
# for res_low__cap_high, and 1.8, 0.05 and -0.06 um for res_high__cap_low. m3_dw is -0.02 um.
case mim_terms_hand {
    set figures [standin_run]
    set side [expr {27 - 0.02}]
    set unit [expr {2.0 * $side * $side + 0.2 * 4 * $side}]
    expect_near [value $figures fixed_typical] [expr {4 * $unit * 1e-3}] 0.005 "fixed typical"
    set unit [dict get $sizing::defaults bank_unit_um]
    set side [expr {$unit - 0.02 + 0.06}]
    expect_near [value $figures bank_unit_high] [expr {2.2 * $side * $side + 0.3 * 4 * $side}] 0.005 "unit high"
    set side [expr {$unit - 0.02 - 0.06}]
    expect_near [value $figures bank_unit_low] [expr {1.8 * $side * $side + 0.05 * 4 * $side}] 0.005 "unit low"
    set side [expr {$unit - 0.02}]
    set on [expr {127 * (2.0 * $side * $side + 0.2 * 4 * $side) / 2 * 1e-3}]
    expect_near [value $figures bank_on_capacitance] $on 0.005 "bank on"
}

# An off unit is the two MiM units in series with half of each switch node's capacitance.
case bank_unit_hand {
    set unit [sizing::bank_unit 100.0 80.0 10.0 0.5]
    expect_near [dict get $unit on] 50.0 1e-9 "on"
    expect_near [dict get $unit middle] 20.0 1e-9 "middle"
    expect_near [dict get $unit off] [expr {1 / (2 / 100.0 + 1 / 20.0)}] 1e-9 "off"
    expect_near [dict get $unit ohm] 125.0 1e-9 "switch resistance"
    expect_near [sizing::series_off 100.0 20.0] 14.2857 1e-4 "series"
}

case bank_and_fixed_hand {
    set figures [standin_run]
    set inputs $sizing::defaults
    set frequency [list apply {{pf} { expr {1e-6 / (2 * acos(-1.0) * sqrt($pf * 1e-12 * 18.5e-9))} }}]
    set parasitic [value $figures tank_parasitic]
    expect_near $parasitic [expr {0.10 + 1.1e-3 * 100}] 0.001 "parasitic"
    set extracted [value $figures tank_parasitic_extracted]
    expect_near $extracted [expr {$parasitic + [dict get $inputs extraction_extra_pf]}] 0.001 "extracted parasitic"
    set typical [value $figures bank_unit_typical]
    set high [value $figures bank_unit_high]
    set low [value $figures bank_unit_low]
    set width [dict get $inputs switch_width_um]

    # switch capacitance per corner from the stated inputs
    foreach {corner unit} [list tt $typical ss_70c $high ss_0c $typical ff_0c $low] {
        set middle [expr {[dict get $inputs ${corner}_switch_off_ff_per_um] * $width / 2}]
        set off [expr {127 / (2.0 / $unit + 1.0 / $middle) * 1e-3}]
        expect_near [value $figures bank_off_capacitance_$corner] $off 0.005 "off capacitance at $corner"
        expect_near [value $figures bank_off_fraction_$corner] [expr {$off / (127 * $unit / 2e3)}] 0.005 \
            "off fraction at $corner"
        set off_$corner $off
    }

    set fixed [value $figures fixed_typical]
    set band_low [value $figures tank_capacitance_402mhz]
    set band_high [value $figures tank_capacitance_405mhz]
    set on [value $figures bank_on_capacitance]
    expect_near [value $figures bank_on_capacitance_needed] [expr {($band_low - $parasitic) / 0.8 - $fixed}] 0.005 \
        "on-capacitance for the 0.8 to 1.2 window"
    expect {[value $figures window_switch_corner] eq "ss_70c"}
    set middle [expr {[dict get $inputs ss_70c_switch_off_ff_per_um] * $width / 2}]
    set window_off [expr {127 / (2 / (1.2 * $typical) + 1 / $middle) * 1e-3}]
    expect_near [value $figures window_all_off_frequency] \
        [{*}$frequency [expr {$extracted + 1.2 * $fixed + $window_off}]] 0.001 "window all-off"

    set off_high [expr {$extracted + [value $figures fixed_high] + $off_ss_70c}]
    set on_low [expr {$parasitic + [value $figures fixed_low] + 127 * $low / 2e3}]
    expect_near [value $figures all_off_cap_high_frequency] [{*}$frequency $off_high] 0.001 "all off, cap high"
    expect_near [value $figures all_on_cap_low_frequency] [{*}$frequency $on_low] 0.001 "all on, cap low"

    # worst step: at the all-off end or 405 MHz, whichever is lower in frequency
    set worst 0
    foreach {corner unit fixed_corner} [list tt $typical $fixed ss_70c $high [value $figures fixed_high] \
            ss_0c $typical $fixed ff_0c $low [value $figures fixed_low]] {
        set start [expr {max($parasitic + $fixed_corner + [set off_$corner], $band_high)}]
        set step [expr {$unit / 2e3 - [set off_$corner] / 127}]
        set worst [expr {max($worst, [{*}$frequency $start] - [{*}$frequency [expr {$start + $step}]])}]
    }
    expect_near [value $figures bank_step_worst] $worst 0.005 "worst step"
}

# The LSB of 50 fF with 100 ohm at 400 MHz loses w^2 C^2 R = 1.58 uS; a 1 Mohm pair on an off bit 0.5 uS.
case bank_loss_hand {
    set omega [expr {2 * $pi * 400e6}]
    set lsb [expr {$omega ** 2 * (50e-15) ** 2 * 100}]
    expect_near $lsb 1.579e-6 0.001 "LSB loss"
    expect_near [sizing::code_loss 5 3 $omega 50e-15 100 1e6] [expr {5 * $lsb + 0.5e-6}] 1e-6 "code 5 of 3 bits"
    expect_near [sizing::code_loss 0 3 $omega 50e-15 100 1e6] 1.5e-6 1e-6 "all off"
    expect_near [sizing::code_loss 7 3 $omega 50e-15 100 1e6] [expr {7 * $lsb}] 1e-6 "all on"
    expect_near [sizing::bank_loss 3 $omega 50e-15 100 1e6] [expr {7 * $lsb}] 1e-6 "worst code"

    set figures [standin_run]
    set inputs $sizing::defaults
    set unit [value $figures bank_unit_typical]
    set ohm [expr {[dict get $inputs tt_switch_ron_kohm_um] * 1e3 / [dict get $inputs switch_width_um]}]
    expect_near [value $figures switch_lsb_resistance_tt] $ohm 0.001 "LSB switch at tt"
    set omega [expr {2 * $pi * 405e6}]
    expect_near [value $figures bank_loss_worst_code_tt] \
        [expr {127 * $omega ** 2 * ($unit / 2 * 1e-15) ** 2 * $ohm * 1e6}] 0.005 "worst code at tt"
}

case nearest_code_edges {
    expect {[sizing::nearest_code 10.0 5.0 1.0 127] == 5}
    expect {[sizing::nearest_code 10.49 5.0 1.0 127] == 5}
    expect {[sizing::nearest_code 10.51 5.0 1.0 127] == 6}
    expect {[sizing::nearest_code 4.0 5.0 1.0 127] == 0} "below the bank"
    expect {[sizing::nearest_code 400.0 5.0 1.0 127] == 127} "above the bank"
    expect_error {sizing::nearest_code 10.0 5.0 0.0 127} "*not positive*"
}

case real_kit {
    lassign [cli] code output
    expect {$code == 0} {exit $code: $output}
    set figures [figures [split [string trim $output] \n]]
    source [file join $harness::root layout sizes.tcl]
    set side [expr {[dict get $sizes::tank_unit w] - 0.025}]
    set units [llength $sizes::tank_pattern]
    expect_near [value $figures fixed_typical] [expr {$units * (2.00 * $side * $side + 0.19 * 4 * $side) * 1e-3}] 0.005 \
        "fixed typical from the kit"
    expect {[value $figures bank_unit_high_corner] eq "res_low__cap_high"}
    expect {[value $figures bank_unit_low_corner] eq "res_high__cap_low"}
}

# WORST PICKS

case greatest_least_both_orders {
    expect {[sizing::greatest {a 1.0 b 2.0}] eq {b 2.0}}
    expect {[sizing::greatest {a 2.0 b 1.0}] eq {a 2.0}}
    expect {[sizing::least {a 1.0 b 2.0}] eq {a 1.0}}
    expect {[lindex [sizing::least {a 2.0 b 1.0}] 0] eq "b"}
    expect {[lindex [sizing::greatest {a -3.0 b -1.0 c -2.0}] 0] eq "b"}
    expect_error {sizing::greatest {a 1.0 b x}} "*b has no number*"
    expect_error {sizing::least {}} "*nothing to choose*"
}

case mim_corner_both_orders {
    set figures [standin_run]
    expect {[value $figures bank_unit_high_corner] eq "res_low__cap_high"}
    expect {[value $figures bank_unit_low_corner] eq "res_high__cap_low"}
    set kit [variant swapped {
        swapped/res_high__cap_high.spice libs.tech/ngspice/r+c/res_high__cap_high.spice
        swapped/res_low__cap_high.spice libs.tech/ngspice/r+c/res_low__cap_high.spice
        swapped/res_high__cap_low.spice libs.tech/ngspice/r+c/res_high__cap_low.spice
        swapped/res_low__cap_low.spice libs.tech/ngspice/r+c/res_low__cap_low.spice
    }]
    set swapped [standin_run {} $kit]
    expect {[value $swapped bank_unit_high_corner] eq "res_high__cap_high"}
    expect {[value $swapped bank_unit_low_corner] eq "res_low__cap_low"}
    expect_near [value $swapped bank_unit_high] [value $figures bank_unit_high] 0.001 "same extreme"
}

case pair_width_corner_both_orders {
    set figures [standin_run]
    expect {[value $figures pair_width_worst_corner] eq "ss_70c"}
    set ut [expr {8.617333e-5 * 343.15}]
    set n [dict get $sizing::defaults ss_70c_n]
    set ic [expr {((2 / (20 * $n * $ut) - 1) ** 2 - 1) / 4}]
    set width [expr {[dict get $sizing::defaults ramp_end_ua] / 2.0 * 0.15 / ([dict get $sizing::defaults ss_70c_ispec_pair_ua] * $ic)}]
    expect_near [value $figures pair_width_for_gmid] $width 0.005 "pair width"

    set cold [standin_run {ss_0c_ispec_pair_ua 0.2}]
    expect {[value $cold pair_width_worst_corner] eq "ss_0c"}
}

case pair_conductance_corner_both_orders {
    set figures [standin_run]
    expect {[value $figures pair_output_conductance_corner] eq "ss_0c"}
    set hot [standin_run {ss_70c_gds_us 90}]
    expect {[value $hot pair_output_conductance_corner] eq "ss_70c"}
    expect_near [value $hot pair_output_conductance] 90 0.001 "chosen conductance"
}

# BUDGET EDGES

case verdict_edges {
    expect {[sizing::verdict 1.5 <= 1.5] eq "pass"}
    expect {[sizing::verdict 1.5001 <= 1.5] eq "miss"}
    expect {[sizing::verdict 405 >= 405] eq "pass"}
    expect {[sizing::verdict 404.99 >= 405] eq "miss"}
    expect_error {sizing::verdict abc <= 1} "*cannot judge*"
    expect_error {sizing::verdict 1 < 2} "*unknown comparison*"
}

case every_budget_line_is_covered {
    set covered {
        bank_unit_spread_high bank_unit_spread_low bank_on_capacitance_needed window_all_off_frequency
        bank_step_worst all_off_cap_high_frequency all_on_cap_low_frequency ramp_end_needed
        ramp_end_needed_with_pair startup_ss_70c startup_ss_0c average_formula_ss_70c
        average_ramp_shape_ss_70c average_formula_ss_0c average_ramp_shape_ss_0c pair_width_for_gmid
        tail_drain_ss_0c tail_saturation_ss_0c tail_ratio_for_target pair_width_for_target
        dac_code0_of_nominal dac_step_of_nominal dac_step_3sigma_of_nominal vpre_margin_ss_0c
    }
    foreach corner {ss_70c ff_0c} {
        lappend covered landing_error_low_$corner landing_error_high_$corner residual_time_constant_$corner
    }
    foreach corner {tt ss_70c ss_0c ff_0c} {
        lappend covered bank_loss_worst_code_$corner bank_loss_tuned_code_$corner
    }
    dict for {name fields} [standin_run] {
        if {[lindex $fields 4] ne ""} {
            expect {$name in $covered} {budget line $name has no edge case}
        }
    }
}

case edge_limits {
    set figures [standin_run]
    foreach {line input} {
        bank_step_worst limit_bank_step_mhz
        startup_ss_70c limit_startup_ns
        startup_ss_0c limit_startup_ns
        average_formula_ss_70c limit_average_ua
        average_ramp_shape_ss_70c limit_average_ua
        average_formula_ss_0c limit_average_ua
        average_ramp_shape_ss_0c limit_average_ua
    } {
        set value [value $figures $line]
        expect_edge $line $input [expr {$value * 1.01}] [expr {$value * 0.99}]
    }
    set spread [value $figures bank_unit_spread_high]
    expect_edge bank_unit_spread_high limit_spread_pct [expr {$spread * 1.01}] [expr {$spread * 0.99}]
    set spread [expr {-[value $figures bank_unit_spread_low]}]
    expect_edge bank_unit_spread_low limit_spread_pct [expr {$spread * 1.01}] [expr {$spread * 0.99}]
}

case edge_frequencies {
    set figures [standin_run]
    foreach line {window_all_off_frequency all_off_cap_high_frequency} {
        set value [value $figures $line]
        expect_edge $line band_high_mhz [expr {$value * 0.999}] [expr {$value * 1.001}]
    }
    set value [value $figures all_on_cap_low_frequency]
    set base {bank_bits 7 bank_unit_um 5.85}
    set value [value [standin_run $base] all_on_cap_low_frequency]
    expect_edge all_on_cap_low_frequency band_low_mhz [expr {$value * 1.001}] [expr {$value * 0.999}] $base
}

case edge_bank_range {
    set figures [standin_run]
    set window [expr {([value $figures tank_capacitance_402mhz] - [value $figures tank_parasitic]) \
        / ([value $figures bank_on_capacitance] + [value $figures fixed_typical])}]
    expect_edge bank_on_capacitance_needed mim_window_low [expr {$window * 1.01}] [expr {$window * 0.99}]
}

case edge_bank_loss {
    set figures [standin_run]
    set coil [value $figures coil_conductance]
    foreach corner {tt ss_70c ss_0c ff_0c} {
        foreach line [list bank_loss_worst_code_$corner bank_loss_tuned_code_$corner] {
            set fraction [expr {[value $figures $line] / $coil}]
            expect_edge $line bank_loss_fraction [expr {$fraction * 1.01}] [expr {$fraction * 0.99}]
        }
    }
}

case window_switch_corner_both_orders {
    set figures [standin_run]
    expect {[value $figures window_switch_corner] eq "ss_70c"}
    set other [standin_run {tt_switch_off_ff_per_um 0.6}]
    expect {[value $other window_switch_corner] eq "tt"}
    expect {[value $other window_all_off_frequency] < [value $figures window_all_off_frequency]} \
        "a larger switch capacitance must lower the all-off end"
}

case step_corner_both_orders {
    set figures [standin_run]
    set first [value $figures bank_step_worst_corner]
    expect {$first eq "ss_70c"} "worst step at $first"
    set other [standin_run {ff_0c_switch_off_ff_per_um 0.01}]
    expect {[value $other bank_step_worst_corner] eq "ff_0c"} "worst step at [value $other bank_step_worst_corner]"
}

case edge_ramp_end {
    set figures [standin_run]
    foreach line {ramp_end_needed ramp_end_needed_with_pair} {
        set value [value $figures $line]
        expect_edge $line ramp_end_ua [expr {$value * 1.01}] [expr {$value * 0.99}]
    }
}

case edge_average_by_bias {
    set figures [standin_run {bias_branches_ua 0}]
    set tail [value $figures average_ramp_shape_ss_70c]
    expect_edge average_ramp_shape_ss_70c bias_branches_ua [expr {125 - $tail - 0.5}] [expr {125 - $tail + 0.5}]
}

case edge_pair_and_tail {
    set figures [standin_run]
    foreach line {pair_width_for_gmid pair_width_for_target} {
        set value [value $figures $line]
        expect_edge $line pair_width_um [expr {$value * 1.01}] [expr {$value * 0.99}]
    }
    set ratio [value $figures tail_ratio_for_target]
    expect_edge tail_ratio_for_target tail_width_um [expr {$ratio * 0.35 * 1.01}] [expr {$ratio * 0.35 * 0.99}]

    set ut [expr {[value $figures thermal_voltage_ss_0c] * 1e-3}]
    set drain [expr {[value $figures tail_drain_ss_0c] * 1e-3}]
    expect_edge tail_drain_ss_0c headroom_ut [expr {$drain / $ut * 0.99}] [expr {$drain / $ut * 1.01}]

    set vx [dict get $sizing::defaults ss_0c_vx_mv]
    set gap [expr {[value $figures tail_saturation_ss_0c] - [value $figures tail_drain_ss_0c]}]
    expect_edge tail_saturation_ss_0c ss_0c_vx_mv [expr {$vx + $gap + 1.0}] [expr {$vx + $gap - 1.0}]
}

case edge_weak_inversion_limits {
    set figures [standin_run {tail_target_ut 3.99}]
    expect {[value $figures tail_ratio_for_target] eq "inf"} "a tail under 4 kT/q cannot be sized"
    expect {[verdict $figures tail_ratio_for_target] eq "miss"}
    set figures [standin_run {tail_target_ut 4.01}]
    expect {[string is double -strict [value $figures tail_ratio_for_target]]}

    set ut [expr {8.617333e-5 * 343.15}]
    set ceiling [expr {1 / ([dict get $sizing::defaults ss_70c_n] * $ut)}]
    set figures [standin_run [list limit_gmid [expr {$ceiling * 1.001}]]]
    expect {[value $figures pair_width_for_gmid_ss_70c] eq "inf"} "gm/Id above the weak-inversion ceiling"
    expect {[verdict $figures pair_width_for_gmid] eq "miss"}
    set figures [standin_run [list limit_gmid [expr {$ceiling * 0.999}]]]
    expect {[string is double -strict [value $figures pair_width_for_gmid_ss_70c]]}
}

# START-UP AND LOSS PROCEDURES

case startup_closed_form {
    set conductance [expr {1 / 1278.0}]
    set capacitance 8.41e-12
    set corner [dict create n 1.5 ut 0.025 ispec_pair_ua 1e12]
    set inputs [dict merge $sizing::defaults {ramp_end_ua 320.0 ramp_ns 350.0}]
    set icrit [expr {4 * $conductance * 1.5 * 0.025 * 1e6}]
    set ratio [expr {320.0 / $icrit}]
    set expected [expr {sqrt(4 * $capacitance / $conductance * 1e9 * 350 * log(200) / ($ratio - 1))}]
    expect {$expected < 350} "closed form needs the swing inside the ramp"
    set time [sizing::startup $corner $inputs $icrit $conductance $capacitance]
    expect_near $time $expected 0.01 "start-up time"

    set short [dict merge $inputs [list ramp_end_ua [expr {$icrit * 0.9}]]]
    expect {[sizing::startup $corner $short $icrit $conductance $capacitance] == 1200} "no growth must give the window"
}

case ramp_average_closed_form {
    set inputs [dict merge $sizing::defaults {ramp_end_ua 320.0 ramp_ns 350.0 t_on_ns 450.0 period_ns 1000.0}]
    set expected [expr {(350 * (150 + 320) / 2.0 + 100 * 320) / 1000.0}]
    expect_near [sizing::ramp_average $inputs 150.0] $expected 0.001 "ramp average"
}

case lsb_resistance_edges {
    set omega [expr {2 * $pi * 405e6}]
    set lsb 50e-15
    set allowed 71e-6
    set resistance [sizing::lsb_resistance 6 $omega $lsb 1e15 $allowed]
    expect_near $resistance [expr {$allowed / ($omega ** 2 * 63 * $lsb * $lsb)}] 0.001 "LSB resistance"
    expect {[sizing::bank_loss 6 $omega $lsb [expr {$resistance * 1.01}] 1e15] > $allowed}
    expect {[sizing::bank_loss 6 $omega $lsb [expr {$resistance * 0.99}] 1e15] < $allowed}
    expect {[sizing::lsb_resistance 6 $omega $lsb 1e4 $allowed] == 0} "bias resistors alone over budget"
}

# KIT FILE ERRORS

case number_parser {
    expect_near [sizing::number 0.0455u] 4.55e-8 1e-9 tol
    expect_near [sizing::number 2.00e-15] 2e-15 1e-9 area
    expect_near [sizing::number -0.025U] -2.5e-8 1e-9 dw
    expect_near [sizing::number 1meg] 1e6 1e-9 meg
    expect_near [sizing::number .5] 0.5 1e-9 point
    foreach bad {-0.04.5u 2.0x 1e {} --1 0.19e-15fF} {
        expect_error [list sizing::number $bad] "*not a number*"
    }
}

case missing_kit_directory {
    expect_failure [cli -kit [file join $inputs_dir nokit libs.tech ngspice]] "*kit directory not found*"
    expect_failure [cli -kit [file join $harness::root build nokit]] "*kit directory not found*"
}

case missing_parameter {
    set kit [variant missing_area {missing/res_typical__cap_typical__lin.spice
        libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice}]
    expect_failure [cli -kit $kit] "*parameter cpmimc not found*res_typical__cap_typical__lin.spice*"
}

case missing_edge_shift {
    set kit [variant missing_dw {missing/sky130_fd_pr__model__r+c.model.spice
        libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice}]
    expect_failure [cli -kit $kit] "*parameter m3_dw not found*"
}

case garbled_number {
    set kit [variant garbled {garbled/res_high__cap_high.spice libs.tech/ngspice/r+c/res_high__cap_high.spice}]
    expect_failure [cli -kit $kit] "*parameter tol_m3 in *res_high__cap_high.spice is not a number*-0.04.5u*"
}

case missing_corner_file {
    set kit [variant missing_file {} {libs.tech/ngspice/r+c/res_low__cap_low.spice}]
    expect_failure [cli -kit $kit] "*kit file not found*res_low__cap_low.spice*"
}

case changed_mim_model {
    set kit [variant changed {changed/sky130_fd_pr__cap_mim_m3_1.model.spice
        libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice}]
    expect_failure [cli -kit $kit] "*cperim*expected*"
}

case command_line_errors {
    expect_failure [cli -kit $standin -width 3] "*unknown option*-width*"
    expect_failure [cli -kit $standin -set nosuch=1] "*unknown input nosuch*"
    expect_failure [cli -kit $standin -set bank_unit_um=6.9x] "*not a number*"
    expect_failure [cli -kit $standin -set bank_bits=6.5] "*whole number*"
    expect_failure [cli -kit $standin -set] "*-set needs*"
    expect_failure [cli -kit] "*-kit needs*"
    expect_failure [run_command env -u PDK_ROOT [info nameofexecutable] $script] "*PDK_ROOT is not set*"
}

case standin_run_exits_zero_with_misses {
    lassign [cli -kit $standin] code output
    expect {$code == 0} {exit $code: $output}
    expect {[string match "* miss*" $output]} "the first-cut sizes are expected to miss"
}

# DEVICE FITS

# EKV interpolation voltage from inversion coefficient 1, in n kT/q
proc ekv_offset {ic} {
    set root [expr {sqrt(1 + 4 * $ic)}]
    set unity [expr {sqrt(5)}]
    return [expr {$root - 2 + log(($root - 1) / 2) - ($unity - 2 + log(($unity - 1) / 2))}]
}

case lvt_gate_fit {
    set ut 0.0257
    set volts {}
    set currents {}
    for {set step 0} {$step <= 400} {incr step} {
        set ic [expr {10 ** (-5 + $step * 0.02)}]
        lappend volts [expr {0.45 + 1.5 * $ut * [ekv_offset $ic]}]
        lappend currents [expr {1.2e-6 * 5 / 0.15 * $ic}]
    }
    set fit [lvt::fit_gate $volts $currents $ut 5 0.15]
    expect_near [dict get $fit n] 1.5 0.01 n
    expect_near [dict get $fit ispec] 1.2e-6 0.01 I_spec
}

case lvt_source_fit {
    set ut 0.0236
    set volts {}
    set currents {}
    for {set step 400} {$step >= 0} {incr step -1} {
        set ic [expr {10 ** (-5 + $step * 0.02)}]
        lappend volts [expr {0.02 - 1.25 * $ut * [ekv_offset $ic]}]
        lappend currents [expr {1.2e-6 * 5 / 0.15 * $ic}]
    }
    set fit [lvt::fit_source $volts $currents $ut 1.2e-6 5 0.15]
    expect_near [dict get $fit ns] 1.25 0.01 n_s
    expect_near [dict get $fit vx] 0.02 0.01 V_X
}

case pair_source_hand {
    set corner [dict create vx_mv 20.0 ns 1.25 ut 0.0236]
    foreach ic {0.05 0.2 1.0 3.0} {
        set expected [expr {0.02 - 1.25 * 0.0236 * [ekv_offset $ic]}]
        expect_near [sizing::pair_source $corner $ic] $expected 1e-6 "source at $ic"
        expect_near [sizing::ic_for_source $corner $expected] $ic 1e-4 "inverse at $ic"
    }
}

case lvt_sweep_files {
    set dir [harness::scratch hand_sizing_sweeps]
    set path [file join $dir gate.txt]
    set handle [open $path w]
    for {set step 0} {$step < 12} {incr step} { puts $handle "[expr {$step * 0.01}] 1e-9 2e-9" }
    puts $handle "0.12 abc 2e-9"
    close $handle
    expect_error {lvt::columns $path 3} "*not a number*abc*"
    expect_error {lvt::columns [file join $dir none.txt] 3} "*not found*"
    expect_error {lvt::columns $path 2} "*expected 2 columns*"
    set path [file join $dir check.txt]
    set handle [open $path w]
    puts $handle "source = 0.05\ngm = 0.003"
    close $handle
    expect_error {lvt::check_values $path} "*no number for gds*"
}

case lvt_command_line_errors {
    set characterise [file join $harness::root sizing lvt_dc.tcl]
    lassign [run_command [info nameofexecutable] $characterise -kit [file join $inputs_dir nokit]] code output
    expect {$code != 0 && [string match "*kit directory not found*nokit*" $output]} {exit $code: $output}
    lassign [run_command [info nameofexecutable] $characterise -corner ss] code output
    expect {$code != 0 && [string match "*unknown option*-corner*" $output]} {exit $code: $output}
}

# DRAWN SIZES
set sizes_dir [file join $inputs_dir sizes]

case drawn_sizes_from_file {
    set drawn [sizing::drawn [file join $sizes_dir good.tcl]]
    expect_near [dict get $drawn pair_width_um] 200 1e-9 "pair width"
    expect_near [dict get $drawn tail_width_um] 200 1e-9 "tail width"
    expect_near [dict get $drawn tail_length_um] 0.35 1e-9 "tail length"
    expect {[dict get $drawn fixed_units] == 6} "fixed units [dict get $drawn fixed_units]"
}

case drawn_sizes_of_the_layout {
    set drawn [sizing::drawn [file join $harness::root layout sizes.tcl]]
    source [file join $harness::root layout sizes.tcl]
    dict with sizes::pair {
        expect_near [dict get $drawn pair_width_um] [expr {$w * $nf * $units}] 1e-9 "pair width"
    }
}

case drawn_sizes_missing_file {
    expect_error {sizing::drawn [file join $sizes_dir none.tcl]} "*sizes file not found*"
}

case drawn_sizes_missing_device {
    expect_error {sizing::drawn [file join $sizes_dir no_tail.tcl]} "*no sizes::tail*"
}

case drawn_sizes_garbled {
    expect_error {sizing::drawn [file join $sizes_dir garbled.tcl]} "*sizes::pair*no numeric w*"
}

case command_line_reads_drawn_sizes {
    lassign [cli -kit $::standin -sizes [file join $sizes_dir good.tcl]] code output
    expect {$code == 0} "exit $code: $output"
    expect {[regexp -line {^pair_width_for_gmid = \S+ um <= 200 } $output]} "no drawn width 200 in the output"
    lassign [cli -kit $::standin -sizes [file join $sizes_dir garbled.tcl]] code output
    expect {$code != 0 && [string match "*no numeric w*" $output]} "exit $code: $output"
}

# CRITICAL-CURRENT DAC
# The drawn sizes of good.tcl: 1/4 uA units, a mirror of 30/20 and a replica of 4 of 20 fingers.
case dac_from_drawn_sizes {
    lassign [cli -kit $::standin -sizes [file join $sizes_dir good.tcl]] code output
    expect {$code == 0} "exit $code: $output"
    set figures [figures [lrange [split $output \n] 0 end-1]]
    expect_near [value $figures dac_step] [expr {0.25 * 30.0 / 20.0 * 20.0 / 4.0}] 1e-3 "step"
    expect_near [value $figures dac_code0] [expr {20 * 1.875}] 1e-3 "code 0"
    expect_near [value $figures dac_code31] [expr {51 * 1.875}] 1e-3 "code 31"
    expect_near [value $figures icrit_nominal] 150 1e-9 "nominal from the include beside the sizes"
    expect_near [value $figures dac_unit_threshold_sigma] [expr {5.456 / sqrt(30.0)}] 1e-3 "unit sigma"
}

case dac_step_just_past_budget {
    set step [expr {1.0 / 8 * 38.0 / 24 * 48 / 2}]
    set inside [standin_run [list icrit_nominal_ua [expr {$step / 0.0349}]]]
    set past [standin_run [list icrit_nominal_ua [expr {$step / 0.0351}]]]
    expect {[verdict $inside dac_step_of_nominal] eq "pass"}
    expect {[verdict $past dac_step_of_nominal] eq "miss"}
}

case dac_code0_just_past_budget {
    set code0 [expr {22 * 1.0 / 8 * 38.0 / 24 * 48 / 2}]
    set inside [standin_run [list icrit_nominal_ua [expr {$code0 / 0.699}]]]
    set past [standin_run [list icrit_nominal_ua [expr {$code0 / 0.701}]]]
    expect {[verdict $inside dac_code0_of_nominal] eq "pass"}
    expect {[verdict $past dac_code0_of_nominal] eq "miss"}
}

# A larger unit lowers the carry's spread; the 3-sigma step follows.
case dac_carry_shrinks_with_area {
    set small [standin_run {dac_unit_w_um 1 dac_unit_l_um 4}]
    set large [standin_run {dac_unit_w_um 4 dac_unit_l_um 16}]
    expect_near [expr {[value $small dac_carry_sigma_of_step] / [value $large dac_carry_sigma_of_step]}] 4.0 1e-3 "carry ratio"
    expect {[value $small dac_step_3sigma_of_nominal] > [value $large dac_step_3sigma_of_nominal]}
}

case dac_step_3sigma_just_past_row {
    set value [value [standin_run] dac_step_3sigma_of_nominal]
    expect {[verdict [standin_run [list limit_dac_step_row_pct [expr {$value * 1.001}]]] dac_step_3sigma_of_nominal] eq "pass"}
    expect {[verdict [standin_run [list limit_dac_step_row_pct [expr {$value * 0.999}]]] dac_step_3sigma_of_nominal] eq "miss"}
}

case dac_whole_numbers {
    expect_error { standin_run {dac_bits 4.5} } "*dac_bits must be a whole number*"
}

# C_G PRE-CHARGE
# C_G of 6 pF at 570 mV shares with VG of 0.9 pF at 0 V: 6 x 570 / 6.9 = 495.65 mV, 4.35 mV under a
# V_d of 500 mV.
case precharge_landing_hand {
    set shared [sizing::landing 500.0 570.0 450.0 420.0]
    expect_near [dict get $shared vg_pf] 0.9 1e-9 "C_VG"
    expect_near [dict get $shared cg_pf] 6.0 1e-9 "C_G"
    expect_near [dict get $shared landing_mv] [expr {6.0 * 570 / 6.9}] 1e-9 "landing"
    expect_near [dict get $shared error_mv] [expr {6.0 * 570 / 6.9 - 500}] 1e-9 "landing error"
    expect_error {sizing::landing 500.0 490.0 450.0 420.0} "*must lie above V_d*"

    set figures [standin_run]
    set inputs $sizing::defaults
    foreach corner {tt ss_70c ss_0c ff_0c} {
        set vd [dict get $inputs ${corner}_vd_mv]
        set vpre [dict get $inputs ${corner}_vpre_mv]
        set vg [expr {[dict get $inputs ${corner}_vg_charge_fc] / $vd}]
        set cg [expr {[dict get $inputs ${corner}_cg_charge_fc] / ($vpre - $vd)}]
        expect_near [value $figures vg_capacitance_$corner] $vg 0.001 "C_VG at $corner"
        expect_near [value $figures cg_capacitance_$corner] $cg 0.001 "C_G at $corner"
        expect_near [value $figures landing_voltage_$corner] [expr {$cg * $vpre / ($cg + $vg)}] 0.001 "landing at $corner"
        expect_near [value $figures residual_time_constant_$corner] \
            [expr {($cg + $vg) / [dict get $inputs ${corner}_diode_gm_us] * 1e3}] 0.001 "residual at $corner"
        expect_near [value $figures vpre_margin_$corner] [expr {[dict get $inputs ${corner}_vdd] * 1e3 - $vpre}] 0.001 \
            "V_pre margin at $corner"
        expect_near [value $figures tap_offset_$corner] [expr {$vpre * 940.0 / 1084.0 - $vd}] 0.001 "tap at $corner"
    }
    expect_near [value $figures divider_ratio] [expr {1084.0 / 940.0}] 1e-3 "divider ratio"
    expect {[value $figures cg_fingers] == 24}
}

# C_G's charge that lands VG a given offset from V_d, with the corner's V_d, V_pre and VG charge
proc cg_charge_for {corner offset} {
    set vd [dict get $sizing::defaults ${corner}_vd_mv]
    set vpre [dict get $sizing::defaults ${corner}_vpre_mv]
    set vg_charge [dict get $sizing::defaults ${corner}_vg_charge_fc]
    return [expr {($vg_charge + $offset * $vg_charge / $vd) / (1.0 - $offset / ($vpre - $vd))}]
}

case precharge_landing_just_past_limits {
    foreach corner {ss_70c ff_0c} {
        foreach {line inside past} {landing_error_low -4.9 -5.1 landing_error_high 9.9 10.1} {
            set at_past [standin_run [list ${corner}_cg_charge_fc [cg_charge_for $corner $past]]]
            set at_inside [standin_run [list ${corner}_cg_charge_fc [cg_charge_for $corner $inside]]]
            expect_near [value $at_past ${line}_$corner] $past 1e-3 "$line at $corner"
            expect {[verdict $at_past ${line}_$corner] eq "miss"} {$line at $corner, $past mV: [dict get $at_past ${line}_$corner]}
            expect {[verdict $at_inside ${line}_$corner] eq "pass"} {$line at $corner, $inside mV: [dict get $at_inside ${line}_$corner]}
        }
    }
}

case precharge_residual_just_past_limit {
    set figures [standin_run]
    foreach corner {ss_70c ff_0c} {
        set farads [expr {[value $figures vg_capacitance_$corner] + [value $figures cg_capacitance_$corner]}]
        set past [standin_run [list ${corner}_diode_gm_us [expr {$farads / 45.1 * 1e3}]]]
        set inside [standin_run [list ${corner}_diode_gm_us [expr {$farads / 44.9 * 1e3}]]]
        expect_near [value $past residual_time_constant_$corner] 45.1 1e-3 "residual at $corner"
        expect {[verdict $past residual_time_constant_$corner] eq "miss"}
        expect {[verdict $inside residual_time_constant_$corner] eq "pass"}
    }
}

# The margin is judged in the 0.1 mV steps of the characterisation's V_pre.
case precharge_vpre_margin_one_step_short {
    set limit [dict get $sizing::defaults limit_vpre_margin_mv]
    set short [standin_run [list ss_0c_vpre_mv [expr {700.0 - $limit + 0.1}]]]
    set held [standin_run [list ss_0c_vpre_mv [expr {700.0 - $limit}]]]
    expect_near [value $short vpre_margin_ss_0c] [expr {$limit - 0.1}] 1e-6 "margin"
    expect {[verdict $short vpre_margin_ss_0c] eq "miss"}
    expect {[verdict $held vpre_margin_ss_0c] eq "pass"}
}

case precharge_missing_stated_input {
    set saved $sizing::defaults
    foreach name {ss_0c_vpre_mv ff_0c_cg_charge_fc tt_diode_gm_us ss_70c_vdd limit_vpre_margin_mv
            limit_landing_low_mv cg_fingers_characterised} {
        set sizing::defaults [dict remove $saved $name]
        set code [catch {standin_run} message]
        set sizing::defaults $saved
        expect {$code != 0} "a run without $name gave figures"
        expect {[string match "*no stated input $name*" $message]} "without $name: $message"
    }
}

case precharge_sizes_changed_since_characterisation {
    expect_error {standin_run {cg_fingers 32}} "*cg_fingers is 32*taken at 24*rerun sizing/precharge_op.tcl*"
    expect_error {standin_run {divider_r2_um 250}} "*divider_r2_um is 250*"
    expect_error {standin_run {cg_length_um 3}} "*cg_length_um is 3*"
    expect_error {standin_run {cg_fingers 24.5}} "*cg_fingers must be a whole number*"
    expect_error {standin_run {ff_0c_diode_gm_us 0}} "*ff_0c_diode_gm_us must be positive*"
}

proc good_sizes_text {} {
    set handle [open [file join $::sizes_dir good.tcl]]
    set text [read $handle]
    close $handle
    return $text
}

case precharge_sizes_from_file {
    set drawn [sizing::drawn [file join $sizes_dir good.tcl]]
    expect {[dict get $drawn cg_fingers] == 24} "C_G fingers [dict get $drawn cg_fingers]"
    expect_near [dict get $drawn divider_r1_um] 144 1e-9 "R1"
    expect_near [dict get $drawn divider_r2_um] 940 1e-9 "R2"
    set path [file join [harness::scratch hand_sizing_precharge] no_precharge.tcl]
    set handle [open $path w]
    puts $handle [string map {"variable precharge" "variable unused"} [good_sizes_text]]
    close $handle
    expect_error {sizing::drawn $path} "*no sizes::precharge*"
    lassign [cli -kit $::standin -sizes $path] code output
    expect {$code != 0 && [string match "*no sizes::precharge*" $output]} "exit $code: $output"
}

case precharge_real_sizes {
    lassign [cli] code output
    expect {$code == 0} {exit $code: $output}
    set figures [figures [split [string trim $output] \n]]
    source [file join $harness::root layout sizes.tcl]
    dict with sizes::precharge {
        expect {[value $figures cg_fingers] == $cap_hi + $cap_lo}
        expect_near [value $figures divider_r1] $r1 1e-9 "R1"
        expect_near [value $figures divider_r2] $r2 1e-9 "R2"
    }
}

case nominal_include_missing_or_garbled {
    expect_error { sizing::nominal_icrit [file join $sizes_dir none.inc] } "*not found*"
    set path [file join [harness::scratch hand_sizing_nominal] bad.inc]
    set handle [open $path w]
    puts $handle ".param icrit_nominal_ua = 1x50"
    close $handle
    expect_error { sizing::nominal_icrit $path } "*no numeric icrit_nominal_ua*"
}

# REPLICA RATIO K
# F(x) = x - ln|1 - exp(x)|; tau = C / g_m = 1 pF / 100 uS = 10 ns.
case vg_settle_from_half {
    set t [sizing::vg_settle_ns 1.0 100.0 [expr {log(0.5)}]]
    expect_near $t [expr {10.0 * (log(0.9) - log(0.1))}] 1e-9 "settle from half"
}

case vg_settle_from_above {
    set t [sizing::vg_settle_ns 1.0 100.0 [expr {log(1.5)}]]
    expect_near $t [expr {10.0 * ((log(1.1) - log(0.1)) - (log(1.5) - log(0.5)))}] 1e-9 "settle from above"
}

# The closed form against a step-by-step integration of C dV/dt = I (1 - exp(x)).
case vg_settle_against_integration {
    foreach x0 {-11.0 -2.0 0.9} {
        set x $x0
        set t 0.0
        set dt 0.001
        while {exp($x) < 0.9 || exp($x) > 1.1} {
            set x [expr {$x + $dt * (1.0 - exp($x)) / 10.0}]
            set t [expr {$t + $dt}]
            if {$t > 1e4} { error "no landing from $x0" }
        }
        expect_near [sizing::vg_settle_ns 1.0 100.0 $x0] $t 0.002 "settle from x0 = $x0"
    }
}

case vg_settle_band_edges {
    expect {[sizing::vg_settle_ns 1.0 100.0 [expr {log(0.901)}]] == 0.0} "inside the low edge"
    expect {[sizing::vg_settle_ns 1.0 100.0 [expr {log(0.899)}]] > 0.0} "just past the low edge"
    expect {[sizing::vg_settle_ns 1.0 100.0 [expr {log(1.099)}]] == 0.0} "inside the high edge"
    expect {[sizing::vg_settle_ns 1.0 100.0 [expr {log(1.101)}]] > 0.0} "just past the high edge"
}

case vg_settle_needs_positive_terms {
    expect_error {sizing::vg_settle_ns 0 100.0 -1.0} "*positive*"
    expect_error {sizing::vg_settle_ns 1.0 -5 -1.0} "*positive*"
}

case replica_ratio_table {
    set figures [standin_run]
    set drawn [value $figures replica_ratio_drawn]
    expect {$drawn == 24} "drawn K $drawn"
    set icrit [value $figures icrit_nominal]
    expect_near [value $figures k24_drawn_diode_current] [expr {$icrit / 24.0}] 1e-3 "diode current at K = 24"
    expect_near [value $figures k12_diode_current] [expr {$icrit / 12.0}] 1e-3 "diode current at K = 12"
    # a smaller K costs current and buys speed without C_G
    expect {[value $figures k12_standing_running] > [value $figures k24_drawn_standing_running]}
    expect {[value $figures k12_settle_nocg_tt] < [value $figures k24_drawn_settle_nocg_tt]}
    expect {![dict exists $figures k5_diode_current]} "K = 5 leaves a part of a tail finger"
    # the residual time constant doubles with K, and the drawn one is the judged C_G line's
    expect_near [value $figures k48_residual_time_constant_tt] [expr {2.0 * [value $figures k24_drawn_residual_time_constant_tt]}] 1e-3 "residual at K = 48"
    # the C_G section takes g_m at the characterised current, the table at I_crit / K
    set scale [expr {[value $figures diode_current_characterised] / ($icrit / 24.0)}]
    expect_near [value $figures k24_drawn_residual_time_constant_tt] [expr {[value $figures residual_time_constant_tt] * $scale}] 1e-3 "residual at the drawn K"
}

case replica_ratio_needs_precharge_code {
    expect_error {sizing::run $::standin {precharge_code x}} "*not a number*"
}

finish
