#!/usr/bin/env tclsh

namespace eval sizing {
    variable pi [expr {acos(-1.0)}]
    variable k_over_q 8.617333e-5    ;# V/K

    # Device figures of nfet_01v8_lvt come from the DC sweeps of sizing/lvt_dc.tcl at
    # W = 5 um, L = 0.15 um (pair finger) and W = 10 um, L = 0.35 um (tail finger),
    # run once and copied here. Rerun it and update them when the kit changes.
    variable defaults {
        coil_nh                 18.5
        coil_q                  30
        coil_mhz                403
        band_low_mhz            402
        band_centre_mhz         403.5
        band_high_mhz           405

        swing_mv                200
        kick_mv                 1
        drive_factor            0.92
        ramp_margin             1.15
        gmid_weak               27
        gmid_moderate           20

        bank_loss_fraction      0.10
        bias_resistor_mohm      1.0
        bank_bits               7
        bank_unit_um            7.2
        switch_width_um         95
        mim_window_low          0.80
        mim_window_high         1.20
        wiring_pf               0.10
        pair_ff_per_um          1.1
        extraction_extra_pf     1.5

        fixed_unit_um           27
        fixed_units             4

        ramp_end_ua             340
        ramp_ns                 300
        t_on_ns                 400
        period_ns               1000
        window_ns               1200
        bias_branches_ua        10

        pair_width_um           100
        pair_length_um          0.15
        tail_width_um           320
        tail_length_um          0.35
        headroom_ut             4
        tail_target_ut          4.5

        ss_70c_temp             70
        ss_70c_n                1.546
        ss_70c_ispec_pair_ua    1.645
        ss_70c_ispec_tail_ua    1.176
        ss_70c_vx_mv            -8.9
        ss_70c_ns               1.273
        ss_70c_gds_us           67.4
        ss_0c_temp              0
        ss_0c_n                 1.526
        ss_0c_ispec_pair_ua     1.179
        ss_0c_ispec_tail_ua     0.7994
        ss_0c_vx_mv             -13.62
        ss_0c_ns                1.254
        ss_0c_gds_us            78.3

        tt_switch_ron_kohm_um       5.119
        tt_switch_off_ff_per_um     0.4844
        ss_70c_switch_ron_kohm_um   13.76
        ss_70c_switch_off_ff_per_um 0.5312
        ss_0c_switch_ron_kohm_um    17.96
        ss_0c_switch_off_ff_per_um  0.5241
        ff_0c_switch_ron_kohm_um    2.302
        ff_0c_switch_off_ff_per_um  0.4406

        iref_ua                 1.0
        icrit_nominal_ua        145
        dac_avt_mv_um           5.456
        dac_unit_w_um           2
        dac_unit_l_um           16
        dac_ref_units           8
        dac_base_units          22
        dac_bits                5
        dac_mirror_diode        24
        dac_mirror_out          38
        dac_mirror_gen          26
        precharge_code          15
        tail_fingers            48
        replica_tail_fingers    2
        limit_dac_code0         0.7
        limit_dac_step_pct      3.5
        limit_dac_step_row_pct  5

        limit_spread_pct        20
        limit_bank_step_mhz     1.5
        limit_startup_ns        400
        limit_average_ua        125
        limit_gmid              20

        tt_vdd                  0.75
        tt_vd_mv                504.8
        tt_vpre_mv              580
        tt_vg_charge_fc         441.1
        tt_cg_charge_fc         462.3
        tt_diode_gm_us          206.4
        ss_70c_vdd              0.70
        ss_70c_vd_mv            502.9
        ss_70c_vpre_mv          576.9
        ss_70c_vg_charge_fc     444.1
        ss_70c_cg_charge_fc     442.5
        ss_70c_diode_gm_us      183.1
        ss_0c_vdd               0.70
        ss_0c_vd_mv             552.8
        ss_0c_vpre_mv           628.9
        ss_0c_vg_charge_fc      461.2
        ss_0c_cg_charge_fc      474.7
        ss_0c_diode_gm_us       216.8
        ff_0c_vdd               0.80
        ff_0c_vd_mv             496.9
        ff_0c_vpre_mv           571.2
        ff_0c_vg_charge_fc      435.9
        ff_0c_cg_charge_fc      459.9
        ff_0c_diode_gm_us       224.8
        cg_fingers              24
        cg_length_um            4
        divider_r1_um           144
        divider_r2_um           940
        cg_fingers_characterised        24
        cg_length_characterised_um      4
        divider_r1_characterised_um     144
        divider_r2_characterised_um     940
        limit_landing_low_mv    -5
        limit_landing_high_mv   10
        limit_residual_ns       45
        limit_vpre_margin_mv    70
    }

    variable corners {ss_70c ss_0c}

    # dac_avt_mv_um is the kit's threshold mismatch of nfet_01v8_lvt (sw_mm_vth0 in
    # models_global.spice of the combined models), copied here. icrit_nominal_ua is read from
    # benches/icrit_nominal.inc, the tt figure of the extracted netlist.

    # Bank corners with the MiM corner each is paired with
    variable bank_corners {tt typical ss_70c high ss_0c typical ff_0c low}

    # The C_G figures (V_d, V_pre, the charges of VG and C_G, the diode's g_m) come from one run of
    # sizing/precharge_op.tcl on the schematic at DAC code 15 and CG = 3, copied here with the C_G
    # and divider sizes they were taken at. The landing and the residual are judged at the sign-off
    # corners, the V_pre margin at the coldest slow one. That margin is the drain voltage of the
    # generator's PMOS (XPG) and its switch; at 3 kT/q (71 mV at 0 C) XPG, in weak inversion, keeps
    # 95% of its current, so V_pre still follows the divider rather than the supply.
    variable precharge_corners {tt ss_70c ss_0c ff_0c}
    variable precharge_judged {ss_70c ff_0c}
}

# KIT PARAMETER FILES

# Strict SPICE number with an optional scale suffix
proc sizing::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|mil|[tgkmunpfa])?$} \
            $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

proc sizing::read_deck {path} {
    if {![file isfile $path]} { error "kit file not found: $path" }
    if {[catch {open $path r} handle]} { error "cannot read kit file $path: $handle" }
    set text [read $handle]
    close $handle

    set statements {}
    foreach line [split $text \n] {
        regsub {;.*$|\s\$ .*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $statements] > 0} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }

    set params {}
    set includes {}
    foreach statement $statements {
        set keyword [string tolower [lindex [split $statement] 0]]
        if {$keyword eq ".param"} {
            set body [string range $statement 6 end]
            foreach {- name value} [regexp -all -inline \
                    {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|\{[^\}]*\}|"[^"]*"|[^\s=]+)} $body] {
                dict set params [string tolower $name] $value
            }
        } elseif {$keyword eq ".include" || $keyword eq ".inc"} {
            lappend includes [string trim [lindex $statement 1] {"'}]
        }
    }
    return [dict create path $path params $params includes $includes]
}

proc sizing::deck {path} {
    variable deck_cache
    if {![info exists deck_cache($path)]} {
        set deck_cache($path) [read_deck $path]
    }
    return $deck_cache($path)
}

proc sizing::deck_value {path name} {
    set params [dict get [deck $path] params]
    if {![dict exists $params $name]} {
        error "parameter $name not found in $path"
    }
    set raw [dict get $params $name]
    if {[catch {number $raw} value]} {
        error "parameter $name in $path is not a number: '$raw'"
    }
    return $value
}

# File first, then its includes in order
proc sizing::included_value {path name} {
    set params [dict get [deck $path] params]
    if {[dict exists $params $name]} { return [deck_value $path $name] }
    foreach include [dict get [deck $path] includes] {
        set target [file normalize [file join [file dirname $path] $include]]
        if {![file isfile $target]} continue
        if {[dict exists [dict get [deck $target] params] $name]} {
            return [deck_value $target $name]
        }
    }
    error "parameter $name not found in $path or the files it includes"
}

proc sizing::mim_model_path {kit} {
    return [file normalize [file join $kit .. .. libs.ref sky130_fd_pr spice \
        sky130_fd_pr__cap_mim_m3_1.model.spice]]
}

# The capacitance below is computed here in closed form, so the kit subcircuit must still use exactly
# these expressions. A changed model stops the script instead of giving stale figures.
proc sizing::check_mim_model {kit} {
    set path [mim_model_path $kit]
    set params [dict get [deck $path] params]
    set expected {
        wc     'w+m3_dw*1e6+tol_m3*1e6'
        lc     'l+m3_dw*1e6+tol_m3*1e6'
        carea  'camimc*(wc)*(lc)'
        cperim 'cpmimc*((wc)+(lc))*2'
    }
    foreach {name form} $expected {
        if {![dict exists $params $name]} {
            error "MiM model $path has no $name expression"
        }
        if {[string map {" " ""} [dict get $params $name]] ne $form} {
            error "MiM model $path: $name is '[dict get $params $name]', expected $form"
        }
    }
}

# Corner terms, converted to um and fF
proc sizing::mim_terms {kit res cap} {
    set base [file join $kit r+c res_${res}__cap_${cap}]
    set plain [file normalize $base.spice]
    set linear [file normalize ${base}__lin.spice]
    return [dict create \
        corner res_${res}__cap_${cap} \
        area   [expr {[deck_value $linear camimc] * 1e15}] \
        edge   [expr {[deck_value $linear cpmimc] * 1e15}] \
        tol    [expr {[deck_value $plain tol_m3] * 1e6}] \
        dw     [expr {[included_value $plain m3_dw] * 1e6}]]
}

proc sizing::mim_unit {terms side} {
    set drawn [expr {$side + [dict get $terms dw] + [dict get $terms tol]}]
    return [expr {[dict get $terms area] * $drawn * $drawn + [dict get $terms edge] * 4.0 * $drawn}]
}

# Square unit side for a capacitance in fF
proc sizing::mim_side {terms capacitance} {
    set area [dict get $terms area]
    set edge [dict get $terms edge]
    set drawn [expr {(-4.0 * $edge + sqrt(16.0 * $edge * $edge + 4.0 * $area * $capacitance)) / (2.0 * $area)}]
    return [expr {$drawn - [dict get $terms dw] - [dict get $terms tol]}]
}

# Pairs are {label value ...} and a tie keeps the first
proc sizing::greatest {pairs} {
    set best {}
    foreach {label value} $pairs {
        if {![string is double -strict $value]} { error "$label has no number: '$value'" }
        if {$best eq "" || $value > [lindex $best 1]} { set best [list $label $value] }
    }
    if {$best eq ""} { error "nothing to choose from" }
    return $best
}

proc sizing::least {pairs} {
    set negated {}
    foreach {label value} $pairs {
        if {![string is double -strict $value]} { error "$label has no number: '$value'" }
        lappend negated $label [expr {-$value}]
    }
    lassign [greatest $negated] label value
    return [list $label [expr {-$value}]]
}

# Typical and the extreme of each cap corner
proc sizing::mim_corners {kit side} {
    set typical [mim_terms $kit typical typical]
    set highs {}
    set lows {}
    set terms [dict create typical $typical]
    foreach res {high low} {
        set high [mim_terms $kit $res high]
        set low [mim_terms $kit $res low]
        dict set terms [dict get $high corner] $high
        dict set terms [dict get $low corner] $low
        lappend highs [dict get $high corner] [mim_unit $high $side]
        lappend lows [dict get $low corner] [mim_unit $low $side]
    }
    set high [lindex [greatest $highs] 0]
    set low [lindex [least $lows] 0]
    return [dict create typical $typical high [dict get $terms $high] low [dict get $terms $low]]
}

# TANK

proc sizing::omega {mhz} {
    variable pi
    return [expr {2.0 * $pi * $mhz * 1e6}]
}

proc sizing::tank_pf {mhz nh} {
    return [expr {1e12 / ([omega $mhz] ** 2 * $nh * 1e-9)}]
}

proc sizing::resonance_mhz {pf nh} {
    variable pi
    return [expr {1e-6 / (2.0 * $pi * sqrt($pf * 1e-12 * $nh * 1e-9))}]
}

# DEVICES

proc sizing::thermal_voltage {celsius} {
    variable k_over_q
    return [expr {$k_over_q * ($celsius + 273.15)}]
}

proc sizing::corner {inputs name} {
    set result [dict create name $name]
    foreach key {temp n ispec_pair_ua ispec_tail_ua vx_mv ns gds_us} {
        dict set result $key [dict get $inputs ${name}_$key]
    }
    dict set result ut [thermal_voltage [dict get $result temp]]
    return $result
}

# EKV gm/Id in saturation
proc sizing::gmid {n ut ic} {
    return [expr {2.0 / ($n * $ut * (1.0 + sqrt(1.0 + 4.0 * $ic)))}]
}

proc sizing::inversion {current_ua ispec_ua width length} {
    return [expr {$current_ua / ($ispec_ua * $width / $length)}]
}

# Largest IC for a wanted gm/Id
proc sizing::ic_for_gmid {n ut target} {
    set root [expr {2.0 / ($target * $n * $ut) - 1.0}]
    if {$root <= 1.0} { return 0.0 }
    return [expr {($root * $root - 1.0) / 4.0}]
}

# EKV gate voltage from IC = 1, in n kT/q
proc sizing::ekv_voltage {ic} {
    set root [expr {sqrt(1.0 + 4.0 * $ic)}]
    return [expr {$root - 2.0 + log(($root - 1.0) / 2.0) - (sqrt(5.0) - 2.0 + log((sqrt(5.0) - 1.0) / 2.0))}]
}

# Pair source with gate and drain at VDD
proc sizing::pair_source {corner ic} {
    set vx [expr {[dict get $corner vx_mv] * 1e-3}]
    return [expr {$vx - [dict get $corner ns] * [dict get $corner ut] * [ekv_voltage $ic]}]
}

proc sizing::ic_for_source {corner vs} {
    set low 1e-12
    set high 1e6
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[pair_source $corner $middle] > $vs} { set low $middle } else { set high $middle }
    }
    return [expr {sqrt($low * $high)}]
}

proc sizing::saturation_voltage {ut ic} {
    return [expr {2.0 * $ut * sqrt($ic + 0.25) + 3.0 * $ut}]
}

proc sizing::ic_for_saturation {ut vds} {
    set root [expr {($vds - 3.0 * $ut) / (2.0 * $ut)}]
    if {$root <= 0.5} { return 0.0 }
    return [expr {$root * $root - 0.25}]
}

# Pair device gm (S) at a tail current (uA)
proc sizing::pair_gm {corner tail_ua width length} {
    set drain [expr {$tail_ua / 2.0}]
    set ic [inversion $drain [dict get $corner ispec_pair_ua] $width $length]
    return [expr {$drain * 1e-6 * [gmid [dict get $corner n] [dict get $corner ut] $ic]}]
}

# Tail current (uA) for a pair device gm
proc sizing::critical_current {corner gm width length} {
    set low 0.0
    set high 1.0
    while {[pair_gm $corner $high $width $length] < $gm} {
        set high [expr {$high * 2.0}]
        if {$high > 1e6} { error "no tail current reaches gm = $gm S" }
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[pair_gm $corner $middle $width $length] < $gm} { set low $middle } else { set high $middle }
    }
    return [expr {($low + $high) / 2.0}]
}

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

# BANK LOSS

# Worst-code loss, each bit on or off
proc sizing::bank_loss {bits omega lsb_f lsb_ohm bias_ohm} {
    set total 0.0
    for {set bit 0} {$bit < $bits} {incr bit} {
        set switch [expr {(2 ** $bit) * $omega * $omega * $lsb_f * $lsb_f * $lsb_ohm}]
        set bias [expr {1.0 / (2.0 * $bias_ohm)}]
        set total [expr {$total + max($switch, $bias)}]
    }
    return $total
}

proc sizing::lsb_resistance {bits omega lsb_f bias_ohm allowed} {
    if {[bank_loss $bits $omega $lsb_f 0.0 $bias_ohm] >= $allowed} { return 0.0 }
    set low 0.0
    set high 1e6
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[bank_loss $bits $omega $lsb_f $middle $bias_ohm] > $allowed} { set high $middle } else { set low $middle }
    }
    return $low
}

# Differential unit of the bank: on, the series pair of MiM units; off, the same pair with the
# switch's node capacitance between the bottom plates, half of each side in series.
proc sizing::bank_unit {unit_ff width ron_kohm_um off_ff_per_um} {
    set middle [expr {$off_ff_per_um * $width / 2.0}]
    return [dict create on [expr {$unit_ff / 2.0}] off [series_off $unit_ff $middle] middle $middle \
        ohm [expr {$ron_kohm_um * 1e3 / $width}]]
}

proc sizing::series_off {unit_ff middle_ff} {
    return [expr {1.0 / (2.0 / $unit_ff + 1.0 / $middle_ff)}]
}

# Loss at one code, each bit on or off
proc sizing::code_loss {code bits omega lsb_f lsb_ohm bias_ohm} {
    set total 0.0
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {($code >> $bit) & 1} {
            set total [expr {$total + (2 ** $bit) * $omega * $omega * $lsb_f * $lsb_f * $lsb_ohm}]
        } else {
            set total [expr {$total + 1.0 / (2.0 * $bias_ohm)}]
        }
    }
    return $total
}

# Code whose capacitance base + code x step lies nearest the target, inside 0 to last
proc sizing::nearest_code {target base step last} {
    if {$step <= 0} { error "bank step $step pF is not positive" }
    set code [expr {round(($target - $base) / $step)}]
    return [expr {max(0, min($last, $code))}]
}

# REPORT

proc sizing::verdict {value op limit} {
    if {![string is double -strict $value] || ![string is double -strict $limit]} {
        error "cannot judge '$value' $op '$limit'"
    }
    switch -- $op {
        <= { set held [expr {$value <= $limit}] }
        >= { set held [expr {$value >= $limit}] }
        default { error "unknown comparison $op" }
    }
    return [expr {$held ? "pass" : "miss"}]
}

proc sizing::show {value} {
    if {[string is double -strict $value] && ($value == Inf || $value == -Inf)} { return inf }
    return [format %.4g $value]
}

proc sizing::line {name value unit} {
    variable lines
    lappend lines [string trimright "$name = [show $value] $unit"]
}

proc sizing::budget {name value unit op limit} {
    variable lines
    set text [string trimright "$name = [show $value] $unit"]
    lappend lines "$text $op [show $limit] [verdict $value $op $limit]"
}

proc sizing::note {name text} {
    variable lines
    lappend lines "$name = $text"
}

proc sizing::heading {text} {
    variable lines
    lappend lines "# $text"
}

proc sizing::run {kit overrides} {
    variable defaults
    variable corners
    variable bank_corners
    variable pi
    variable lines {}

    set inputs $defaults
    dict for {name value} $overrides {
        if {![dict exists $inputs $name]} { error "unknown input $name" }
        if {![string is double -strict $value]} { error "input $name is not a number: '$value'" }
        dict set inputs $name $value
    }
    dict for {name value} $inputs {
        dict set inputs $name [expr {double($value)}]
    }
    foreach name {bank_bits fixed_units dac_ref_units dac_base_units dac_bits dac_mirror_diode dac_mirror_out dac_mirror_gen
            tail_fingers replica_tail_fingers cg_fingers cg_fingers_characterised} {
        if {![dict exists $inputs $name]} { error "no stated input $name" }
        set value [dict get $inputs $name]
        if {$value < 1 || $value != floor($value)} { error "input $name must be a whole number, got $value" }
    }
    dict with inputs {}
    set parasitic_pf [expr {$wiring_pf + $pair_ff_per_um * $pair_width_um * 1e-3}]

    # KIT TERMS
    if {![file isdirectory $kit]} { error "kit directory not found: $kit" }
    check_mim_model $kit
    set bank_mim [mim_corners $kit $bank_unit_um]
    set fixed_mim [mim_corners $kit $fixed_unit_um]

    # HAND NUMBERS
    set inductance [expr {$coil_nh * 1e-9}]
    set c_low [tank_pf $band_low_mhz $coil_nh]
    set c_centre [tank_pf $band_centre_mhz $coil_nh]
    set c_high [tank_pf $band_high_mhz $coil_nh]
    set reactance [expr {[omega $coil_mhz] * $inductance}]
    set r_parallel [expr {$coil_q * $reactance}]
    set r_series [expr {$reactance / $coil_q / 2.0}]
    set gm_critical [expr {2.0 / $r_parallel}]
    set amplitude [expr {$swing_mv * 1e-3}]
    set i_full [expr {$amplitude / (2.0 / $pi * $r_parallel) * 1e6}]
    set decay [expr {2.0 * $r_parallel * $c_centre * 1e-12 * 1e9}]

    heading "HAND NUMBERS"
    line tank_capacitance_402mhz $c_low pF
    line tank_capacitance_403p5mhz $c_centre pF
    line tank_capacitance_405mhz $c_high pF
    line coil_reactance $reactance ohm
    line parallel_resistance $r_parallel ohm
    line series_resistance_per_half $r_series ohm
    line critical_gm_per_device [expr {$gm_critical * 1e3}] mS
    line icrit_gmid_[show $gmid_weak] [expr {2.0 * $gm_critical / $gmid_weak * 1e6}] uA
    line icrit_gmid_[show $gmid_moderate] [expr {2.0 * $gm_critical / $gmid_moderate * 1e6}] uA
    line tail_full_switching $i_full uA
    line tail_weak_inversion [expr {$i_full / $drive_factor}] uA
    line decay_time_constant $decay ns

    # BANK SIZE
    set bits [expr {int($bank_bits)}]
    set steps [expr {2 ** $bits - 1}]
    set unit_typical [mim_unit [dict get $bank_mim typical] $bank_unit_um]
    set unit_high [mim_unit [dict get $bank_mim high] $bank_unit_um]
    set unit_low [mim_unit [dict get $bank_mim low] $bank_unit_um]
    set scale_high [expr {$unit_high / $unit_typical}]
    set scale_low [expr {$unit_low / $unit_typical}]
    set lsb_on [expr {$unit_typical / 2.0 * 1e-3}]
    set bank_on [expr {$steps * $lsb_on}]
    set units [dict create typical $unit_typical high $unit_high low $unit_low]

    set fixed_unit [mim_unit [dict get $fixed_mim typical] $fixed_unit_um]
    set fixed_typical [expr {$fixed_units * $fixed_unit * 1e-3}]
    set fixed_high [expr {$fixed_units * [mim_unit [dict get $fixed_mim high] $fixed_unit_um] * 1e-3}]
    set fixed_low [expr {$fixed_units * [mim_unit [dict get $fixed_mim low] $fixed_unit_um] * 1e-3}]
    set fixed [dict create typical $fixed_typical high $fixed_high low $fixed_low]

    # One unit per bank corner: its MiM corner, the switch's on resistance and off capacitance there
    set bank {}
    dict for {name mim} $bank_corners {
        set unit [bank_unit [dict get $units $mim] $switch_width_um \
            [dict get $inputs ${name}_switch_ron_kohm_um] [dict get $inputs ${name}_switch_off_ff_per_um]]
        dict set unit mim $mim
        dict set unit fixed [dict get $fixed $mim]
        dict set bank $name $unit
    }

    # LOSS BUDGET
    set g_coil [expr {1.0 / $r_parallel}]
    set g_allowed [expr {$bank_loss_fraction * $g_coil}]
    set lsb_high_f [expr {$lsb_on * $scale_high * 1e-12}]
    set bias_ohm [expr {$bias_resistor_mohm * 1e6}]
    set w_top [omega $band_high_mhz]
    set lsb_ohm [lsb_resistance $bank_bits $w_top $lsb_high_f $bias_ohm $g_allowed]
    set r_effective [expr {1.0 / ($g_coil + $g_allowed)}]
    set gm_effective [expr {2.0 / $r_effective}]

    heading "LOSS BUDGET"
    line coil_conductance [expr {$g_coil * 1e6}] uS
    line bank_conductance_allowed [expr {$g_allowed * 1e6}] uS
    line bank_bias_resistor_loss [expr {$bits / (2.0 * $bias_ohm) * 1e6}] uS
    line switch_lsb_resistance_max $lsb_ohm ohm
    line parallel_resistance_with_bank $r_effective ohm
    line icrit_with_bank_gmid_[show $gmid_weak] [expr {2.0 * $gm_effective / $gmid_weak * 1e6}] uA
    line icrit_with_bank_gmid_[show $gmid_moderate] [expr {2.0 * $gm_effective / $gmid_moderate * 1e6}] uA

    # BANK RANGE
    set parasitic_extracted [expr {$parasitic_pf + $extraction_extra_pf}]
    set needed_on [expr {($c_low - $parasitic_pf) / $mim_window_low - $fixed_typical}]

    # The window's all-off end takes the largest switch capacitance of any corner.
    set middles {}
    dict for {name unit} $bank {
        lappend middles $name [dict get $unit middle]
    }
    lassign [greatest $middles] middle_corner middle_worst
    set window_unit [expr {$mim_window_high * $unit_typical}]
    set window_off [expr {$steps * [series_off $window_unit $middle_worst] * 1e-3}]
    set window_total [expr {$parasitic_extracted + $mim_window_high * $fixed_typical + $window_off}]
    set nominal_range [expr {$bank_on - $steps * [dict get $bank tt off] * 1e-3}]
    set nominal_step [expr {[resonance_mhz $c_centre $coil_nh] \
        - [resonance_mhz [expr {$c_centre + $nominal_range / $steps}] $coil_nh]}]

    heading "BANK RANGE"
    line assumed_wiring $wiring_pf pF
    line assumed_pair_capacitance $pair_ff_per_um fF/um
    line assumed_extraction_extra $extraction_extra_pf pF
    line tank_parasitic $parasitic_pf pF
    line tank_parasitic_extracted $parasitic_extracted pF
    line bank_unit_side $bank_unit_um um
    line bank_unit_typical $unit_typical fF
    line bank_unit_high $unit_high fF
    note bank_unit_high_corner [dict get $bank_mim high corner]
    line bank_unit_low $unit_low fF
    note bank_unit_low_corner [dict get $bank_mim low corner]
    budget bank_unit_spread_high [expr {($scale_high - 1.0) * 100}] % <= $limit_spread_pct
    budget bank_unit_spread_low [expr {($scale_low - 1.0) * 100}] % >= [expr {-$limit_spread_pct}]
    line switch_width_per_unit $switch_width_um um
    line bank_on_capacitance $bank_on pF
    dict for {name unit} $bank {
        set off [expr {$steps * [dict get $unit off] * 1e-3}]
        line bank_off_capacitance_$name $off pF
        line bank_off_fraction_$name [expr {[dict get $unit off] / [dict get $unit on]}] ""
    }
    budget bank_on_capacitance_needed $needed_on pF <= $bank_on
    note window_switch_corner $middle_corner
    budget window_all_off_frequency [resonance_mhz $window_total $coil_nh] MHz >= $band_high_mhz
    line bank_step_nominal $nominal_step MHz

    # Worst in-band step, at 405 MHz or at the all-off end where that is lower
    set corner_steps {}
    dict for {name unit} $bank {
        set all_off [expr {$parasitic_pf + [dict get $unit fixed] + $steps * [dict get $unit off] * 1e-3}]
        set start [expr {max($all_off, $c_high)}]
        set step_f [expr {([dict get $unit on] - [dict get $unit off]) * 1e-3}]
        lappend corner_steps $name [expr {[resonance_mhz $start $coil_nh] \
            - [resonance_mhz [expr {$start + $step_f}] $coil_nh]}]
    }
    lassign [greatest $corner_steps] step_corner worst_step
    note bank_step_worst_corner $step_corner
    budget bank_step_worst $worst_step MHz <= $limit_bank_step_mhz

    # FIXED TANK
    # The all-off end is worst with the extracted parasitic at high MiM, the all-on end with
    # the schematic's at low MiM.
    set high_unit [dict get $bank ss_70c]
    set low_unit [dict get $bank ff_0c]
    set off_high [expr {$parasitic_extracted + $fixed_high + $steps * [dict get $high_unit off] * 1e-3}]
    set bank_on_low [expr {$steps * [dict get $low_unit on] * 1e-3}]
    set on_low [expr {$parasitic_pf + $fixed_low + $bank_on_low}]
    set fixed_scale_high [expr {$fixed_high / $fixed_typical}]
    set fixed_scale_low [expr {$fixed_low / $fixed_typical}]
    set fixed_max [expr {($c_high - $off_high + $fixed_high) / $fixed_scale_high}]
    set fixed_min [expr {($c_low - $on_low + $fixed_low) / $fixed_scale_low}]
    set fixed_centre [expr {($fixed_max + $fixed_min) / 2.0}]
    set side_centre [mim_side [dict get $fixed_mim typical] [expr {$fixed_centre / $fixed_units * 1e3}]]

    heading "FIXED TANK"
    line fixed_unit_side $fixed_unit_um um
    line fixed_units $fixed_units ""
    line fixed_typical $fixed_typical pF
    line fixed_high $fixed_high pF
    note fixed_high_corner [dict get $fixed_mim high corner]
    line fixed_low $fixed_low pF
    note fixed_low_corner [dict get $fixed_mim low corner]
    budget all_off_cap_high_frequency [resonance_mhz $off_high $coil_nh] MHz >= $band_high_mhz
    budget all_on_cap_low_frequency [resonance_mhz $on_low $coil_nh] MHz <= $band_low_mhz
    line fixed_allowed_min $fixed_min pF
    line fixed_allowed_max $fixed_max pF
    line fixed_unit_side_centred $side_centre um

    # BANK LOSS
    # Worst code at 405 MHz, and the code nearest 403.5 MHz with the extracted parasitic.
    heading "BANK LOSS"
    set w_centre [omega $band_centre_mhz]
    dict for {name unit} $bank {
        set lsb_f [expr {[dict get $unit on] * 1e-15}]
        set ohm [dict get $unit ohm]
        line switch_lsb_resistance_$name $ohm ohm
        budget bank_loss_worst_code_$name [expr {[bank_loss $bits $w_top $lsb_f $ohm $bias_ohm] * 1e6}] uS \
            <= [expr {$g_allowed * 1e6}]
        set base [expr {$parasitic_extracted + [dict get $unit fixed] + $steps * [dict get $unit off] * 1e-3}]
        set code [nearest_code $c_centre $base [expr {([dict get $unit on] - [dict get $unit off]) * 1e-3}] $steps]
        line bank_code_$name $code ""
        budget bank_loss_tuned_code_$name [expr {[code_loss $code $bits $w_centre $lsb_f $ohm $bias_ohm] * 1e6}] uS \
            <= [expr {$g_allowed * 1e6}]
    }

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


    # CRITICAL-CURRENT DAC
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

    precharge $inputs
    replica_ratio $inputs
    return $lines
}

# C_G PRE-CHARGE
# Charge sharing between C_G at V_pre and VG at 0, each with its effective capacitance: the charge it
# takes or gives between its start and V_d, over that span. The landing is then V_d plus the
# difference of the two charges over the sum of the capacitances, and the diode removes the rest with
# (C_G + C_VG) / g_m.
proc sizing::landing {vd_mv vpre_mv vg_charge_fc cg_charge_fc} {
    if {$vd_mv <= 0 || $vpre_mv <= $vd_mv} { error "V_pre $vpre_mv mV must lie above V_d $vd_mv mV, above 0" }
    set vg_pf [expr {$vg_charge_fc / $vd_mv}]
    set cg_pf [expr {$cg_charge_fc / ($vpre_mv - $vd_mv)}]
    set landing [expr {$cg_pf * $vpre_mv / ($cg_pf + $vg_pf)}]
    return [dict create vg_pf $vg_pf cg_pf $cg_pf landing_mv $landing error_mv [expr {$landing - $vd_mv}]]
}

# VG SETTLING
# VG charged by the diode's current I from the PMOS output while the replica diode takes
# I exp(x), x = (V - V_d) / (n U_T): C dV/dt = I (1 - exp(x)). With tau0 = C n U_T / I = C / g_m,
# dx/dt = (1 - exp(x)) / tau0, whose integral is F(x) = x - ln|1 - exp(x)|. The tail current
# (K times the replica's) lies within 10% of I_crit once exp(x) is inside 0.9 to 1.1. Returns ns
# for C in pF and g_m in uS, from x0 (0 when x0 is already inside the band).
proc sizing::vg_settle_ns {c_pf gm_us x0} {
    if {$c_pf <= 0 || $gm_us <= 0} { error "vg_settle_ns needs a positive C and g_m, got $c_pf pF and $gm_us uS" }
    set tau [expr {$c_pf / $gm_us * 1e3}]
    set ratio [expr {exp($x0)}]
    if {$ratio >= 0.9 && $ratio <= 1.1} { return 0.0 }
    set x1 [expr {$ratio < 1.0 ? log(0.9) : log(1.1)}]
    set f0 [expr {$x0 - log(abs(1.0 - $ratio))}]
    set f1 [expr {$x1 - log(abs(1.0 - exp($x1)))}]
    return [expr {$tau * ($f1 - $f0)}]
}

# REPLICA RATIO K
# The tail mirrors the replica diode K : 1, so the diode, the DAC and the V_pre generator carry
# I_crit / K and its mirrors, and the diode's g_m falls with K. For each whole replica (K
# dividing the tail's fingers) this prints the standing current, running and quenched, and the
# residual time constant (C_G + C_VG) / g_m and the settling with and without C_G from the moment
# VG is released (the edge's gate delay comes on top; the settle bench measures from the quench
# edge). I_crit is the nominal figure at every
# corner. n U_T comes from the characterised g_m at the diode's current at precharge_code, and
# C_VG and C_G from the characterised charges; the replica's own gate, 1/K of the tail's, is left
# out of C_VG.
proc sizing::replica_ratio {inputs} {
    variable precharge_corners
    dict with inputs {}
    set drawn_k [expr {$tail_fingers / $replica_tail_fingers}]
    set mirror [expr {$dac_mirror_out / $dac_mirror_diode}]
    set char_ua [expr {($dac_base_units + $precharge_code) / $dac_ref_units * $iref_ua * $mirror}]
    heading "REPLICA RATIO K"
    line replica_ratio_drawn $drawn_k ""
    line diode_current_characterised $char_ua uA
    foreach corner {tt ss_0c} {
        if {$corner ni $precharge_corners} { error "no precharge corner $corner" }
        set vd [dict get $inputs ${corner}_vd_mv]
        set shared [landing $vd [dict get $inputs ${corner}_vpre_mv] \
            [dict get $inputs ${corner}_vg_charge_fc] [dict get $inputs ${corner}_cg_charge_fc]]
        set nut_${corner} [expr {$char_ua / [dict get $inputs ${corner}_diode_gm_us] * 1e3}]
        line diode_nut_$corner [set nut_${corner}] mV
        set shared_${corner} $shared
    }
    for {set replica 1} {$replica <= $tail_fingers} {incr replica} {
        if {int($tail_fingers) % $replica} continue
        set k [expr {int($tail_fingers) / $replica}]
        if {$k < 4} continue
        set diode [expr {$icrit_nominal_ua / $k}]
        set dac [expr {$diode / $mirror}]
        set generator [expr {$dac * $dac_mirror_gen / $dac_mirror_diode}]
        set running [expr {$iref_ua + $dac + $diode}]
        set quenched [expr {$iref_ua + $dac + $generator}]
        set average [expr {($running * $t_on_ns + $quenched * ($period_ns - $t_on_ns)) / $period_ns}]
        set tag k[show $k][expr {$k == $drawn_k ? "_drawn" : ""}]
        line ${tag}_diode_current $diode uA
        line ${tag}_standing_running $running uA
        line ${tag}_standing_quenched $quenched uA
        line ${tag}_standing_average $average uA
        foreach corner {tt ss_0c} {
            set shared [set shared_${corner}]
            set nut [set nut_${corner}]
            set gm [expr {$diode / $nut * 1e3}]
            set vg_pf [dict get $shared vg_pf]
            set with [vg_settle_ns [expr {$vg_pf + [dict get $shared cg_pf]}] $gm [expr {[dict get $shared error_mv] / $nut}]]
            set without [vg_settle_ns $vg_pf $gm [expr {-[dict get $inputs ${corner}_vd_mv] / $nut}]]
            line ${tag}_residual_time_constant_$corner [expr {($vg_pf + [dict get $shared cg_pf]) / $gm * 1e3}] ns
            line ${tag}_settle_cg_$corner $with ns
            line ${tag}_settle_nocg_$corner $without ns
        }
    }
}

proc sizing::precharge {inputs} {
    variable precharge_corners
    variable precharge_judged
    set names {cg_fingers cg_length_um divider_r1_um divider_r2_um cg_fingers_characterised
        cg_length_characterised_um divider_r1_characterised_um divider_r2_characterised_um
        limit_landing_low_mv limit_landing_high_mv limit_residual_ns limit_vpre_margin_mv}
    foreach corner $precharge_corners {
        foreach key {vdd vd_mv vpre_mv vg_charge_fc cg_charge_fc diode_gm_us} { lappend names ${corner}_$key }
    }
    foreach name $names {
        if {![dict exists $inputs $name]} { error "no stated input $name" }
    }

    # The charges hold for the C_G and divider they were taken at only.
    foreach {drawn characterised} {cg_fingers cg_fingers_characterised cg_length_um cg_length_characterised_um
            divider_r1_um divider_r1_characterised_um divider_r2_um divider_r2_characterised_um} {
        if {[dict get $inputs $drawn] != [dict get $inputs $characterised]} {
            error "$drawn is [show [dict get $inputs $drawn]] but the C_G charges were taken at\
                [show [dict get $inputs $characterised]]: rerun sizing/precharge_op.tcl"
        }
    }
    dict with inputs {}
    set ratio [expr {($divider_r1_um + $divider_r2_um) / $divider_r2_um}]

    heading "C_G PRE-CHARGE"
    line cg_fingers $cg_fingers ""
    line cg_length $cg_length_um um
    line divider_r1 $divider_r1_um um
    line divider_r2 $divider_r2_um um
    line divider_ratio $ratio ""
    foreach corner $precharge_corners {
        set vd [dict get $inputs ${corner}_vd_mv]
        set vpre [dict get $inputs ${corner}_vpre_mv]
        set gm [dict get $inputs ${corner}_diode_gm_us]
        if {$gm <= 0} { error "${corner}_diode_gm_us must be positive, got $gm" }
        set shared [landing $vd $vpre [dict get $inputs ${corner}_vg_charge_fc] [dict get $inputs ${corner}_cg_charge_fc]]
        set residual [expr {([dict get $shared cg_pf] + [dict get $shared vg_pf]) / $gm * 1e3}]
        set margin [expr {[dict get $inputs ${corner}_vdd] * 1e3 - $vpre}]
        set offset [dict get $shared error_mv]

        line vd_$corner $vd mV
        line vpre_$corner $vpre mV
        line tap_offset_$corner [expr {$vpre / $ratio - $vd}] mV
        line vg_capacitance_$corner [dict get $shared vg_pf] pF
        line cg_capacitance_$corner [dict get $shared cg_pf] pF
        line landing_voltage_$corner [dict get $shared landing_mv] mV
        if {$corner in $precharge_judged} {
            budget landing_error_low_$corner $offset mV >= $limit_landing_low_mv
            budget landing_error_high_$corner $offset mV <= $limit_landing_high_mv
            budget residual_time_constant_$corner $residual ns <= $limit_residual_ns
        } else {
            line landing_error_$corner $offset mV
            line residual_time_constant_$corner $residual ns
        }
        if {$corner eq "ss_0c"} {
            budget vpre_margin_$corner $margin mV >= $limit_vpre_margin_mv
        } else {
            line vpre_margin_$corner $margin mV
        }
    }
}

# DRAWN SIZES
# The sizes the layout draws come from layout/sizes.tcl, read in a child interpreter.
proc sizing::drawn {path} {
    if {![file isfile $path]} { error "sizes file not found: $path" }
    set child [interp create -safe]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {$child eval $text} message]} {
        interp delete $child
        error "cannot read sizes file $path: $message"
    }
    set drawn {}
    foreach {variable keys} {pair {w l nf units} tail {w l nf} tank_unit {w l} tank_pattern {}
            bank {unit bits finger fingers bias} dac {w l ref base bits} pmirror {diode out gen}
            replica {tail_nf} precharge {cap_hi cap_lo cap_l r1 r2}} {
        if {[catch {$child eval [list set sizes::$variable]} value]} {
            interp delete $child
            error "sizes file $path has no sizes::$variable"
        }
        foreach key $keys {
            if {![dict exists $value $key] || ![string is double -strict [dict get $value $key]]} {
                interp delete $child
                error "sizes::$variable in $path has no numeric $key"
            }
        }
        set $variable $value
    }
    interp delete $child
    dict set drawn pair_width_um [expr {[dict get $pair w] * [dict get $pair nf] * [dict get $pair units]}]
    dict set drawn pair_length_um [dict get $pair l]
    dict set drawn tail_width_um [expr {[dict get $tail w] * [dict get $tail nf]}]
    dict set drawn tail_length_um [dict get $tail l]
    if {[dict get $tank_unit w] != [dict get $tank_unit l]} { error "tank units must be square" }
    dict set drawn fixed_unit_um [dict get $tank_unit w]
    dict set drawn fixed_units [llength $tank_pattern]
    dict set drawn bank_unit_um [dict get $bank unit]
    dict set drawn bank_bits [dict get $bank bits]
    dict set drawn switch_width_um [expr {[dict get $bank finger] * [dict get $bank fingers]}]
    dict set drawn dac_unit_w_um [dict get $dac w]
    dict set drawn dac_unit_l_um [dict get $dac l]
    dict set drawn dac_ref_units [dict get $dac ref]
    dict set drawn dac_base_units [dict get $dac base]
    dict set drawn dac_bits [dict get $dac bits]
    dict set drawn dac_mirror_diode [dict get $pmirror diode]
    dict set drawn dac_mirror_out [dict get $pmirror out]
    dict set drawn dac_mirror_gen [dict get $pmirror gen]
    dict set drawn tail_fingers [dict get $tail nf]
    dict set drawn replica_tail_fingers [dict get $replica tail_nf]
    dict set drawn cg_fingers [expr {[dict get $precharge cap_hi] + [dict get $precharge cap_lo]}]
    dict set drawn cg_length_um [dict get $precharge cap_l]
    dict set drawn divider_r1_um [dict get $precharge r1]
    dict set drawn divider_r2_um [dict get $precharge r2]
    return $drawn
}

# NOMINAL I_CRIT
proc sizing::nominal_icrit {path} {
    if {![file isfile $path]} { error "nominal I_crit include not found: $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param\s+icrit_nominal_ua\s*=\s*(\S+)\s*$} $text -> value] || ![string is double -strict $value]} {
        error "$path sets no numeric icrit_nominal_ua"
    }
    return [dict create icrit_nominal_ua $value]
}

# COMMAND LINE

proc sizing::options {arguments} {
    global env
    set kit ""
    if {[info exists env(PDK_ROOT)]} {
        set kit [file join $env(PDK_ROOT) sky130A libs.tech ngspice]
    }
    set overrides {}
    set sizes [file join [file dirname [file dirname [file normalize [info script]]]] layout sizes.tcl]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -kit {
                if {[llength $arguments] == 0} { error "-kit needs a directory" }
                set arguments [lassign $arguments kit]
            }
            -sizes {
                if {[llength $arguments] == 0} { error "-sizes needs a file" }
                set arguments [lassign $arguments sizes]
            }
            -set {
                if {[llength $arguments] == 0} { error "-set needs NAME=VALUE" }
                set arguments [lassign $arguments pair]
                if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $pair -> name value]} {
                    error "-set needs NAME=VALUE, got '$pair'"
                }
                dict set overrides $name $value
            }
            default { error "unknown option '$option' (options: -kit DIR, -sizes FILE, -set NAME=VALUE)" }
        }
    }
    if {$kit eq ""} { error "PDK_ROOT is not set and no -kit was given" }
    set nominal [file join [file dirname [file dirname $sizes]] benches icrit_nominal.inc]
    return [list $kit [dict merge [drawn $sizes] [nominal_icrit $nominal] $overrides]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        lassign [sizing::options $argv] kit overrides
        puts [join [sizing::run $kit $overrides] \n]
    } message]} {
        puts stderr "hand_sizing: $message"
        exit 1
    }
}
