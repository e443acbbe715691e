source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] tank_decks.tcl]

# SECOND MEASUREMENT OF I_CRIT
# The dac bench finds I_crit on the schematic at tt from the AC conductance. Here the tail is forced
# by a bench current source at 5% below and above that figure, with the DAC held off by QUENCH, and
# a 1 mV kick must decay below and grow above. The hand-sizing estimate 2 g_m,eff / (gm/Id), with
# gm/Id read from the pair's operating point at I_crit, must agree within 15%.

tank::setup icrit_transient
set netlist [file join $harness::root build xschem sro_core.spice]
set margin 0.05
set hand_limit 0.15

# OPERATING-POINT LISTING
# The pair's gm and id as ngspice prints them; every value must be there once, as a number.
proc pair_gmid {output} {
    set values {}
    foreach device {xm1 xm2} {
        foreach quantity {gm id} {
            set pattern "^@m\\.xdut\\.$device\\.msky130_fd_pr__nfet_01v8_lvt\\\[$quantity\\\] = (\\S+)\\s*$"
            set found [regexp -all -inline -line -nocase $pattern $output]
            if {[llength $found] != 2} { error "no single $quantity of $device in the listing" }
            set value [lindex $found 1]
            if {![string is double -strict $value] || $value <= 0} { error "$quantity of $device is not a positive number: $value" }
            dict set values $device $quantity $value
        }
    }
    set ratios [lmap device {xm1 xm2} { expr {[dict get $values $device gm] / [dict get $values $device id]} }]
    return [expr {([lindex $ratios 0] + [lindex $ratios 1]) / 2.0}]
}

case listing_reads_both_devices {
    set text "@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt\[gm\] = 1.5e-03\n@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt\[id\] = 7.5e-05\n"
    append text "@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt\[gm\] = 1.3e-03\n@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt\[id\] = 6.5e-05\n"
    expect_near [pair_gmid $text] 20.0 1e-9 "gm/Id"
}

case listing_without_device_fails {
    set text "@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt\[gm\] = 1.5e-03\n@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt\[id\] = 7.5e-05\n"
    expect_error { pair_gmid $text } "*no single gm of xm2*"
}

case garbled_listing_fails {
    set text "@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt\[gm\] = 1.5e-0x3\n@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt\[id\] = 7.5e-05\n"
    append text "@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt\[gm\] = 1.3e-03\n@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt\[id\] = 6.5e-05\n"
    expect_error { pair_gmid $text } "*gm of xm1 is not a positive number*"
}

case empty_listing_fails {
    expect_error { pair_gmid "" } "*no single gm of xm1*"
}

# HAND ESTIMATE
# The hand-sizing script's parallel resistance with the bank's loss allowance: g_m,eff = 2 / R.
proc hand_gm_effective {} {
    lassign [run_command [info nameofexecutable] [file join $harness::root sizing hand_sizing.tcl]] code output
    if {![regexp -line {^parallel_resistance_with_bank = (\S+) ohm$} $output -> ohm]} {
        error "hand sizing printed no parallel_resistance_with_bank (exit $code)"
    }
    return [expr {2.0 / $ohm}]
}

# AC CRITICAL CURRENT
proc ac_icrit {} {
    set text [tank::text [file join $harness::root benches dac.sp]]
    set lines [lrange [split $text \n] 1 end]
    set end [lsearch -exact $lines .end]
    if {$end < 0} { error "the dac bench has no .end line" }
    set body [join [lrange $lines 0 [expr {$end - 1}]] \n]
    append body "\n.control\nlet sweep0 = cal_itap\[0\]\nlet sweep15 = cal_itap\[15\]\nlet sweep16 = cal_itap\[16\]\nlet sweep31 = cal_itap\[31\]"
    append body "\nprint cal_code cal_mhz sweep0 sweep15 sweep16 sweep31\n.endc\n.end"
    return [tank::checked_run ac ".include $::netlist" $body {icrit_ua cal_code cal_mhz sweep0 sweep15 sweep16 sweep31}]
}

# FORCED TAIL
# The core's netlist with a current source from the tail node to VSS inside it.
proc forced_netlist {} {
    set text [tank::text $::netlist]
    set count [regsub {\n\.ends} $text "\niforce TAIL VSS \{iforce\}\n.ends" text]
    if {$count != 1 || ![string match "*.subckt sro_core *" $text]} { error "no sro_core subcircuit to force" }
    set path [file join $tank::scratch forced.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc forced_run {name forced current_ua bank mhz {transient 1}} {
    set omega [expr {2 * $tank::pi * $mhz * 1e6}]
    set farad [expr {1.0 / ($omega ** 2 * $tank::coil_henry)}]
    set kick_amp [expr {$farad * 1e-3 / 50e-12}]
    set lines [list ".include $forced" ".param iforce=[expr {$current_ua * 1e-6}]" \
        "vdd VDD 0 {vdd}" "vss VSS 0 0" "vtap VDD tap 0" "lp tap coilp 9.25n" "rp coilp TANKP 0.78" \
        "ln tap coiln 9.25n" "rn coiln TANKN 0.78" "vref_supply iref_supply 0 {vdd}" "iref iref_supply IREF 1u" \
        "ven EN 0 {vdd}" "vquench QUENCH 0 {vdd}" "vcg1 CG1 0 {vdd}" "vcg0 CG0 0 {vdd}"]
    foreach bit {0 1 2 3 4} { lappend lines "vicrit$bit ICRIT$bit 0 0" }
    for {set bit 0} {$bit < 7} {incr bit} { lappend lines "vbank$bit BANK$bit 0 {vdd*[expr {($bank >> $bit) & 1}]}" }
    lappend lines "ikick TANKN TANKP pulse(0 $kick_amp 2n 1p 1p 50p 1)"
    lappend lines "xdut VDD VSS TANKP TANKN IREF EN QUENCH CG1 CG0 ICRIT4 ICRIT3 ICRIT2 ICRIT1 ICRIT0 BANK6 BANK5 BANK4 BANK3 BANK2 BANK1 BANK0 sro_core"
    lappend lines ".option klu chgtol=1e-16" ".control" "set num_threads=1" "op" \
        "print @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt\[gm\] @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt\[id\]" \
        "print @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt\[gm\] @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt\[id\]" \
        "let growth = 1"
    if {$transient} {
        lappend lines "tran 25p 500n 0 25p" "let swing = v(TANKP) - v(TANKN)" \
            "meas tran early max swing from=40n to=60n" "meas tran late max swing from=480n to=500n" \
            "let growth = late / early"
    }
    lappend lines "print growth" ".endc" ".end"
    lassign [tank::run $name "" [join $lines \n]] status output
    if {$status != 0} { error "ngspice exit $status: [string range $output end-300 end]" }
    set figures [tank::figures $output {growth}]
    return [list [dict get $figures growth] [pair_gmid $output]]
}

# QUENCH GATING
# QUENCH = 1 with the DAC at code 31: VG sits on VSS and the tail is off. The DAC keeps running
# into the C_G generator, whose PMOS has 26 of the diode's 24 fingers, so VDD carries the DAC's
# 50/8 of IREF twice over, 13.0 uA, and the VG clamp nothing.
case quench_holds_tail_off {
    set lines [list ".include $::netlist" "vdd VDD 0 {vdd}" "vss VSS 0 0" "vtap VDD tap 0" "lp tap coilp 9.25n" \
        "rp coilp TANKP 0.78" "ln tap coiln 9.25n" "rn coiln TANKN 0.78" "vref_supply iref_supply 0 {vdd}" \
        "iref iref_supply IREF 1u" "ven EN 0 {vdd}" "vquench QUENCH 0 {vdd}" "vcg1 CG1 0 {vdd}" "vcg0 CG0 0 {vdd}"]
    foreach bit {0 1 2 3 4} { lappend lines "vicrit$bit ICRIT$bit 0 {vdd}" }
    for {set bit 0} {$bit < 7} {incr bit} { lappend lines "vbank$bit BANK$bit 0 0" }
    lappend lines "xdut VDD VSS TANKP TANKN IREF EN QUENCH CG1 CG0 ICRIT4 ICRIT3 ICRIT2 ICRIT1 ICRIT0 BANK6 BANK5 BANK4 BANK3 BANK2 BANK1 BANK0 sro_core" \
        ".control" "op" "let vdd_na = -i(vdd) * 1e9" "let tap_na = i(vtap) * 1e9" "let vg_mv = v(xdut.VG) * 1e3" \
        "print vdd_na tap_na vg_mv" ".endc" ".end"
    set figures [tank::checked_run quench "" [join $lines \n] {vdd_na tap_na vg_mv}]
    dict with figures {}
    expect {abs($tap_na) < 10 && abs($vg_mv) < 1} "tap $tap_na nA, VG $vg_mv mV"
    expect_near $vdd_na [expr {50.0 / 8 * (1 + 26.0 / 24) * 1000}] 0.15 "VDD current (nA)"
}

set ac [ac_icrit]
set icrit [dict get $ac icrit_ua]
set bank [expr {int([dict get $ac cal_code])}]
set mhz [dict get $ac cal_mhz]
set forced [forced_netlist]
puts "AC: I_crit $icrit uA at bank code $bank, $mhz MHz"

# TAP CURRENT SWEEP
# The calibration's DC sweep against an operating point of its own at the end codes and across the
# 15 to 16 carry, at the sweep's gmin.
case sweep_matches_operating_points {
    set lines [list ".include $::netlist" "vdd VDD 0 {vdd}" "vss VSS 0 0" "vtap VDD tap 0" "lp tap coilp 9.25n" \
        "rp coilp TANKP 0.78" "ln tap coiln 9.25n" "rn coiln TANKN 0.78" "vref_supply iref_supply 0 {vdd}" \
        "iref iref_supply IREF 1u" "ven EN 0 {vdd}" "vquench QUENCH 0 0" "vcg1 CG1 0 {vdd}" "vcg0 CG0 0 {vdd}"]
    foreach bit {0 1 2 3 4} { lappend lines "vicrit$bit ICRIT$bit 0 0" }
    for {set bit 0} {$bit < 7} {incr bit} { lappend lines "vbank$bit BANK$bit 0 {vdd*[expr {($bank >> $bit) & 1}]}" }
    lappend lines "xdut VDD VSS TANKP TANKN IREF EN QUENCH CG1 CG0 ICRIT4 ICRIT3 ICRIT2 ICRIT1 ICRIT0 BANK6 BANK5 BANK4 BANK3 BANK2 BANK1 BANK0 sro_core" \
        ".option klu gmin=1e-10" ".control"
    foreach code {0 15 16 31} {
        foreach bit {0 1 2 3 4} { lappend lines "alter vicrit$bit dc = [expr {(($code >> $bit) & 1) * 0.75}]" }
        lappend lines "op" "let op$code = i(vtap)" "print op$code"
    }
    lappend lines ".endc" ".end"
    set figures [tank::checked_run sweep_ops "" [join $lines \n] {op0 op15 op16 op31}]
    foreach code {0 15 16 31} {
        expect_near [dict get $::ac sweep$code] [dict get $figures op$code] 0.001 "swept tap current at code $code"
    }
}

case decays_below_icrit {
    lassign [forced_run below $forced [expr {$icrit * (1 - $margin)}] $bank $mhz] growth
    puts "below: growth $growth over 440 ns"
    expect {$growth < 0.9} "growth $growth at [expr {(1 - $margin) * 100}]% of I_crit"
}

case grows_above_icrit {
    lassign [forced_run above $forced [expr {$icrit * (1 + $margin)}] $bank $mhz] growth gmid
    puts "above: growth $growth over 440 ns"
    expect {$growth > 1.1} "growth $growth at [expr {(1 + $margin) * 100}]% of I_crit"
}

case hand_estimate_agrees {
    lassign [forced_run at $forced $icrit $bank $mhz 0] growth gmid
    set hand_ua [expr {2.0 * [hand_gm_effective] / $gmid * 1e6}]
    puts "hand: gm/Id $gmid at I_crit, estimate $hand_ua uA against $icrit uA"
    expect_near $hand_ua $icrit $hand_limit "hand estimate"
}

finish
