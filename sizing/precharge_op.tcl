#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] benches models.tcl]

namespace eval precharge {
    variable corners {
        tt     {tt 0.75 27 typical typical}
        ss_70c {ss 0.70 70 high high}
        ff_0c  {ff 0.80 0 low low}
        ss_0c  {ss 0.70 0 high high}
    }
    variable nfet msky130_fd_pr__nfet_01v8_lvt
    variable pfet msky130_fd_pr__pfet_01v8_lvt

    # Switches on the C_G and VG paths: instance under xdut, device, and the step they are read in
    variable switches {
        s2    {x3.xs2 nfet edge}
        z1    {x3.xz1 nfet quenched}
        z0    {x3.xz0 nfet quenched}
        clamp {x3.xclamp nfet quenched}
        pgs   {x3.xpgs pfet quenched}
        foot  {x3.xfoot nfet quenched}
        pos   {x2.xpos pfet running}
    }

    variable edge_ns 20
    variable window_ns 400
    variable sweep_mhz 10
    variable vg_points 24
    variable t_points 16
    variable dac_code 15
    variable folder ""
    variable pending 0
    variable failures {}
}

# DECKS

proc precharge::device {name} {
    variable switches
    variable nfet
    variable pfet
    lassign [dict get $switches $name] path kind
    return "@m.xdut.$path.[set $kind]"
}

# Core, supplies and drives. QUENCH is the product of a DC level, moved by alter for the operating
# points, and the edge waveform of the transient.
proc precharge::circuit {netlist setting {forced ""}} {
    variable edge_ns
    variable dac_code
    lassign $setting process vdd temp res cap
    set lines [list "precharge characterisation $process $vdd V $temp C" \
        [models::header $process $vdd $temp $res $cap] ".include $netlist" \
        "vdd VDD 0 {vdd}" "vss VSS 0 0" "vtap VDD tap 0" "lp tap coilp 9.25n" "rp coilp TANKP 0.78" \
        "ln tap coiln 9.25n" "rn coiln TANKN 0.78" "vref_supply iref_supply 0 {vdd}" "iref iref_supply IREF 1u" \
        "ven EN 0 {vdd}" "vquench_level quench_level 0 {vdd}" \
        "vquench_wave quench_wave 0 pwl(0 {vdd} ${edge_ns}n {vdd} [expr {$edge_ns + 0.2}]n 0)" \
        "bquench QUENCH 0 V = v(quench_level) * v(quench_wave) / {vdd}" \
        "vcg1 CG1 0 {vdd}" "vcg0 CG0 0 {vdd}"]
    foreach bit {4 3 2 1 0} {
        lappend lines "vicrit$bit ICRIT$bit 0 [expr {(($dac_code >> $bit) & 1) ? "{vdd}" : 0}]"
    }
    lappend lines "vbank BANK 0 0" \
        "xdut VDD VSS TANKP TANKN IREF EN QUENCH CG1 CG0 ICRIT4 ICRIT3 ICRIT2 ICRIT1 ICRIT0 BANK BANK BANK BANK BANK BANK BANK sro_core" \
        ".option klu"

    # At ss, 70 C the operating point otherwise converges with the divider's tap near 1.5 kV and T
    # below VSS, whatever the passives' corner. The nodeset starts Newton near the pre-charge level.
    set nodes {}
    foreach node {xdut.x3.t xdut.x3.tap} guess {0.6 0.5} {
        if {$node ne $forced} { lappend nodes "v($node)=$guess" }
    }
    lappend lines ".nodeset [join $nodes]"
    return $lines
}

proc precharge::switch_lines {name} {
    set device [device $name]
    return [list "let ${name}_vgs = $device\[vgs\]" "let ${name}_vth = $device\[vth\]" \
        "let ${name}_vds = $device\[vds\]" "print ${name}_vgs ${name}_vth ${name}_vds"]
}

# Operating points quenched and running, and the quench edge
proc precharge::op_deck {netlist setting} {
    variable switches
    variable edge_ns
    variable window_ns
    set lines [circuit $netlist $setting]
    lappend lines ".control" "op" "let vpre = v(xdut.x3.t)" "let tap = v(xdut.x3.tap)" \
        "let generator_vds = @m.xdut.x3.xpg.$precharge::pfet\[vds\]" "print vpre tap generator_vds"
    dict for {name switch} $switches {
        if {[lindex $switch 2] eq "quenched"} { lappend lines {*}[switch_lines $name] }
    }

    # T floats while running, as S2's gate sits at VDD in DC; VG does not depend on it.
    lappend lines "alter vquench_level dc = 0" "op" "let vd = v(xdut.vg)" \
        "let diode_gm = @m.xdut.x2.xrt.$precharge::nfet\[gm\]" "print vd diode_gm"
    dict for {name switch} $switches {
        if {[lindex $switch 2] eq "running"} { lappend lines {*}[switch_lines $name] }
    }

    # S2 is read at the end of the window, where its bootstrapped gate has drooped most.
    set s2 [device s2]
    set end [expr {$edge_ns + $window_ns}]
    lappend lines "alter vquench_level dc = [lindex $setting 1]" \
        "save v(xdut.vg) v(xdut.x3.t) v(xdut.x3.g) $s2\[vgs\] $s2\[vth\] $s2\[vds\]" \
        "tran 0.1n ${end}n 0 0.5n" \
        "let transfer = v(xdut.x3.t) - v(xdut.vg)" \
        "meas tran landed when transfer = 1m fall = last from = ${edge_ns}n to = [expr {$edge_ns + 100}]n" \
        "meas tran landing_vg find v(xdut.vg) when transfer = 1m fall = last from = ${edge_ns}n to = [expr {$edge_ns + 100}]n" \
        "let landing_ns = landed * 1e9 - $edge_ns" \
        "meas tran s2_gate find v(xdut.x3.g) at = [expr {$end - 0.1}]n" \
        "meas tran s2_vgs find $s2\[vgs\] at = [expr {$end - 0.1}]n" \
        "meas tran s2_vth find $s2\[vth\] at = [expr {$end - 0.1}]n" \
        "meas tran s2_vds find $s2\[vds\] at = [expr {$end - 0.1}]n" \
        "print landing_vg landing_ns s2_gate s2_vgs s2_vth s2_vds" ".endc" ".end"
    return [join $lines \n]
}

# C-V sweep of one node: forced by a source there, quenched or running, with CG on or off
proc precharge::sweep_deck {netlist setting node quenched cg low high points} {
    variable sweep_mhz
    set lines [circuit $netlist $setting $node]
    lappend lines "vforce $node 0 dc $low ac 1" ".control"
    if {!$quenched} { lappend lines "alter vquench_level dc = 0" }
    if {!$cg} { lappend lines "alter vcg1 dc = 0" "alter vcg0 dc = 0" }
    for {set point 0} {$point <= $points} {incr point} {
        set volts [expr {$low + ($high - $low) * $point / double($points)}]
        lappend lines "alter vforce dc = [format %.6f $volts]" "ac lin 1 ${sweep_mhz}meg ${sweep_mhz}meg" \
            "let cv_$point = -imag(i(vforce)) / (2 * pi * ${sweep_mhz}e6)" "print cv_$point"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# RUNS

proc precharge::drain {channel name} {
    variable log
    append log($name) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set handle [open [file join $precharge::folder $name run.log] w]
    puts -nonewline $handle $log($name)
    close $handle
    if {[catch {close $channel} message]} { lappend precharge::failures "$name: $message" }
    incr precharge::pending -1
}

# One single-threaded ngspice per deck, each in a folder of its own, run side by side
proc precharge::run_all {decks} {
    variable folder
    variable log
    set precharge::failures {}
    dict for {name text} $decks {
        set dir [file join $folder $name]
        file delete -force $dir
        file mkdir $dir
        set handle [open [file join $dir deck.sp] w]
        puts $handle $text
        close $handle
        set handle [open [file join $dir .spiceinit] w]
        puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
        close $handle
        set log($name) ""
        set channel [open |[list sh -c "cd '$dir' && exec ngspice -b deck.sp 2>&1"] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list precharge::drain $channel $name]
        incr precharge::pending
    }
    while {$precharge::pending > 0} { vwait precharge::pending }
    if {[llength $precharge::failures] > 0} { error "ngspice failed: [join $precharge::failures {; }]" }
    set outputs {}
    dict for {name text} $decks {
        dict set outputs $name $log($name)
    }
    return $outputs
}

# Every named value printed once as a number; an ngspice error voids the run.
proc precharge::values {name output names} {
    if {[regexp -line -nocase {^\s*error.*$} $output line]} { error "$name: ngspice: [string trim $line]" }
    set values {}
    foreach {- key value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $output] {
        dict set values $key $value
    }
    foreach key $names {
        if {![dict exists $values $key]} { error "$name: no $key in the ngspice output" }
        if {![string is double -strict [dict get $values $key]]} {
            error "$name: $key is not a number: '[dict get $values $key]'"
        }
    }
    return $values
}

# Trapezoidal charge of a C-V sweep over its span, in C
proc precharge::charge {name output low high points} {
    set names {}
    for {set point 0} {$point <= $points} {incr point} { lappend names cv_$point }
    set values [values $name $output $names]
    for {set point 0} {$point <= $points} {incr point} {
        if {[dict get $values cv_$point] <= 0} { error "$name: capacitance [dict get $values cv_$point] F at point $point" }
    }
    set step [expr {($high - $low) / double($points)}]
    set total 0.0
    for {set point 0} {$point < $points} {incr point} {
        set total [expr {$total + $step * ([dict get $values cv_$point] + [dict get $values cv_[expr {$point + 1}]]) / 2.0}]
    }
    return [list $total [dict get $values cv_0] [dict get $values cv_$points]]
}

proc precharge::overdrive {values name} {
    # Taken from the lower diffusion, whichever the model calls the source
    set vgs [dict get $values ${name}_vgs]
    set vds [dict get $values ${name}_vds]
    return [expr {$vgs - min($vds, 0.0) - [dict get $values ${name}_vth]}]
}

proc precharge::characterise {netlist folder} {
    variable corners
    variable switches
    variable vg_points
    variable t_points
    variable edge_ns
    set precharge::folder $folder

    # OPERATING POINTS AND EDGE
    set decks {}
    dict for {corner setting} $corners {
        dict set decks $corner/op [op_deck $netlist $setting]
    }
    set names {vpre tap generator_vds vd diode_gm landing_vg landing_ns s2_gate}
    foreach name [dict keys $switches] {
        lappend names ${name}_vgs ${name}_vth ${name}_vds
    }
    set points {}
    dict for {name output} [run_all $decks] {
        dict set points [lindex [split $name /] 0] [values $name $output $names]
    }

    # C-V SWEEPS
    # VG from 0 to V_d running with CG = 0, so that S2 stays open; T from V_d to V_pre quenched
    # with CG = 3, as C_G holds it before the edge.
    set decks {}
    dict for {corner setting} $corners {
        set vd [dict get $points $corner vd]
        set vpre [dict get $points $corner vpre]
        set vdd [lindex $setting 1]
        if {$vd <= 0 || $vpre >= $vdd} {
            error "$corner: V_d [format %.4g $vd] V or V_pre [format %.4g $vpre] V outside VSS to VDD"
        }
        if {$vpre <= $vd} { error "$corner: V_pre [format %.4f $vpre] V is not above V_d [format %.4f $vd] V" }
        dict set decks $corner/vg [sweep_deck $netlist $setting xdut.vg 0 0 0.0 $vd $vg_points]
        dict set decks $corner/cg [sweep_deck $netlist $setting xdut.x3.t 1 1 $vd $vpre $t_points]
    }
    set sweeps [run_all $decks]

    set results {}
    dict for {corner setting} $corners {
        set point [dict get $points $corner]
        set vd [dict get $point vd]
        set vpre [dict get $point vpre]
        lassign [charge $corner/vg [dict get $sweeps $corner/vg] 0.0 $vd $vg_points] vg_charge - vg_at_vd
        lassign [charge $corner/cg [dict get $sweeps $corner/cg] $vd $vpre $t_points] cg_charge cg_at_vd
        set figures [list \
            vd [expr {$vd * 1e3}] mV \
            vpre [expr {$vpre * 1e3}] mV \
            tap [expr {[dict get $point tap] * 1e3}] mV \
            vdd_margin [expr {([lindex $setting 1] - $vpre) * 1e3}] mV \
            generator_vds [expr {[dict get $point generator_vds] * 1e3}] mV \
            vg_charge [expr {$vg_charge * 1e15}] fC \
            cg_charge [expr {$cg_charge * 1e15}] fC \
            vg_capacitance_effective [expr {$vg_charge / $vd * 1e12}] pF \
            cg_capacitance_effective [expr {$cg_charge / ($vpre - $vd) * 1e12}] pF \
            vg_capacitance_at_vd [expr {$vg_at_vd * 1e12}] pF \
            cg_capacitance_at_vd [expr {$cg_at_vd * 1e12}] pF \
            diode_gm [expr {[dict get $point diode_gm] * 1e6}] uS \
            landing_transient [expr {([dict get $point landing_vg] - $vd) * 1e3}] mV \
            landing_time [dict get $point landing_ns] ns \
            s2_gate [expr {[dict get $point s2_gate] * 1e3}] mV]
        foreach name [dict keys $switches] {
            lappend figures ${name}_overdrive [expr {[overdrive $point $name] * 1e3}] mV
        }
        dict set results $corner $figures
    }
    return $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set root [file dirname [file dirname [file normalize [info script]]]]
        set netlist [file join $root build xschem sro_core.spice]
        set folder [file join $root build sizing precharge_op]
        foreach {option value} $argv {
            switch -- $option {
                -netlist { set netlist $value }
                -out { set folder $value }
                default { error "unknown option '$option' (options: -netlist FILE, -out DIR)" }
            }
        }
        if {![file isfile $netlist]} { error "netlist not found: $netlist" }
        set results [precharge::characterise [file normalize $netlist] [file normalize $folder]]
        dict for {corner figures} $results {
            foreach {name value unit} $figures {
                if {![string is double -strict $value]} { error "$corner: $name is not a number: '$value'" }
                puts [format "%s = %.4g %s" ${corner}_$name $value $unit]
            }
        }
    } message]} {
        puts stderr "precharge_op: $message"
        exit 1
    }
}
