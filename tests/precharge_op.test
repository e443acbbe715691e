source [file join [file dirname [info script]] harness.tcl]

set script [file join $harness::root sizing precharge_op.tcl]
set netlist [file join $harness::root build xschem sro_core.spice]
source $script
source [file join $harness::root sizing hand_sizing.tcl]

proc characterise {args} {
    return [run_command [info nameofexecutable] $::script {*}$args]
}

proc expect_failure {result pattern} {
    lassign $result code output
    expect {$code != 0} {exit code 0: $output}
    expect {[string match -nocase $pattern $output]} {message '$output' does not match '$pattern'}
    expect {![string match "* = * mV*" $output]} "figures printed before the error"
}

# COMMAND LINE

case missing_netlist {
    set work [harness::scratch precharge_op_missing]
    expect_failure [characterise -netlist [file join $work none.spice] -out $work] "*netlist not found*none.spice*"
}

case netlist_without_core {
    set work [harness::scratch precharge_op_empty]
    set path [file join $work empty.spice]
    set handle [open $path w]
    puts $handle "* no sro_core here"
    close $handle
    expect_failure [characterise -netlist $path -out $work] "*ngspice*"
}

case unknown_option {
    expect_failure [characterise -corner ss] "*unknown option*-corner*"
}

# LISTINGS

case values_read_from_listing {
    set values [precharge::values deck "vd = 5.047777e-01\n  vpre = 5.727824e-01\n" {vd vpre}]
    expect_near [dict get $values vd] 0.5047777 1e-9 "V_d"
    expect_near [dict get $values vpre] 0.5727824 1e-9 "V_pre"
}

case missing_value_fails {
    expect_error {precharge::values deck "vd = 5.047777e-01\n" {vd vpre}} "*deck: no vpre*"
    expect_error {precharge::values deck "" {vd}} "*no vd*"
}

case garbled_value_fails {
    expect_error {precharge::values deck "vd = 5.04x7e-01\n" {vd}} "*vd is not a number*"
}

case ngspice_error_fails {
    set text "vd = 5.047777e-01\nError: no such vector pfet\n"
    expect_error {precharge::values deck $text {vd}} "*ngspice: Error: no such vector pfet*"
}

# C-V SWEEPS

case trapezoid_charge {
    set text ""
    foreach point {0 1 2 3 4} capacitance {1e-12 2e-12 3e-12 4e-12 5e-12} {
        append text "cv_$point = $capacitance\n"
    }
    lassign [precharge::charge deck $text 0.0 0.4 4] charge first last
    expect_near $charge [expr {0.4 * 3e-12}] 1e-9 "charge of a linear C-V"
    expect_near $first 1e-12 1e-9 "C at the start"
    expect_near $last 5e-12 1e-9 "C at the end"
}

case short_or_negative_sweep_fails {
    expect_error {precharge::charge deck "cv_0 = 1e-12\ncv_1 = 1e-12\n" 0.0 0.4 2} "*no cv_2*"
    expect_error {precharge::charge deck "cv_0 = 1e-12\ncv_1 = -1e-15\ncv_2 = 1e-12\n" 0.0 0.4 2} "*capacitance*point 1*"
}

# A switch whose named drain sits below its source is driven from the drain.
case overdrive_from_lower_diffusion {
    expect_near [precharge::overdrive {s2_vgs 0.9 s2_vth 0.6 s2_vds 0.01} s2] 0.3 1e-9 "forward"
    expect_near [precharge::overdrive {s2_vgs 0.9 s2_vth 0.6 s2_vds -0.05} s2] 0.35 1e-9 "reversed"
}

# CHARACTERISATION
# The whole run on the schematic: every figure printed with its unit, and the stated inputs of the
# hand sizing still those of this netlist.
case schematic_run {
    if {![file isfile $netlist]} { error "no netlist $netlist: build it first" }
    lassign [characterise -out [harness::scratch precharge_op_run]] code output
    expect {$code == 0} {exit $code: [string range $output end-400 end]}
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+) (mV|fC|pF|uS|ns)$} $line -> name value unit]} { error "unparsed line: $line" }
        expect {[string is double -strict $value]} "$name is not a number"
        dict set figures $name $value
    }
    foreach corner {tt ss_70c ff_0c ss_0c} {
        foreach name {vd vpre vg_charge cg_charge diode_gm s2_overdrive z1_overdrive z0_overdrive clamp_overdrive
                pgs_overdrive foot_overdrive pos_overdrive} {
            expect {[dict exists $figures ${corner}_$name]} "no ${corner}_$name"
        }
        foreach {figure input} {vd vd_mv vpre vpre_mv vg_charge vg_charge_fc cg_charge cg_charge_fc diode_gm diode_gm_us} {
            expect_near [dict get $figures ${corner}_$figure] [dict get $sizing::defaults ${corner}_$input] 0.005 \
                "${corner}_$figure against the stated ${corner}_$input"
        }
    }
}

finish
