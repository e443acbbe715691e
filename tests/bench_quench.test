source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] tank_decks.tcl]

tank::setup bench_quench

# STAND-IN WAVEFORMS
# The differential tank voltage and the supply current as piecewise-linear sources, measured by
# benches/quench.ngs with the edge at 20 ns, T_on 400 ns and a 1000 ns period unless told
# otherwise. Steps take 0.1 ns up to stop.
proc quench_deck {name vpoints ipoints args} {
    set options [dict merge {edge 20e-9 on 400e-9 period 1000e-9 stop 1100n vdiff "v(d)" isupply "i(vi) * -1"} $args]
    dict with options {}
    set lines [list "vd d 0 pwl([join $vpoints { }])" "rd d 0 1" "vi i 0 pwl([join $ipoints { }])" "ri i 0 1" \
        ".control" "setplot const" "let quench_edge = $edge" "let quench_on = $on" "let quench_period = $period" \
        "tran 0.1n $stop 0 0.1n"]
    if {$vdiff ne ""} { lappend lines "let quench_vdiff = $vdiff" }
    if {$isupply ne ""} { lappend lines "let quench_isupply = $isupply" }
    lappend lines "source benches/quench.ngs" "setplot const" "print t_swing_ns swing_mv i_avg_ua residual_uv" ".endc" ".end"
    return [tank::checked_run $name "" [join $lines \n] {t_swing_ns swing_mv i_avg_ua residual_uv}]
}

# The supply source vi sets v(i); i(vi) is then -v(i) / 1 ohm, so "i(vi) * -1" reads v(i) as amperes.
set flat {0 100u 1100n 100u}

# A ramp of the swing from 0 at the edge (20 ns) to peak (V) at 20 ns + span (ns), held after.
proc ramp {peak span} {
    set end [expr {(20 + $span) * 1e-9}]
    return [list 0 0 20n 0 $end $peak 1100n $peak]
}

proc figure {name vpoints ipoints what args} {
    return [dict get [quench_deck $name $vpoints $ipoints {*}$args] $what]
}

# SWING
# A ramp to 400 mV over 200 ns crosses 200 mV 100 ns after the edge, in either polarity.
case swing_positive {
    expect_near [figure positive [ramp 0.4 200] $::flat t_swing_ns] 100.0 0.001 "t_swing_ns"
}

case swing_negative {
    expect_near [figure negative [ramp -0.4 200] $::flat t_swing_ns] 100.0 0.001 "t_swing_ns"
}

# A swing that tops out at 199 mV never reaches 200 mV: the figure is 1200, above the row.
case swing_never_reached {
    set figures [quench_deck never [ramp 0.199 200] $::flat]
    expect_near [dict get $figures t_swing_ns] 1200 1e-9 "t_swing_ns"
    expect_near [dict get $figures swing_mv] 199 0.001 "swing_mv"
}

# Crossing 200 mV at 1000.5 ns after the edge, just past the 1000 ns row, still before the next
# edge of a 1100 ns period.
case swing_just_past_1000 {
    set figure [figure late [ramp 0.4 2001] $::flat t_swing_ns period 1100e-9 stop 1200n]
    expect_near $figure 1000.5 0.0002 "t_swing_ns"
    expect {$figure > 1000}
}

# A swing over 200 mV before the edge (the previous period) does not count.
case swing_before_edge {
    set points {0 0.5 10n 0.5 15n 0 20n 0 220n 0.4 1100n 0.4}
    expect_near [figure early $points $::flat t_swing_ns] 100.0 0.001 "t_swing_ns"
}

# The operating swing is the largest magnitude inside the active window only: a 300 mV peak
# inside it and a 600 mV one after T_on, in both orders of sign.
case operating_swing_inside_window {
    set points {0 0 20n 0 200n 0.3 220n 0 500n 0 520n -0.6 540n 0 1100n 0}
    expect_near [figure window $points $::flat swing_mv] 300 0.001 "swing_mv"
    set points {0 0 20n 0 200n -0.3 220n 0 500n 0 520n 0.6 540n 0 1100n 0}
    expect_near [figure window_swapped $points $::flat swing_mv] 300 0.001 "swing_mv"
}

# AVERAGE CURRENT
# 100 uA during the first 400 ns of the period and 20 uA after: (400 x 100 + 600 x 20) / 1000 =
# 52 uA. Currents before the edge and after the next edge are left out.
case average_of_period {
    set ipoints {0 900u 19.9n 900u 20n 100u 420n 100u 420.1n 20u 1020n 20u 1020.1n 900u 1100n 900u}
    expect_near [figure average [ramp 0.4 200] $ipoints i_avg_ua] 52.0 0.002 "i_avg_ua"
}

# RESIDUAL
# Two peaks in the last 5 ns before the next edge (1020 ns), 30 and 50 uV, in both orders, and a
# 1 mV peak 10 ns before the edge, outside the window.
proc residual_points {first second} {
    return [list 0 0 20n 0 220n 0.4 420n 0.4 421n 0 1009n 0 1010n 1m 1011n 0 \
        1016n 0 1016.5n $first 1017n 0 1018n 0 1018.5n $second 1019n 0 1100n 0]
}

case residual_larger_second {
    expect_near [figure res_a [residual_points 30u -50u] $::flat residual_uv] 50 0.001 "residual_uv"
}

case residual_larger_first {
    expect_near [figure res_b [residual_points -50u 30u] $::flat residual_uv] 50 0.001 "residual_uv"
}

# MISSING AND GARBLED INPUT
# The run must stop on an ngspice error and print no figure, for the reason given.
proc quench_failure {name vpoints ipoints reason args} {
    expect_error { quench_deck $name $vpoints $ipoints {*}$args } "ngspice*"
    set handle [open [file join $tank::scratch $name.log]]
    set output [read $handle]
    close $handle
    if {[regexp -line {^\s*t_swing_ns = } $output]} { error "$name printed t_swing_ns" }
    if {![string match -nocase "*$reason*" $output]} { error "$name did not stop with '$reason'" }
}

case average_window_ends_early {
    quench_failure early_end [ramp 0.4 200] $::flat "ends before the next edge" stop 900n
}

case missing_tank_voltage {
    quench_failure no_vdiff [ramp 0.4 200] $::flat "no tank-voltage or supply-current waveform" vdiff ""
}

case missing_supply_current {
    quench_failure no_isupply [ramp 0.4 200] $::flat "no tank-voltage or supply-current waveform" isupply ""
}

case garbled_waveform {
    quench_failure nan [ramp 0.4 200] $::flat "not a finite number" vdiff "v(d) * (1e200 * 1e200 - 1e200 * 1e200)"
}

case edge_at_waveform_start {
    quench_failure at_start [ramp 0.4 200] $::flat "does not start before the edge" edge 0
}

case zero_on_time {
    quench_failure zero_on [ramp 0.4 200] $::flat "T_on is not a positive number" on 0
}

finish
