#!/usr/bin/env tclsh
# RUNNER
# Runs every tests/*.test in its own tclsh, collects PASS/FAIL lines, and holds each
# failure against tests/known_misses. Only an unlisted failure fails the run.

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

set known {}
if {[file exists tests/known_misses]} {
    set handle [open tests/known_misses]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend known [lindex $line 0]
    }
    close $handle
}

set files [lsort [glob -nocomplain tests/*.test]]
if {[llength $argv] > 0} {
    set files [lmap pattern $argv { lindex [glob tests/$pattern.test] 0 }]
}

set passed 0
set failed 0
set misses {}
set unexpected {}

foreach file $files {
    set name [file rootname [file tail $file]]
    puts "== $name"
    set code [catch {exec [info nameofexecutable] $file 2>@1} output]
    foreach line [split $output \n] {
        if {[regexp {^PASS (\S+)} $line -> case]} {
            incr passed
        } elseif {[regexp {^FAIL ([^\s:]+):? ?(.*)$} $line -> case message]} {
            if {"$name/$case" in $known} {
                lappend misses "$name/$case"
                puts "  known miss $name/$case"
            } else {
                incr failed
                lappend unexpected "$name/$case"
                puts "  FAIL $name/$case: [string range $message 0 400]"
            }
        }
    }
    # A file that stopped before its DONE line counts as one failure of its own.
    if {![regexp -line {^DONE \d+ \d+$} $output]} {
        incr failed
        lappend unexpected "$name/(file)"
        puts "  FAIL $name: stopped before its end (exit $code): [string range $output end-600 end]"
    }
}

foreach miss $known {
    if {$miss ni $misses} { puts "listed miss $miss did not fail (or did not run)" }
}
puts "[llength $misses] known misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
