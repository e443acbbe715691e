#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Pin order is the order of the pin boxes (layer 5) in the symbol.
proc symbol_pins {path} {
    set pins {}
    foreach {whole attributes} [regexp -all -inline -line {^B 5 [-0-9.e ]+\{([^\}]*)} [read_text $path]] {
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            fail "$path has a pin without a name"
        }
        lappend pins $name
    }
    return $pins
}

# ARGUMENTS
if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail "usage: netlist.tcl SCHEMATIC OUTPUT_FOLDER ?RCFILE?"
}
lassign $argv schematic output rcfile
if {$rcfile eq ""} {
    set rcfile [file join [file dirname [file normalize [info script]]] xschemrc]
}

set cell [file rootname [file tail $schematic]]
set symbol [file rootname $schematic].sym
set target [file join $output $cell.spice]

# Remove the old netlist first, so a failed run never leaves one that make takes as current.
file delete $target

foreach path [list $schematic $symbol $rcfile] {
    if {![file readable $path]} { fail "cannot read $path" }
}
set pins [symbol_pins $symbol]
if {[llength $pins] == 0} { fail "$symbol has no pins" }

# NETLIST
file mkdir $output
set scratch [file join $output .netlist-[pid]]
file delete -force $scratch
file mkdir $scratch

set log [file join $scratch xschem.log]
set command [list xschem -n -s -q -x -l $log --rcfile $rcfile --tcl {set undo_type memory} -o $scratch $schematic]
set status 0
if {[catch {exec {*}$command 2>@1} output options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        set status [lindex $code 2]
    } else {
        set status "($output)"
    }
}

# xschem exits 0 when a symbol is not found, so its log is read as well.
set problems {}
if {[file exists $log]} {
    foreach line [split [read_text $log] \n] {
        if {[regexp {^(Error|Tcl_AppInit\(\) error)|Symbol not found|^xschemrc:} $line]} {
            lappend problems [string trim $line]
        }
    }
}
if {$status ne "0"} {
    file delete -force $scratch
    fail "xschem exited $status on $schematic: [join $problems {; }]"
}

set written [file join $scratch $cell.spice]
if {![file exists $written]} {
    file delete -force $scratch
    fail "xschem wrote no $cell.spice"
}
set text [read_text $written]

# PRIMITIVE SUBCIRCUITS
# A symbol of a library primitive names its netlist by a project-relative .include, which is
# inlined here so that LVS and the benches read one self-contained file.
set project [file dirname [file dirname [file normalize [info script]]]]
set lines {}
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
        set included [file join $project $path]
        if {![file readable $included]} {
            lappend problems "cannot read included netlist $path"
            continue
        }
        set body [read_text $included]
        if {![regexp -line -nocase {^\.subckt\s} $body]} {
            lappend problems "included netlist $path has no .subckt"
        }
        lappend lines "* $path" [string trimright $body \n]
    } else {
        lappend lines $line
    }
}
set text [join $lines \n]

# CHECKS
foreach line [split $text \n] {
    if {[string match "*IS MISSING*" $line]} {
        lappend problems "missing symbol: [string trim $line {* }]"
    }
}

# xschem takes the symbol's pin order only when it finds the symbol beside the schematic.
set header [lindex [regexp -all -inline -nocase "(?:^|\n)\\.subckt\\s+$cell\\s\[^\n\]*(?:\n\\+\[^\n\]*)*" $text] 0]
regsub -all {\n\+?} $header { } header
set expected ".subckt $cell [join $pins]"
if {$header eq ""} {
    lappend problems "no .subckt line (is top_is_subckt set in $rcfile?)"
} elseif {[join $header] ne $expected} {
    lappend problems "header is '[join $header]', expected '$expected'"
}
if {![regexp -line -nocase {^\.ends\s*$} $text]} {
    lappend problems "no .ends line"
}

if {[llength $problems] > 0} {
    file delete -force $scratch
    fail "$schematic: [join $problems {; }]"
}

write_text $target $text
file delete -force $scratch
puts "netlist: $target"
