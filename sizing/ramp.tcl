# Part of sizing/hand_sizing.tcl, which sources it; the report is one.

# START-UP

# Start-up time under the ramp
proc sizing::startup {corner inputs icrit_ua conductance capacitance} {
    set target [expr {log([dict get $inputs swing_mv] / [dict get $inputs kick_mv])}]
    set end [dict get $inputs ramp_end_ua]
    set ramp [dict get $inputs ramp_ns]
    set window [dict get $inputs window_ns]
    set width [dict get $inputs pair_width_um]
    set length [dict get $inputs pair_length_um]
    set step 0.05

    set rate_of [list apply {{corner tail conductance capacitance width length} {
        set gm [sizing::pair_gm $corner $tail $width $length]
        expr {($gm / 2.0 - $conductance) / (2.0 * $capacitance) * 1e-9}
    }}]

    set growth 0.0
    set previous [{*}$rate_of $corner $icrit_ua $conductance $capacitance $width $length]
    for {set time $step} {$time <= $window + 1e-9} {set time [expr {$time + $step}]} {
        set fraction [expr {min($time, $ramp) / $ramp}]
        set tail [expr {$icrit_ua + ($end - $icrit_ua) * $fraction}]
        set rate [{*}$rate_of $corner $tail $conductance $capacitance $width $length]
        set added [expr {($previous + $rate) / 2.0 * $step}]
        if {$growth + $added >= $target && $added > 0} {
            return [expr {$time - $step + $step * ($target - $growth) / $added}]
        }
        set growth [expr {$growth + $added}]
        set previous $rate
    }
    return $window
}

proc sizing::ramp_average {inputs icrit_ua} {
    set end [dict get $inputs ramp_end_ua]
    set ramp [dict get $inputs ramp_ns]
    set on [dict get $inputs t_on_ns]
    set rising [expr {min($ramp, $on)}]
    set reached [expr {$icrit_ua + ($end - $icrit_ua) * $rising / $ramp}]
    set charge [expr {($icrit_ua + $reached) / 2.0 * $rising + $end * max(0.0, $on - $ramp)}]
    return [expr {$charge / [dict get $inputs period_ns]}]
}

# RAMP AND START-UP
# The end of the ramp, the start-up and the average current at each corner, and the pair and
# tail sized for the end of the ramp.
proc sizing::ramp {inputs state} {
    variable corners
    variable pi
    dict with inputs {}
    dict with state {}
    # END OF RAMP
    set end_needed [expr {$ramp_margin * $amplitude / (2.0 / $pi * $r_effective * $drive_factor) * 1e6}]

    set conductances {}
    foreach name $corners {
        lappend conductances $name [dict get $inputs ${name}_gds_us]
    }
    lassign [greatest $conductances] gds_corner gds_worst
    set r_with_pair [expr {1.0 / ($g_coil + $g_allowed + $gds_worst * 1e-6)}]
    set end_with_pair [expr {$ramp_margin * $amplitude / (2.0 / $pi * $r_with_pair * $drive_factor) * 1e6}]

    heading "END OF RAMP"
    line ramp_end_current $ramp_end_ua uA
    budget ramp_end_needed $end_needed uA <= $ramp_end_ua
    line pair_output_conductance $gds_worst uS
    note pair_output_conductance_corner $gds_corner
    budget ramp_end_needed_with_pair $end_with_pair uA <= $ramp_end_ua

    # START-UP AND AVERAGE CURRENT
    heading "START-UP AND AVERAGE CURRENT"
    line assumed_bias_branches $bias_branches_ua uA
    set capacitance [expr {$c_centre * 1e-12}]
    foreach name $corners {
        set corner [corner $inputs $name]
        set ut [dict get $corner ut]
        set icrit [critical_current $corner $gm_effective $pair_width_um $pair_length_um]
        set ic_crit [inversion [expr {$icrit / 2.0}] [dict get $corner ispec_pair_ua] $pair_width_um $pair_length_um]
        set ic_end [inversion [expr {$ramp_end_ua / 2.0}] [dict get $corner ispec_pair_ua] $pair_width_um $pair_length_um]
        set swing_time [startup $corner $inputs $icrit [expr {1.0 / $r_effective}] $capacitance]
        set formula [expr {$t_on_ns / $period_ns * ($icrit + $ramp_end_ua) / 2.0 + $bias_branches_ua}]
        set shaped [expr {[ramp_average $inputs $icrit] + $bias_branches_ua}]

        line slope_factor_$name [dict get $corner n] ""
        line thermal_voltage_$name [expr {$ut * 1e3}] mV
        line gmid_weak_limit_$name [expr {1.0 / ([dict get $corner n] * $ut)}] 1/V
        line gmid_at_icrit_$name [gmid [dict get $corner n] $ut $ic_crit] 1/V
        line gmid_at_ramp_end_$name [gmid [dict get $corner n] $ut $ic_end] 1/V
        line icrit_$name $icrit uA
        budget startup_$name $swing_time ns <= $limit_startup_ns
        budget average_formula_$name $formula uA <= $limit_average_ua
        budget average_ramp_shape_$name $shaped uA <= $limit_average_ua
    }

    # PAIR AND TAIL
    heading "PAIR AND TAIL"
    set widths {}
    foreach name $corners {
        set corner [corner $inputs $name]
        set ic [ic_for_gmid [dict get $corner n] [dict get $corner ut] $limit_gmid]
        set width [expr {$ic > 0 ? $ramp_end_ua / 2.0 * $pair_length_um / ([dict get $corner ispec_pair_ua] * $ic) : Inf}]
        line pair_width_for_gmid_$name $width um
        lappend widths $name $width
    }
    lassign [greatest $widths] width_corner width_needed
    note pair_width_worst_corner $width_corner
    budget pair_width_for_gmid $width_needed um <= $pair_width_um

    set cold [corner $inputs ss_0c]
    set ut_cold [dict get $cold ut]
    set ispec_pair [dict get $cold ispec_pair_ua]
    set ispec_tail [dict get $cold ispec_tail_ua]
    set ic_pair [inversion [expr {$ramp_end_ua / 2.0}] $ispec_pair $pair_width_um $pair_length_um]
    set source [pair_source $cold $ic_pair]
    set ic_tail [inversion $ramp_end_ua $ispec_tail $tail_width_um $tail_length_um]
    set saturation [saturation_voltage $ut_cold $ic_tail]
    set target [expr {$tail_target_ut * $ut_cold}]
    set ratio_needed [expr {$ramp_end_ua / ($ispec_tail * [ic_for_saturation $ut_cold $target])}]
    set pair_needed [expr {$ramp_end_ua / 2.0 * $pair_length_um / ($ispec_pair * [ic_for_source $cold $target])}]

    line assumed_tail_drain_target $tail_target_ut kT/q
    budget tail_drain_ss_0c [expr {$source * 1e3}] mV >= [expr {$headroom_ut * $ut_cold * 1e3}]
    budget tail_saturation_ss_0c [expr {$saturation * 1e3}] mV <= [expr {$source * 1e3}]
    budget tail_ratio_for_target $ratio_needed "" <= [expr {$tail_width_um / $tail_length_um}]
    budget pair_width_for_target $pair_needed um <= $pair_width_um
}
