# Part of sizing/hand_sizing.tcl, which sources it; the report is one.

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

# TANK AND BANK
# Hand numbers of the tank, the bank's size, loss and range, and the fixed tank. Returns the
# figures that the ramp and start-up take: the tank capacitance at 403.5 MHz, the swing, the
# coil conductance and the bank's allowed loss.
proc sizing::tank {kit inputs} {
    variable bank_corners
    variable pi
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

    return [dict create c_centre $c_centre amplitude $amplitude g_coil $g_coil g_allowed $g_allowed \
        r_effective $r_effective gm_effective $gm_effective]
}
