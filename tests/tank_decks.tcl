namespace eval tank {
    variable deck [file join $harness::root benches tank.sp]
    variable include [file join $harness::root benches calibrate.inc]
    variable coil_henry 18.5e-9
    variable coil_ohm 1.56
    variable target_mhz 403.5
    variable pi [expr {acos(-1)}]
    variable ports "VDD VSS TANKP TANKN IREF EN QUENCH CG\[1\] CG\[0\] ICRIT\[4\] ICRIT\[3\] ICRIT\[2\] ICRIT\[1\] ICRIT\[0\] BANK\[6\] BANK\[5\] BANK\[4\] BANK\[3\] BANK\[2\] BANK\[1\] BANK\[0\]"
    variable scratch ""
    # IREF sinks its current in the real core, so every stand-in gives it a path to VSS. The
    # calibration reads VG to reject false states, so every stand-in has that net too.
    variable reference_load "riref IREF VSS 500k\nrvg vg VSS 1meg"
}

# NGSPICE SET-UP
# The project root goes on the sourcepath, as signoff puts it there, so that the deck's
# include and the scripts it sources are found from any folder.
proc tank::setup {name} {
    variable scratch [harness::scratch $name]
    set handle [open [file join $scratch .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10"
    puts $handle "setcs sourcepath = ( \$sourcepath '$harness::root' )"
    close $handle
    set ::env(SPICE_USERINIT_DIR) $scratch
}

# The bench diode and the bank need the kit's transistor, MiM and resistor models.
source [file join $harness::root benches models.tcl]

proc tank::kit_models {{vdd 0.75}} {
    return [models::header tt $vdd 27]
}

# STAND-IN CORES
# The stand-in reads its code from the BANK nets, as the bank will. Its capacitance puts Im(Z) = 0
# at exactly the given frequency with the bench coil, the coil resistance included.
proc tank::bank_core {mhz {loss_ohm ""}} {
    variable ports
    variable coil_henry
    variable coil_ohm
    variable pi
    regsub -all {\mcode\M} $mhz {v(code)} mhz
    variable reference_load
    set lines [list ".subckt sro_core $ports" $reference_load]
    lappend lines "bcode code 0 V=\{(v(BANK\[0\]) + 2*v(BANK\[1\]) + 4*v(BANK\[2\]) + 8*v(BANK\[3\]) + 16*v(BANK\[4\]) + 32*v(BANK\[5\]) + 64*v(BANK\[6\])) / v(VDD)\}"
    lappend lines "ctank TANKP TANKN C=\{$coil_henry / ($coil_ohm**2 + (2*$pi*($mhz)*1e6*$coil_henry)**2)\}"
    if {$loss_ohm ne ""} { lappend lines "rloss TANKP TANKN $loss_ohm" }
    lappend lines ".ends"
    return [join $lines \n]
}

# A bank whose bits add up, as the real bank's branches do: code 0 at c0 farads, and every bit
# adding its own capacitance from the list (bit 0 first, missing bits add nothing).
proc tank::bit_core {c0 deltas {loss_ohm ""}} {
    variable ports
    set terms [list $c0]
    for {set bit 0} {$bit < [llength $deltas]} {incr bit} {
        lappend terms "[lindex $deltas $bit] * v(BANK\[$bit\]) / v(VDD)"
    }
    variable reference_load
    set lines [list ".subckt sro_core $ports" $reference_load "ctank TANKP TANKN C=\{[join $terms { + }]\}"]
    if {$loss_ohm ne ""} { lappend lines "rloss TANKP TANKN $loss_ohm" }
    lappend lines ".ends"
    return [join $lines \n]
}

# Capacitance of a code of such a bank
proc tank::bit_farad {c0 deltas code} {
    set total $c0
    for {set bit 0} {$bit < [llength $deltas]} {incr bit} {
        if {($code >> $bit) & 1} { set total [expr {$total + [lindex $deltas $bit]}] }
    }
    return $total
}

# Resonance with the bench coil, its resistance included, of a capacitance across the tank
proc tank::exact_mhz {farad} {
    variable coil_henry
    variable coil_ohm
    variable pi
    return [expr {sqrt($coil_henry / $farad - $coil_ohm ** 2) / $coil_henry / (2 * $pi) / 1e6}]
}

proc tank::fixed_core {farad} {
    variable ports
    variable reference_load
    return ".subckt sro_core $ports\n$reference_load\nctank TANKP TANKN $farad\n.ends"
}

proc tank::exact_cap {mhz} {
    variable coil_henry
    variable coil_ohm
    variable pi
    set omega [expr {2 * $pi * $mhz * 1e6}]
    return [expr {$coil_henry / ($coil_ohm ** 2 + ($omega * $coil_henry) ** 2)}]
}

proc tank::formula_mhz {farad} {
    variable coil_henry
    variable pi
    return [expr {1e-6 / (2 * $pi * sqrt($coil_henry * $farad))}]
}

# DECKS
proc tank::text {path} {
    if {![file readable $path]} { error "no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The bench without its title and its own last control block: supplies, coil, core and calibration.
proc tank::circuit {} {
    variable deck
    set lines [lrange [split [tank::text $deck] \n] 1 end]
    set end [lindex [lsearch -all -exact $lines .control] end]
    if {$end eq ""} { error "the deck has no .control line" }
    return [join [lrange $lines 0 [expr {$end - 1}]] \n]
}

# The whole bench without its title
proc tank::bench {} {
    variable deck
    return [join [lrange [split [tank::text $deck] \n] 1 end] \n]
}

proc tank::run {name core body {vdd 0.75}} {
    variable scratch
    set path [file join $scratch $name.sp]
    set handle [open $path w]
    puts $handle [join [list "$name deck" [tank::kit_models $vdd] $core $body] \n]
    close $handle
    set started [clock milliseconds]
    lassign [run_command ngspice -b $path] status output
    set handle [open [file join $scratch $name.log] w]
    puts $handle $output
    close $handle
    return [list $status $output [expr {[clock milliseconds] - $started}]]
}

# Every named figure must be printed as a number, and an ngspice error voids the run.
proc tank::figures {output names} {
    if {[regexp -line -nocase {^\s*error.*$} $output line]} { error "ngspice: $line" }
    set figures {}
    foreach {whole name value} [regexp -all -inline -line {^\s*(?:\w+\.)?(\w+) = (\S+)\s*$} $output] {
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} { error "$name is not printed" }
        if {![string is double -strict [dict get $figures $name]]} { error "$name is not a number" }
    }
    return $figures
}

proc tank::checked_run {name core body names {vdd 0.75}} {
    lassign [tank::run $name $core $body $vdd] status output
    if {$status != 0} {
        set reason [string range $output end-300 end]
        regexp -line {^.*(?:error|too many|too few).*$} $output reason
        error "ngspice exit $status: [string trim $reason]"
    }
    return [tank::figures $output $names]
}
