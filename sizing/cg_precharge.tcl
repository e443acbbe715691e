# Part of sizing/hand_sizing.tcl, which sources it; the report is one.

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
