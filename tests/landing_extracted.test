source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root sizing precharge_op.tcl]

# LANDING ON THE EXTRACTED NETLIST
# VG right after the quench edge, against the charge-sharing formula V_pre C_G / (C_G + C_VG),
# with C_VG and C_G the charges that the extracted netlist's VG and T take over the landing's
# span, from C-V sweeps at 10 MHz, at tt. The extracted core is flat: T is x3_t there.
set netlist [file join $harness::root build extracted sro_core.spice]
set tolerance_mv 10.0
set setting {tt 0.75 27 typical typical}
set vg_points 8
set t_points 4

# The schematic's nodeset names nets that the flat netlist does not have.
rename precharge::circuit precharge::schematic_circuit
proc precharge::circuit {netlist setting {forced ""}} {
    return [lsearch -all -inline -not -glob [precharge::schematic_circuit $netlist $setting $forced] ".nodeset*"]
}

proc edge_deck {netlist vg t} {
    set edge $precharge::edge_ns
    set lines [precharge::circuit $netlist $::setting]
    lappend lines ".control" "op" "let vpre = v($t)" "print vpre" \
        "alter vquench_level dc = 0" "op" "let vd = v($vg)" "print vd" \
        "alter vquench_level dc = 0.75" "save v($vg) v($t)" "tran 0.1n [expr {$edge + 120}]n 0 0.2n" \
        "let transfer = v($t) - v($vg)" \
        "meas tran landing_vg find v($vg) when transfer = 1m fall = last from = ${edge}n to = [expr {$edge + 100}]n" \
        "print landing_vg" ".endc" ".end"
    return [join $lines \n]
}

proc landing_figures {netlist} {
    if {![file isfile $netlist]} { error "no extracted netlist $netlist" }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    foreach net {vg x3_t} {
        if {![regexp "\\s$net\\s" $text]} { error "the extracted netlist has no net $net" }
    }
    set precharge::folder [harness::scratch landing_extracted]
    set outputs [precharge::run_all [dict create edge [edge_deck $netlist xdut.vg xdut.x3_t]]]
    set point [precharge::values edge [dict get $outputs edge] {vpre vd landing_vg}]
    dict with point {}
    if {!($vd > 0 && $vpre > $vd && $vpre < 0.75)} { error "V_d $vd V and V_pre $vpre V out of order" }

    set decks [dict create \
        vg [precharge::sweep_deck $netlist $::setting xdut.vg 0 0 0.0 $vd $::vg_points] \
        cg [precharge::sweep_deck $netlist $::setting xdut.x3_t 1 1 $vd $vpre $::t_points]]
    set sweeps [precharge::run_all $decks]
    set vg_charge [lindex [precharge::charge vg [dict get $sweeps vg] 0.0 $vd $::vg_points] 0]
    set cg_charge [lindex [precharge::charge cg [dict get $sweeps cg] $vd $vpre $::t_points] 0]
    set vg_farad [expr {$vg_charge / $vd}]
    set cg_farad [expr {$cg_charge / ($vpre - $vd)}]
    set formula [expr {$vpre * $cg_farad / ($cg_farad + $vg_farad)}]
    return [dict create vpre_mv [expr {$vpre * 1e3}] vd_mv [expr {$vd * 1e3}] \
        vg_pf [expr {$vg_farad * 1e12}] cg_pf [expr {$cg_farad * 1e12}] \
        formula_mv [expr {$formula * 1e3}] transient_mv [expr {$landing_vg * 1e3}]]
}

case landing_against_charge_sharing {
    set figures [landing_figures $netlist]
    dict with figures {}
    puts [format "V_pre %.1f mV, V_d %.1f mV, C_VG %.3f pF, C_G %.2f pF: formula %.1f mV, transient %.1f mV" \
        $vpre_mv $vd_mv $vg_pf $cg_pf $formula_mv $transient_mv]
    expect {abs($formula_mv - $transient_mv) <= $tolerance_mv} \
        "formula [format %.1f $formula_mv] mV against transient [format %.1f $transient_mv] mV"
}

case missing_netlist_fails {
    expect_error { landing_figures [file join $harness::root build extracted no_such_core.spice] } "*no extracted netlist*"
}

finish
