#!/usr/bin/env tclsh

# CROSSINGS
# One bench (tank by default, dac or settle) on one netlist at the corners that the specification's ranges
# allow beyond the three sign-off corners. One ngspice per corner, single-threaded, in a folder of
# its own.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches models.tcl]

set crossings {
    ss_0v70_0c       {ss 0.70 0  high high}
    ff_0v70_70c      {ff 0.70 70 low  low}
    ss_low_passives  {ss 0.70 70 low  low}
    ff_high_passives {ff 0.80 0  high high}
}
set figures {
    tank {best_offset_mhz f_min_mhz f_max_mhz band_step_mhz max_step_mhz code g_tank_us sum_error_khz}
    dac  {below_icrit_pct above_icrit_pct step_pct step_own_pct icrit_ua code code0_ua code31_ua}
    settle {t_settle_ns t_settle_nocg_ns icrit_ua code}
}

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc drain {channel name} {
    global output pending
    append output($name) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} { set output($name,failed) $message }
    incr pending -1
}

# ARGUMENTS
set bench tank
if {[lindex $argv 0] eq "-bench"} {
    set bench [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {![dict exists $figures $bench]} { fail "no crossing figures for bench '$bench'" }
set names [dict get $figures $bench]
set netlist [file normalize [lindex [concat $argv build/extracted/sro_core.spice] 0]]
if {![file readable $netlist]} { fail "no netlist $netlist" }
set lines [split [read_text [file join $root benches $bench.sp]] \n]
set body [join [lrange $lines 1 end] \n]

# RUNS
set pending 0
foreach {name corner} $crossings {
    lassign $corner process vdd temp res cap
    set folder [file join $root build crossings $bench $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10"
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle
    set handle [open [file join $folder run.sp] w]
    puts $handle "* $bench bench at $process, $vdd V, $temp C, res $res, cap $cap"
    puts $handle [models::header $process $vdd $temp $res $cap]
    puts $handle ".include $netlist"
    puts $handle $body
    close $handle
    set output($name) ""
    set channel [open |[list sh -c "cd '$folder' && exec ngspice -b run.sp 2>&1"] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list drain $channel $name]
    incr pending
}
while {$pending > 0} { vwait pending }

# FIGURES
set problems {}
set table {}
foreach {name corner} $crossings {
    set handle [open [file join $root build crossings $bench $name run.log] w]
    puts -nonewline $handle $output($name)
    close $handle
    if {[info exists output($name,failed)]} { lappend problems "$name: ngspice failed" ; continue }
    if {[regexp -line -nocase {^\s*error.*$} $output($name) line]} { lappend problems "$name: $line" ; continue }
    set row [list $name]
    foreach figure $names {
        if {![regexp -line "^$figure = (\\S+)\\s*\$" $output($name) -> value] || ![string is double -strict $value]} {
            lappend problems "$name: no number for $figure"
            set value ?
        }
        puts "$name $figure = $value"
        lappend row $value
    }
    lappend table $row
}

puts "\n| Crossing | [join $names { | }] |"
puts "|[string repeat ---| [expr {[llength $names] + 1}]]"
foreach row $table {
    puts "| [lindex $row 0] | [join [lmap value [lrange $row 1 end] { format %.4g $value }] { | }] |"
}
if {[llength $problems] > 0} { fail [join $problems {; }] }
