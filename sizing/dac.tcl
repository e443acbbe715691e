# Part of sizing/hand_sizing.tcl, which sources it; the report is one.

# CRITICAL-CURRENT DAC
proc sizing::dac {inputs} {
    variable corners
    dict with inputs {}
    # The step is one unit's current through the PMOS mirror and the replica's ratio to the tail.
    # The 15 to 16 carry adds the errors of all 2^bits - 1 units, each taken at the weak-inversion
    # gm/Id of the coldest slow corner, the most that a unit can have.
    heading "CRITICAL-CURRENT DAC"
    set codes [expr {(1 << int($dac_bits)) - 1}]
    set unit_ua [expr {$iref_ua / $dac_ref_units}]
    set gain [expr {$dac_mirror_out / $dac_mirror_diode * $tail_fingers / $replica_tail_fingers}]
    set step_ua [expr {$unit_ua * $gain}]
    set code0_ua [expr {$dac_base_units * $step_ua}]
    set code_top_ua [expr {($dac_base_units + $codes) * $step_ua}]
    set step_pct [expr {100.0 * $step_ua / $icrit_nominal_ua}]
    set sigma_mv [expr {$dac_avt_mv_um / sqrt($dac_unit_w_um * $dac_unit_l_um)}]
    set gmid_most 0.0
    foreach name $corners {
        set corner [corner $inputs $name]
        set gmid_most [expr {max($gmid_most, 1.0 / ([dict get $corner n] * [dict get $corner ut]))}]
    }
    set unit_sigma [expr {$gmid_most * $sigma_mv * 1e-3}]
    set carry_sigma [expr {sqrt($codes) * $unit_sigma}]
    line dac_unit_current $unit_ua uA
    line dac_gain_to_tail $gain ""
    line dac_step $step_ua uA
    line dac_code0 $code0_ua uA
    line dac_code${codes} $code_top_ua uA
    line icrit_nominal $icrit_nominal_ua uA
    budget dac_code0_of_nominal [expr {$code0_ua / $icrit_nominal_ua}] "" <= $limit_dac_code0
    budget dac_step_of_nominal $step_pct % <= $limit_dac_step_pct
    line dac_unit_threshold_sigma $sigma_mv mV
    line dac_unit_current_sigma [expr {100.0 * $unit_sigma}] %
    line dac_carry_sigma_of_step [expr {100.0 * $carry_sigma}] %
    budget dac_step_3sigma_of_nominal [expr {$step_pct * (1.0 + 3.0 * $carry_sigma)}] % <= $limit_dac_step_row_pct
}
