#!/usr/bin/env tclsh

# OPTIONS

set folder [file dirname [file normalize [info script]]]
if {[lindex $argv 0] eq "-dir"} {
    set folder [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
if {![file isdirectory $folder]} {
    puts "no test folder $folder"
    puts "0 passed, 1 failed"
    exit 1
}
cd [file dirname [file normalize [file join [file dirname [file normalize [info script]]] ..]]]

# KNOWN MISSES
# A failure listed in known_misses is printed and does not fail the run.
set known {}
set known_file [file join $folder known_misses]
if {[file exists $known_file]} {
    set handle [open $known_file]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend known [lindex $line 0]
    }
    close $handle
}

set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $argv] > 0} {
    set files [lmap name $argv { file join $folder $name.test }]
}

set passed 0
set failed 0
set misses {}
set unexpected {}
if {[llength $files] == 0} {
    puts "no test file in $folder"
    incr failed
}

# TEST FILES
# Up to one file a core runs at a time, each in a tclsh of its own, and the results are read
# in name order. Every file keeps its own scratch folder, and its ngspice runs single-threaded.
set jobs 8
if {![catch {exec nproc} cores] && [string is integer -strict $cores] && $cores > 0} { set jobs $cores }
array set outputs {}
array set status {}
set running 0
proc drain {channel name} {
    append ::outputs($name) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set ::status($name) [catch {close $channel}]
    incr ::running -1
}
set queue {}
foreach file $files {
    if {[file isfile $file]} { lappend queue $file }
}
foreach file $queue {
    while {$running >= $jobs} { vwait running }
    set name [file rootname [file tail $file]]
    set outputs($name) ""
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list drain $channel $name]
    incr running
}
while {$running > 0} { vwait running }

foreach file $files {
    set name [file rootname [file tail $file]]
    puts "== $name"
    if {![file isfile $file]} {
        incr failed
        puts "  FAIL $name: no such test file"
        continue
    }
    set code $status($name)
    set output $outputs($name)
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
