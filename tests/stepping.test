source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root benches stepping.tcl]

set cases [file join $harness::root tests cases stepping]
set work [harness::scratch stepping]

proc log_case {name} {
    return [stepping::read_text [file join $::cases $name]]
}

# A run folder under spec/bench/run with a deck, and a log written seconds later.
proc run_folder {spec bench run text {seconds 10}} {
    set dir [file join $spec $bench $run]
    file mkdir $dir
    set deck [file join $dir run.sp]
    set log [file join $dir run.log]
    foreach {path body} [list $deck "* deck\n.end\n" $log $text] {
        set handle [open $path w]
        puts -nonewline $handle $body
        close $handle
    }
    set start 1700000000
    file mtime $deck $start
    file mtime $log [expr {$start + $seconds}]
    return $dir
}

proc fresh {name} {
    set dir [file join $::work $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc analysis {{notes {}}} {
    return "[join $notes \n]\nNo. of Data Rows : 32\n"
}

set header "\nCircuit: * run at tt, 0.75 v, 27 c\n\n"

# ONE LOG
case powerdown_log_steps_once {
    set counts [stepping::analyses [log_case powerdown.txt]]
    expect {[dict get $counts analyses] == 1}
    expect {[dict get $counts stepped] == 1}
    expect {[dict get $counts episodes] == 1}
}

case dac_sample_log_steps_in_second_sweep {
    set counts [stepping::analyses [log_case dac_sample.txt]]
    expect {[dict get $counts analyses] == 3} "analyses [dict get $counts analyses]"
    expect {[dict get $counts stepped] == 1}
    expect {[dict get $counts episodes] == 1}
}

case clean_log_counts_zero {
    set counts [stepping::analyses "$header[analysis][analysis]"]
    expect {[dict get $counts analyses] == 2}
    expect {[dict get $counts stepped] == 0}
    expect {[dict get $counts episodes] == 0}
}

case source_after_failed_gmin_is_one_episode {
    set text "$header[analysis {{Note: Starting dynamic gmin stepping} {Warning: Dynamic gmin stepping failed} {Note: Starting source stepping} {Note: Source stepping completed}}]"
    set counts [stepping::analyses $text]
    expect {[dict get $counts stepped] == 1}
    expect {[dict get $counts episodes] == 1} "episodes [dict get $counts episodes]"
}

case two_points_of_one_sweep_are_two_episodes {
    set notes {{Note: Starting dynamic gmin stepping} {Note: Dynamic gmin stepping completed}
        {Note: Starting true gmin stepping} {Note: True gmin stepping completed}}
    set counts [stepping::analyses "$header[analysis $notes][analysis]"]
    expect {[dict get $counts analyses] == 2}
    expect {[dict get $counts stepped] == 1}
    expect {[dict get $counts episodes] == 2}
}

case unfinished_analysis_that_stepped_counts {
    set text "$header[analysis]Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    set counts [stepping::analyses $text]
    expect {[dict get $counts analyses] == 1}
    expect {[dict get $counts stepped] == 1}
    expect {[dict get $counts episodes] == 1}
}

case failed_note_alone_marks_the_analysis {
    set counts [stepping::analyses "$header[analysis {{Warning: source stepping failed}}]"]
    expect {[dict get $counts stepped] == 1}
}

case log_without_circuit_fails {
    expect_error { stepping::analyses "[analysis]" } "*not an ngspice log*"
}

case log_without_analysis_fails {
    expect_error { stepping::analyses "${header}Note: Starting dynamic gmin stepping\n" } "*no finished analysis*"
}

case garbled_data_rows_line_is_no_analysis {
    expect_error { stepping::analyses "${header}No. of Data Rows : many\n" } "*no finished analysis*"
}

case missing_log_fails {
    expect_error { stepping::read_text [file join $::work none.log] } "no file*"
}

# SPEC FOLDER
case scan_reads_every_run {
    set spec [fresh scan]
    run_folder $spec dac tt "$header[analysis {{Note: Starting dynamic gmin stepping}}]" 30
    run_folder $spec dac tt_sample_1 "$header[analysis]" 70
    run_folder $spec settle tt "$header[analysis][analysis]" 400
    set rows [stepping::scan $spec]
    expect {[llength $rows] == 3}
    set summary [stepping::summary $rows]
    expect {[dict get $summary dac runs] == 2}
    expect {[dict get $summary dac stepped] == 1}
    expect {[dict get $summary dac stepped_runs] == 1}
    expect {[dict get $summary dac seconds] == 100}
    expect {[dict get $summary dac most_seconds] == 70}
    expect {[dict get $summary settle analyses] == 2}
    set text [stepping::report $spec $rows]
    expect {[string match "*stepped_analyses = 1\n*" $text]}
    expect {[string match "*- dac/tt: 1 of 1 analyses, 1 episodes*" $text]}
    expect {[string match "*| dac | 2 | 2 | 1 | 1 | 1 | 50 | 70 |*" $text]} $text
}

case longest_run_in_either_order {
    foreach order {{30 90} {90 30}} {
        set spec [fresh order]
        run_folder $spec dac tt_sample_1 "$header[analysis]" [lindex $order 0]
        run_folder $spec dac tt_sample_2 "$header[analysis]" [lindex $order 1]
        set summary [stepping::summary [stepping::scan $spec]]
        expect {[dict get $summary dac most_seconds] == 90} "order $order: [dict get $summary dac most_seconds]"
    }
}

case empty_folder_fails {
    set spec [fresh empty]
    expect_error { stepping::scan $spec } "no run logs*"
}

case missing_folder_fails {
    expect_error { stepping::scan [file join $::work nowhere] } "no folder*"
}

case log_without_deck_fails {
    set spec [fresh nodeck]
    set dir [run_folder $spec dac tt "$header[analysis]"]
    file delete [file join $dir run.sp]
    expect_error { stepping::scan $spec } "no deck*"
}

case garbled_log_in_folder_fails {
    set spec [fresh garbled]
    run_folder $spec dac tt "$header[analysis]"
    run_folder $spec dac tt_sample_1 "ngspice stopped\n"
    expect_error { stepping::scan $spec } "*not an ngspice log*"
}

case command_line_fails_on_missing_folder {
    set code [catch {exec tclsh [file join $harness::root benches stepping.tcl] [file join $::work nowhere]} message]
    expect {$code != 0} "exit 0"
    expect {[string match "*no folder*" $message]} $message
}

finish
