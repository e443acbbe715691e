# CASES

namespace eval harness {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable passed 0
    variable failed 0
}

proc case {name body} {
    set code [catch {uplevel 1 $body} message]
    if {$code == 0 || $code == 2} {
        puts "PASS $name"
        incr harness::passed
    } else {
        regsub -all {\n} $message { | } message
        puts "FAIL $name: $message"
        incr harness::failed
    }
}

# ASSERTIONS
proc expect {condition {message ""}} {
    if {![uplevel 1 [list expr $condition]]} {
        if {$message eq ""} { set message "expected $condition" }
        error [uplevel 1 [list subst $message]]
    }
}

proc expect_near {value target tolerance {what value}} {
    if {![string is double -strict $value]} { error "$what is not a number: $value" }
    if {abs($value - $target) > abs($target) * $tolerance} {
        error "$what $value is not within [expr {$tolerance * 100}]% of $target"
    }
}

proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "expected an error matching '$pattern', got a result"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# Runs a command line and returns {exit-code output}; never throws.
proc run_command {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code == 0} { return [list 0 $output] }
    set status [lindex [dict get $options -errorcode] 0]
    if {$status eq "CHILDSTATUS"} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list 255 $output]
}

proc harness::scratch {name} {
    variable root
    set dir [file join $root build tests $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Every test file ends with finish. A file whose output lacks the DONE line has crashed.
proc finish {} {
    puts "DONE $harness::passed $harness::failed"
    exit 0
}
