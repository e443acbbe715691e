# GMIN AND SOURCE STEPPING IN A SIGN-OFF RUN
# Reads the ngspice logs that a signoff run leaves (SPEC/BENCH/RUN/run.log, where SPEC is
# build/signoff/CONFIG/spec) and counts, for each run, the analyses ngspice finished and those
# whose operating point needed gmin or source stepping. Each "No. of Data Rows" line closes an
# analysis; a stepping note after the last one belongs to an analysis that never finished, and
# is counted as one more analysis that stepped. It also gives each run's wall time, from its deck
# (written when the run starts) to its log (last written when it ends); runs share the machine,
# so this is wall time, not CPU time.
#
#   tclsh benches/stepping.tcl SPEC [REPORT]
#
# A missing folder, a folder without logs, a log that is not an ngspice log or holds no finished
# analysis, and an unreadable deck stop with an error, never with a count of zero.

namespace eval stepping {}

proc stepping::read_text {path} {
    if {![file isfile $path]} { error "no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ONE LOG
# Returns a dict: analyses (finished), stepped (analyses with a stepping note, the unfinished
# one included) and episodes (operating points that stepped: a "Starting" note opens one, and
# its "completed" note or the end of the analysis closes it, so that source stepping after a
# failed gmin stepping is one episode). A sweep may hold several episodes.
proc stepping::analyses {text {what log}} {
    if {![regexp -line {^Circuit: } $text]} {
        error "$what is not an ngspice log: it has no Circuit line"
    }
    set analyses 0
    set stepped 0
    set episodes 0
    set marked 0
    set open 0
    foreach line [split $text \n] {
        if {[regexp {^No\. of Data Rows\s*:\s*[0-9]+\s*$} $line]} {
            incr analyses
            if {$marked} { incr stepped }
            set marked 0
            set open 0
        } elseif {[regexp -nocase {(gmin|source) stepping} $line]} {
            if {[regexp -nocase {starting} $line]} {
                if {!$open} { incr episodes }
                set open 1
                set marked 1
            } elseif {[regexp -nocase {completed} $line]} {
                set open 0
            } elseif {[regexp -nocase {failed} $line]} {
                set marked 1
            }
        }
    }
    if {$marked} { incr stepped }
    if {$analyses == 0} { error "$what holds no finished analysis" }
    return [dict create analyses $analyses stepped $stepped episodes $episodes]
}

# ONE SPEC FOLDER
# Returns a list of dicts, one per run, sorted by bench and run: bench run analyses stepped
# episodes seconds.
proc stepping::scan {spec} {
    if {![file isdirectory $spec]} { error "no folder $spec" }
    set logs [lsort [glob -nocomplain -directory $spec -types f */*/run.log]]
    if {![llength $logs]} { error "no run logs under $spec" }
    set rows {}
    foreach log $logs {
        set run_dir [file dirname $log]
        set run [file tail $run_dir]
        set bench [file tail [file dirname $run_dir]]
        set deck [file join $run_dir run.sp]
        if {![file isfile $deck]} { error "no deck beside $log" }
        set counts [stepping::analyses [stepping::read_text $log] $log]
        set seconds [expr {[file mtime $log] - [file mtime $deck]}]
        if {$seconds < 0} { error "$log is older than its deck" }
        lappend rows [dict merge $counts [dict create bench $bench run $run seconds $seconds]]
    }
    return $rows
}

# SUMMARY PER BENCH
# Returns a dict bench -> {runs analyses stepped episodes stepped_runs seconds most_seconds}.
proc stepping::summary {rows} {
    set benches {}
    foreach row $rows {
        set bench [dict get $row bench]
        if {![dict exists $benches $bench]} {
            dict set benches $bench {runs 0 analyses 0 stepped 0 episodes 0 stepped_runs 0 seconds 0 most_seconds 0}
        }
        set entry [dict get $benches $bench]
        dict incr entry runs
        dict incr entry analyses [dict get $row analyses]
        dict incr entry stepped [dict get $row stepped]
        dict incr entry episodes [dict get $row episodes]
        if {[dict get $row stepped] > 0} { dict incr entry stepped_runs }
        dict incr entry seconds [dict get $row seconds]
        dict set entry most_seconds [expr {max([dict get $entry most_seconds], [dict get $row seconds])}]
        dict set benches $bench $entry
    }
    return $benches
}

proc stepping::report {spec rows} {
    set lines [list "# Gmin and source stepping" "" "Run logs: $spec" ""]
    lappend lines "| Bench | Runs | Analyses | Stepped analyses | Stepping episodes | Runs with stepping | Mean wall s a run | Longest wall s |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    set total_analyses 0
    set total_stepped 0
    set total_episodes 0
    dict for {bench entry} [stepping::summary $rows] {
        dict with entry {}
        lappend lines "| $bench | $runs | $analyses | $stepped | $episodes | $stepped_runs | [format %.0f [expr {double($seconds) / $runs}]] | $most_seconds |"
        incr total_analyses $analyses
        incr total_stepped $stepped
        incr total_episodes $episodes
    }
    lappend lines "" "Stepped runs:" ""
    set any 0
    foreach row $rows {
        if {[dict get $row stepped] == 0} continue
        set any 1
        lappend lines "- [dict get $row bench]/[dict get $row run]: [dict get $row stepped] of [dict get $row analyses] analyses, [dict get $row episodes] episodes"
    }
    if {!$any} { lappend lines "- none" }
    lappend lines "" "stepped_analyses = $total_stepped" "stepping_episodes = $total_episodes" "analyses = $total_analyses"
    return "[join $lines \n]\n"
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh benches/stepping.tcl SPEC_FOLDER \[REPORT\]"
        exit 2
    }
    if {[catch {
        set spec [lindex $argv 0]
        set text [stepping::report $spec [stepping::scan $spec]]
        puts -nonewline $text
        if {[llength $argv] == 2} {
            set out [lindex $argv 1]
            file mkdir [file dirname $out]
            set handle [open $out w]
            puts -nonewline $handle $text
            close $handle
        }
    } message]} {
        puts stderr "stepping: $message"
        exit 1
    }
}
