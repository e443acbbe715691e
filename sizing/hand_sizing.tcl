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

# SUBSYSTEMS
# Each file adds its procedures to the sizing namespace; sizing::run calls them in report order.
foreach part {devices tank_bank ramp dac cg_precharge} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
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

    set state [tank $kit $inputs]
    ramp $inputs $state
    dac $inputs
    precharge $inputs
    replica_ratio $inputs
    return $lines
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
