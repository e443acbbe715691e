source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root benches cost.tcl]

set cases [file join $harness::root tests cases cost]
set work [harness::scratch cost]

proc fixture {name} {
    return [file join $::cases $name]
}

proc write {name text} {
    set path [file join $::work $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc log_text {} {
    return [cost::read_text [fixture rusage.txt]]
}

# A flat netlist of count transistors
proc netlist_of {count} {
    set lines [list ".subckt sro_core VDD VSS"]
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "X$index d$index g$index VSS__label13xt$index VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15"
    }
    lappend lines ".ends sro_core"
    return [join $lines \n]
}

# COUNTS
case counts_on_fixture {
    set counts [cost::counts [cost::read_text [fixture small.spice]]]
    expect {[dict get $counts name] eq "sro_core"}
    expect {[llength [dict get $counts ports]] == 21}
    set devices [dict get $counts devices]
    expect {[dict size $devices] == 5} "devices $devices"
    expect {[dict get $devices sky130_fd_pr__nfet_01v8_lvt] == 2}
    expect {[dict get $devices sky130_fd_pr__nfet_01v8] == 1} "continued line"
    expect {[dict get $devices sky130_fd_pr__pfet_01v8_lvt] == 1}
    expect {[dict get $devices sky130_fd_pr__res_xhigh_po_0p35] == 1}
    expect {[dict get $devices sky130_fd_pr__cap_mim_m3_1] == 1}
    expect {[dict get $counts instances] == 6}
    expect {[dict get $counts resistors] == 6}
    expect {[dict get $counts resistors_vss] == 3} "VSS [dict get $counts resistors_vss]"
    expect {[dict get $counts resistors_vdd] == 2} "VDD [dict get $counts resistors_vdd]"
    expect {[dict get $counts capacitors] == 3}
}

case supply_nets {
    foreach {net supply} {VSS VSS VSS__label13xt2 VSS VDD__label12xn0 VDD VDD VDD xVSS__a_1 "" VDDA "" VSS_1 "" TANKP ""} {
        expect {[cost::supply_of $net] eq $supply} "$net read as '[cost::supply_of $net]'"
    }
}

case missing_netlist_fails {
    expect_error { cost::counts [cost::read_text [file join $::work none.spice]] } "no file*"
}

case netlist_without_subckt_fails {
    expect_error { cost::counts [cost::read_text [fixture nosubckt.spice]] } "*no .subckt*"
}

case garbled_device_line_fails {
    expect_error { cost::counts [cost::read_text [fixture garbled.spice]] } "line 4: not a kit device*"
    expect_error { cost::counts [cost::read_text [fixture nokit.spice]] } "line 3: not a kit device*"
}

case instance_cap_both_sides {
    foreach {count verdict} {1600 met 1601 over} {
        set counts [cost::counts [netlist_of $count]]
        expect {[dict get $counts instances] == $count}
        expect {[cost::verdict [dict get $counts instances] $cost::instance_cap] eq $verdict} "$count read [cost::verdict $count 1600]"
        expect {[string match "*: $count, $verdict" [lindex [split [cost::counts_section $counts] \n] end]]}
    }
}

# FIXED DECK
case deck_drives_every_port {
    set counts [cost::counts [cost::read_text [fixture small.spice]]]
    set deck [cost::deck_text /tmp/core.spice $counts 38 "* models"]
    expect {[regexp -line {^xdut VDD VSS TANKP TANKN IREF EN QUENCH CG1 CG0 ICRIT4 ICRIT3 ICRIT2 ICRIT1 ICRIT0 BANK6 BANK5 BANK4 BANK3 BANK2 BANK1 BANK0 sro_core$} $deck]}
    expect {[regexp -line {^set num_threads=1$} $deck]}
    foreach {bit level} {6 0 5 \{vdd\} 4 0 3 0 2 \{vdd\} 1 \{vdd\} 0 0} {
        expect {[regexp -line "^vbank$bit BANK$bit 0 [string map {\{ \\\{ \} \\\}} $level]\$" $deck]} "bank bit $bit"
    }
    expect {[regexp -line {^iref iref_supply IREF 1u$} $deck]}
    expect {[regexp -line {^tran 0.1n 21n$} $deck]}
}

case deck_port_mismatch_fails {
    set counts [cost::counts [netlist_of 2]]
    expect_error { cost::deck_text /tmp/core.spice $counts 38 "" } "sro_core has no port for TANKP"
    dict set counts ports [list {*}$cost::ports FOO]
    expect_error { cost::deck_text /tmp/core.spice $counts 38 "" } "port FOO of sro_core is not driven*"
    dict set counts ports $cost::ports
    expect_error { cost::deck_text /tmp/core.spice $counts 128 "" } "bank code is not one of*"
}

# RUSAGE
case figures_from_stand_in_log {
    set figures [cost::deck_figures [log_text] {*}[cost::process_times [fixture time.txt]]]
    expect {[dict get $figures equations] == 40000}
    expect {[dict get $figures points] == 1000}
    expect {[dict get $figures iterations] == 3000}
    expect_near [dict get $figures process_s] 152 1e-9 "process CPU"
    expect_near [dict get $figures setup_s] 38 1e-9 "set-up"
    expect_near [dict get $figures dc_s] 4 1e-9 "DC point"
    expect_near [dict get $figures ac_s] 10 1e-9 "AC analysis"
    expect_near [dict get $figures tran_s] 100 1e-9 "transient"
    expect_near [dict get $figures tran_start_s] 1 1e-9 "transient start"
    expect_near [dict get $figures point_s] 0.099 1e-9 "CPU per point"
    expect_near [dict get $figures expansion_s] 0.8 1e-9 "expansion"
    expect_near [dict get $figures iterations_per_point] 3 1e-9 "iterations per point"
    expect_near [dict get $figures factor_ms] 20 1e-9 "factor per iteration"
    expect_near [dict get $figures load_ms] 10 1e-9 "load per iteration"
}

case missing_rusage_line_fails {
    regsub -line {^Transient timepoints = 1000$} [log_text] "" text
    expect_error { cost::deck_figures $text 152 } "rusage after tran: no 'Transient timepoints' line"
    regsub -all -line {^Total analysis time.*$} [log_text] "" text
    expect_error { cost::deck_figures $text 152 } "rusage after op: no 'Total analysis time (seconds)' line"
}

case garbled_rusage_value_fails {
    set text [string map {"Transient timepoints = 1000" "Transient timepoints = abc"} [log_text]]
    expect_error { cost::deck_figures $text 152 } "*Transient timepoints is not a number: 'abc'"
    set text [string map {"Transient load time = 30" "Transient load time ="} [log_text]]
    expect_error { cost::deck_figures $text 152 } "*Transient load time is not a number: ''"
}

case zero_time_points_fails {
    set text [string map {"Transient timepoints = 1000" "Transient timepoints = 0"} [log_text]]
    expect_error { cost::deck_figures $text 152 } "*no time points*"
}

case missing_block_fails {
    set text [string map {"cost: after tran" "after the transient"} [log_text]]
    expect_error { cost::deck_figures $text 152 } "*no rusage block after the tran"
}

case transient_time_past_its_share_fails {
    set text [string map {"Transient analysis time = 99" "Transient analysis time = 101"} [log_text]]
    expect_error { cost::deck_figures $text 152 } "*exceeds the time it added*"
}

case process_cpu_at_most_analysis_fails {
    expect_error { cost::deck_figures [log_text] 100 } "*not above the analysis time*"
}

case time_record_without_cpu_fails {
    expect_error { cost::process_times [write time.txt "Command terminated by signal 9\n"] } "*no CPU time line"
    expect_error { cost::process_times [write time.txt "cpu 150.00 2.00\n"] } "*no CPU time line"
    expect_error { cost::process_times [write time.txt "cpu 150.00 2.00 wall 0.00\n"] } "*no wall time"
    expect_error { cost::process_times [file join $::work none.txt] } "no file*"
}

# A run that had half a core: ngspice's wall-clock timers count double, and the figures halve them.
case timers_scaled_by_cpu_share {
    set figures [cost::deck_figures [log_text] 152 304]
    expect_near [dict get $figures cpu_share] 0.5 1e-9 "CPU share"
    expect_near [dict get $figures analysis_s] 57 1e-9 "analysis"
    expect_near [dict get $figures setup_s] 95 1e-9 "set-up"
    expect_near [dict get $figures point_s] 0.0495 1e-9 "CPU per point"
    expect_near [dict get $figures factor_ms] 10 1e-9 "factor per iteration"
    expect {[dict get $figures points] == 1000} "points are counts and are not scaled"
}

case cpu_past_wall_fails {
    expect_error { cost::deck_figures [log_text] 152 144 } "*ran on more than one thread"
    cost::deck_figures [log_text] 152 145
}

# BUDGET
# 196 for big (two runs of 98), 84 for small (three of 12 and four of 12), 280 in all.
case budget_hand_sum_both_orders {
    set costs {setup_s 10 dc_s 1 ac_s 5 tran_start_s 3 point_s 0.1}
    foreach name {plan_order_a.tcl plan_order_b.tcl} {
        set plan [cost::read_plan [fixture $name]]
        expect {[dict get $plan big oscillating] == 400} "$name: oscillating points"
        set budget [cost::budget $plan $costs]
        expect_near [dict get $budget benches big] 196 1e-9 "$name: big"
        expect_near [dict get $budget benches small] 84 1e-9 "$name: small"
        expect_near [dict get $budget total_s] 280 1e-9 "$name: total"
        expect {[dict get $budget largest] eq "big"} "$name: largest [dict get $budget largest]"
    }
}

case plan_row_missing_field_fails {
    expect_error { cost::read_plan [fixture plan_missing.tcl] } "*plan row tank has no ac"
}

case plan_garbled_fails {
    expect_error { cost::read_plan [write garbled_plan.tcl "row tank runs three setups 1 dc 0 ac 1 tran 0 quiet 0 oscillating 0\n"] } "*runs is not a number*"
    expect_error { cost::read_plan [write odd_plan.tcl "row tank runs\n"] } "*name and value pairs"
    expect_error { cost::read_plan [write empty_plan.tcl "# nothing\n"] } "*no plan row"
}

case committed_plan_covers_every_bench {
    set plan [cost::read_plan [file join $harness::root benches cost_plan.tcl]]
    set benches [lsort -unique [lmap {name row} $plan { dict get $row bench }]]
    set toml [cost::read_text [file join $harness::root signoff sro_core.toml]]
    foreach {line bench} [regexp -all -inline -line {^\[\[bench\]\]\nname = "(\w+)"} $toml] {
        expect {$bench in $benches} "no plan row for bench $bench"
    }
    expect {"quench" in $benches}
    expect {[llength $benches] == 5} "benches $benches"
}

# LAST SIGN-OFF RUN
case last_run_resets {
    set folder [file join $::work spec]
    write spec/dac/tt/run.log "calibrate.inc: reset before the downward sweep\nbelow_icrit_pct = 30\n"
    write spec/dac/tt_sample_1/run.log "below_icrit_pct = 30\n"
    write spec/dac/tt_sample_2/run.log "calibrate.inc: reset before code 3 alone\ncalibrate.inc: reset before code 4 alone\n"
    write spec/powerdown/tt/run.log "i_na = 32\n"
    set runs [cost::last_runs $folder]
    expect {[dict get $runs dac] eq {tt 1 tt_sample_1 0 tt_sample_2 2}} "dac [dict get $runs dac]"
    expect {[dict get $runs powerdown] eq {tt 0}}
    set section [cost::runs_section $folder]
    expect {[string match "*| dac | 3 | 3 | 2 |*" $section]} $section
}

case last_run_missing_is_not_read {
    set section [cost::runs_section [file join $::work nothing]]
    expect {[string match "*Not read: there is no sign-off run folder*" $section]} $section
    file mkdir [file join $::work bare/spec/dac/tt]
    expect_error { cost::last_runs [file join $::work bare/spec] } "*left no run.log"
}

finish
