source [file join [file dirname [file normalize [info script]]] harness.tcl]

set runner [file join $harness::root tests run.tcl]
set harness_file [file join $harness::root tests harness.tcl]

# Writes a folder of test files, each given as name and body, plus an optional known-miss list.
proc suite {name files {known ""}} {
    set folder [harness::scratch runner_$name]
    foreach {file body} $files {
        set handle [open [file join $folder $file.test] w]
        puts $handle "source [list $::harness_file]\n$body"
        close $handle
    }
    if {$known ne ""} {
        set handle [open [file join $folder known_misses] w]
        puts $handle $known
        close $handle
    }
    return [run_command [info nameofexecutable] $::runner -dir $folder]
}

proc last_line {output} {
    return [lindex [split [string trim $output] \n] end]
}

case all_pass {
    lassign [suite pass {one {case a { expect {1 == 1} }
case b { expect {2 > 1} }
finish}}] code output
    expect {$code == 0} "exit $code"
    expect {[last_line $output] eq "2 passed, 0 failed"} [last_line $output]
}

case unlisted_failure_fails {
    lassign [suite fail {one {case a { expect {1 == 2} }
case b { expect {1 == 1} }
finish}}] code output
    expect {$code != 0} "exit $code"
    expect {[last_line $output] eq "1 passed, 1 failed"} [last_line $output]
}

case known_miss_does_not_fail {
    lassign [suite known {one {case a { expect {1 == 2} }
case b { expect {1 == 1} }
finish}} "# reason\none/a   the hand model reads low"] code output
    expect {$code == 0} "exit $code: $output"
    expect {[string match "*known miss one/a*" $output]} $output
    expect {[last_line $output] eq "1 passed, 0 failed"} [last_line $output]
}

case listed_miss_that_passes_is_named {
    lassign [suite stale {one {case a { expect {1 == 1} }
finish}} "one/a"] code output
    expect {$code == 0} "exit $code"
    expect {[string match "*listed miss one/a did not fail*" $output]} $output
}

case crash_counts_as_failure {
    lassign [suite crash {one {case a { expect {1 == 1} }
error "the file breaks here"
finish}}] code output
    expect {$code != 0} "exit $code"
    expect {[last_line $output] eq "1 passed, 1 failed"} [last_line $output]
}

case empty_folder_fails {
    lassign [suite empty {}] code output
    expect {$code != 0} "exit $code"
    expect {[last_line $output] eq "0 passed, 1 failed"} [last_line $output]
}

case missing_folder_fails {
    lassign [run_command [info nameofexecutable] $runner -dir [file join $harness::root build tests no_such_folder]] code output
    expect {$code != 0} "exit $code"
    expect {[last_line $output] eq "0 passed, 1 failed"} [last_line $output]
}

case unknown_test_name_fails {
    set folder [harness::scratch runner_named]
    lassign [run_command [info nameofexecutable] $runner -dir $folder nosuch] code output
    expect {$code != 0} "exit $code"
    expect {[last_line $output] eq "0 passed, 1 failed"} [last_line $output]
}

finish
