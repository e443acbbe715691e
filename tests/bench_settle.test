source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] tank_decks.tcl]

tank::setup bench_settle

# STAND-IN WAVEFORMS
# A piecewise-linear tap current in uA, measured by benches/settle.ngs with the edge at 20 ns, a
# 450 ns window and a 100 uA reference unless told otherwise. Steps take 0.1 ns.
proc settle_deck {name points {reference 100} {edge 20e-9} {end 470e-9} {stop 500n} {measured "v(x)"}} {
    set lines [list "vx x 0 pwl([join $points { }])" "rx x 0 1" ".control" "setplot const" \
        "let settle_edge = $edge" "let settle_end = $end" "let settle_ref_ua = $reference" \
        "tran 0.1n $stop 0 0.1n"]
    if {$measured ne ""} { lappend lines "let settle_ua = $measured" }
    lappend lines "source benches/settle.ngs" "setplot const" "print settle_ns settle_window_ns" ".endc" ".end"
    return [tank::checked_run $name "" [join $lines \n] {settle_ns settle_window_ns}]
}

# A current at level from 0 to start (ns), then a step to 100 uA held to 600 ns.
proc step_points {start {level 0}} {
    set start [expr {$start * 1e-9}]
    return [list 0 $level $start $level [expr {$start + 0.1e-9}] 100 600n 100]
}

proc settle_ns {name points args} {
    return [dict get [settle_deck $name $points {*}$args] settle_ns]
}

# ENTRY
# The trailing 5 ns average of a step reaches 90 uA 4.5 ns after it, and is last outside one
# 0.1 ns point before that.
case step_entry {
    expect_near [settle_ns step [step_points 60]] 44.4 0.004 "settle_ns"
}

case just_past_100ns {
    set figure [settle_ns past [step_points 115.7]]
    expect_near $figure 100.1 0.002 "settle_ns"
    expect {$figure > 100}
}

case just_inside_100ns {
    set figure [settle_ns inside [step_points 115.3]]
    expect_near $figure 99.7 0.002 "settle_ns"
    expect {$figure < 100}
}

# The band holds from 20 ns, leaves for a 20 ns dip to 80 uA at 80 ns and comes back: the
# average is outside while more than half of its 5 ns lies in the dip, up to 102.5 ns.
case enters_and_leaves {
    set points {0 0 20n 0 20.1n 100 80n 100 80.1n 80 100n 80 100.1n 100 600n 100}
    expect_near [settle_ns leaves $points] 82.5 0.003 "settle_ns"
}

# An overshoot to 125 uA counts as outside as a dip does.
case overshoot {
    set points {0 0 20n 0 20.1n 125 150n 125 150.1n 100 600n 100}
    expect_near [settle_ns overshoot $points] 133.0 0.002 "settle_ns"
}

# LAST EXCURSION
# Two dips, a deep one and a shallow one, in both orders: the later one sets the figure.
case deep_dip_first {
    set points {0 0 20n 0 20.1n 100 50n 100 50.1n 40 60n 40 60.1n 100 200n 100 200.1n 85 220n 85 220.1n 100 600n 100}
    expect_near [settle_ns deep_first $points] 201.7 0.002 "settle_ns"
}

case shallow_dip_first {
    set points {0 0 20n 0 20.1n 100 50n 100 50.1n 85 70n 85 70.1n 100 200n 100 200.1n 40 210n 40 210.1n 100 600n 100}
    expect_near [settle_ns shallow_first $points] 194.2 0.002 "settle_ns"
}

# BAND EDGE
# A current that settles 10.2% low never holds the band, and one 9.8% low holds it 5 ns after the
# step, as the average comes within 10% only when nearly all of its 5 ns is past the step.
case just_outside_band {
    expect_near [settle_ns below_band {0 0 60n 0 60.1n 89.8 600n 89.8}] 450 1e-6 "settle_ns"
}

case just_inside_band {
    expect_near [settle_ns in_band {0 0 60n 0 60.1n 90.2 600n 90.2}] 45.0 0.003 "settle_ns"
}

# NEVER IN THE BAND
# The figure is the window's length, above the 100 ns row.
case never_enters {
    set figures [settle_deck never {0 0 20n 0 20.1n 50 600n 50}]
    expect_near [dict get $figures settle_ns] 450 1e-6 "settle_ns"
    expect_near [dict get $figures settle_window_ns] 450 1e-6 "settle_window_ns"
}

case leaves_at_window_end {
    set points {0 0 20n 0 20.1n 100 440n 100 440.1n 70 600n 70}
    expect_near [settle_ns late_exit $points] 450 1e-6 "settle_ns"
}

# MISSING AND GARBLED INPUT
# The run must stop on an ngspice error and print no figure, for the reason given.
proc settle_failure {name points reason args} {
    expect_error { settle_deck $name $points {*}$args } "ngspice*"
    set handle [open [file join $tank::scratch $name.log]]
    set output [read $handle]
    close $handle
    if {[regexp -line {^\s*settle_ns = } $output]} { error "$name printed settle_ns" }
    if {![string match -nocase "*$reason*" $output]} { error "$name did not stop with '$reason'" }
}

case missing_waveform {
    settle_failure missing [step_points 60] "no tap-current waveform" 100 20e-9 470e-9 500n ""
}

case zero_reference {
    settle_failure zero [step_points 60] "reference current is not a positive number" 0
}

case not_a_number {
    settle_failure nan [step_points 60] "not a finite number" 100 20e-9 470e-9 500n "v(x) * (1e200 * 1e200 - 1e200 * 1e200)"
}

case shorter_than_average {
    settle_failure short [step_points 1] "shorter than the 5 ns average" 100 0 3e-9 4n
}

case window_after_waveform {
    settle_failure after [step_points 60] "no point of the waveform" 100 600e-9 900e-9
}

case window_reversed {
    settle_failure reversed [step_points 60] "window ends before the edge" 100 470e-9 20e-9
}

# THE BENCH ON A STAND-IN CORE
# Tap current and tank conductance follow the ICRIT code as in the dac bench's tests: 100 uA at
# code 0 in steps of 5 uA, and a conductance that crosses zero at 161.5 uA, so the calibration
# leaves code 12 (160 uA). The tail follows RUN = not QUENCH through a first-order lag of 10 ns
# with CG at 3 and of 40 ns with CG at 0.
proc settle_core {} {
    set current_points {}
    set conductance_points {}
    set reactance [expr {2 * $tank::pi * 403.5e6 * $tank::coil_henry}]
    set coil [expr {$tank::coil_ohm / ($tank::coil_ohm ** 2 + $reactance ** 2)}]
    for {set code 0} {$code < 32} {incr code} {
        set current [expr {100.0 + 5.0 * $code}]
        lappend current_points $code [expr {$current * 0.5e-6}]
        lappend conductance_points $code [expr {2.0 * (161.5 - $current) * 1e-6 - $coil}]
    }
    set lines [list ".subckt sro_core $tank::ports" $tank::reference_load]
    lappend lines "bcode code 0 V=\{(v(ICRIT\[0\]) + 2*v(ICRIT\[1\]) + 4*v(ICRIT\[2\]) + 8*v(ICRIT\[3\]) + 16*v(ICRIT\[4\])) / v(VDD)\}"
    lappend lines "bdrive drive 0 V=\{1 - v(QUENCH) / v(VDD)\}"
    lappend lines "blag 0 run I=\{(v(drive) - v(run)) / (v(CG\[1\]) > 0.5 * v(VDD) ? 10e-9 : 40e-9)\}" "clag run 0 1"
    lappend lines "btailp TANKP VSS I=\{pwl(v(code), [join $current_points {, }]) * v(run)\}"
    lappend lines "btailn TANKN VSS I=\{pwl(v(code), [join $current_points {, }]) * v(run)\}"
    lappend lines "ctank TANKP TANKN [tank::exact_cap 403.5]"
    lappend lines "bloss TANKP TANKN I=\{pwl(v(code), [join $conductance_points {, }]) * v(TANKP, TANKN)\}"
    lappend lines ".ends"
    return [join $lines \n]
}

# The trailing 5 ns average of 160 (1 - exp(-t / tau)) uA, stepped in 0.1 ns until it holds
# 10% of 161.5 uA, less one step: the last point outside.
proc lag_settle_ns {tau} {
    set time 5.0
    while {1} {
        set average [expr {160.0 * (1.0 - $tau / 5.0 * (exp(-($time - 5.0) / $tau) - exp(-$time / $tau)))}]
        if {abs($average - 161.5) <= 16.15} { return [expr {$time - 0.1}] }
        set time [expr {$time + 0.1}]
    }
}

case bench_on_lagging_core {
    set text [tank::text [file join $harness::root benches settle.sp]]
    set body [join [lrange [split $text \n] 1 end] \n]
    set figures [tank::checked_run bench [settle_core] $body {t_settle_ns t_settle_nocg_ns settle_window_ns icrit_ua code}]
    expect_near [dict get $figures icrit_ua] 161.5 1e-3 "icrit_ua"
    expect {[dict get $figures code] == 12} "code [dict get $figures code]"
    expect_near [dict get $figures settle_window_ns] 400 1e-6 "settle_window_ns"
    expect_near [dict get $figures t_settle_ns] [lag_settle_ns 10.0] 0.02 "t_settle_ns"
    expect_near [dict get $figures t_settle_nocg_ns] [lag_settle_ns 40.0] 0.01 "t_settle_nocg_ns"
}

finish
