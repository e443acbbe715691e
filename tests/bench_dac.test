source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] tank_decks.tcl]

tank::setup bench_dac
set figure_names {below_icrit_pct above_icrit_pct step_pct step_own_pct icrit_ua code code0_ua code31_ua
    bank_code bank_mhz conductances mismatch remeasured}
set nominal_ua 100.0

# STAND-IN CORE
# Tap current and tank conductance follow the ICRIT code through tables of 32 values (uA and uS),
# across a fixed tank that resonates at 403.5 MHz with the bench coil. The table is the whole
# tank's conductance, so the coil's own loss is taken off it inside the core.
proc dac_core {currents conductances} {
    if {[llength $currents] != 32 || [llength $conductances] != 32} { error "tables need 32 codes" }
    set current_points {}
    set conductance_points {}
    for {set code 0} {$code < 32} {incr code} {
        lappend current_points $code [expr {[lindex $currents $code] * 0.5e-6}]
        lappend conductance_points $code [expr {[lindex $conductances $code] * 1e-6 - [coil_siemens 403.5]}]
    }
    set lines [list ".subckt sro_core $tank::ports" $tank::reference_load]
    lappend lines "bcode code 0 V=\{(v(ICRIT\[0\]) + 2*v(ICRIT\[1\]) + 4*v(ICRIT\[2\]) + 8*v(ICRIT\[3\]) + 16*v(ICRIT\[4\])) / v(VDD)\}"
    lappend lines "btailp TANKP VSS I=\{pwl(v(code), [join $current_points {, }])\}"
    lappend lines "btailn TANKN VSS I=\{pwl(v(code), [join $current_points {, }])\}"
    lappend lines "ctank TANKP TANKN [tank::exact_cap 403.5]"
    lappend lines "bloss TANKP TANKN I=\{pwl(v(code), [join $conductance_points {, }]) * v(TANKP, TANKN)\}"
    lappend lines ".ends"
    return [join $lines \n]
}

proc coil_siemens {mhz} {
    set reactance [expr {2 * $tank::pi * $mhz * 1e6 * $tank::coil_henry}]
    return [expr {$tank::coil_ohm / ($tank::coil_ohm ** 2 + $reactance ** 2)}]
}

# The dac bench, its nominal I_crit set to 100 uA (or the given figure) in place of the committed
# include, and optionally run as a mismatch sample.
proc dac_figures {name currents conductances {nominal ""} {sample 0}} {
    if {$nominal eq ""} { set nominal $::nominal_ua }
    set text [tank::text [file join $harness::root benches dac.sp]]
    set params ".param icrit_nominal_ua = $nominal bank_nominal = 5 bank_nominal_mhz = 403.5"
    if {$sample} { append params "\n.param mc_mm_switch = 1" }
    set count [regsub -line {^\.include benches/icrit_nominal\.inc$} $text $params text]
    if {$count != 1} { error "the dac bench does not include benches/icrit_nominal.inc once" }
    set body [join [lrange [split $text \n] 1 end] \n]
    return [tank::checked_run $name [dac_core $currents $conductances] $body $::figure_names]
}

# Tap currents from 100 uA in steps of 5 uA, and a conductance that is a line in the tap current.
proc even_currents {} { lmap code [lrange [lsearch -all [lrepeat 32 x] x] 0 end] { expr {100.0 + 5.0 * $code} } }
proc line_conductance {currents crossing_ua slope_us_per_ua} {
    return [lmap current $currents { expr {$slope_us_per_ua * ($crossing_ua - $current)} }]
}

proc expect_span {figures icrit_ua first_ua last_ua} {
    expect_near [dict get $figures icrit_ua] $icrit_ua 1e-4 "icrit_ua"
    expect_near [dict get $figures below_icrit_pct] [expr {100.0 * ($icrit_ua - $first_ua) / $icrit_ua}] 1e-4 "below_icrit_pct"
    expect_near [dict get $figures above_icrit_pct] [expr {100.0 * ($last_ua - $icrit_ua) / $icrit_ua}] 1e-4 "above_icrit_pct"
}

# BRACKETING
case falling_conductance {
    set currents [even_currents]
    set figures [dac_figures falling $currents [line_conductance $currents 161.5 2.0]]
    expect_span $figures 161.5 100 255
    expect {[dict get $figures code] == 12} "code [dict get $figures code]"
    expect_near [dict get $figures step_pct] 5.0 1e-6 "step_pct"
    expect_near [dict get $figures step_own_pct] [expr {500.0 / 161.5}] 1e-4 "step_own_pct"
}

case rising_conductance {
    set currents [even_currents]
    set figures [dac_figures rising $currents [line_conductance $currents 161.5 -2.0]]
    expect_span $figures 161.5 100 255
    expect {[dict get $figures code] == 12}
}

# The line through the end codes lands far above the crossing, at code 23, and the search must
# come down to codes 8 and 9.
case crossing_below_first_guess {
    set currents [even_currents]
    set conductances [lmap code [lsearch -all [lrepeat 32 x] x] {
        expr {$code <= 8 ? 100.0 - 11.25 * $code : -10.0 - 20.0 * ($code - 9) / 22.0}
    }]
    set figures [dac_figures guess_high $currents $conductances]
    expect_span $figures [expr {140.0 + 5.0 * 10.0 / 20.0}] 100 255
    expect {[dict get $figures code] == 8}
}

# Here it lands low, near code 15, and the search must climb to codes 22 and 23.
case crossing_above_first_guess {
    set currents [even_currents]
    set conductances [lmap code [lsearch -all [lrepeat 32 x] x] {
        expr {$code <= 22 ? 100.0 - 90.0 * $code / 22.0 : -10.0 - 90.0 * ($code - 23) / 8.0}
    }]
    set figures [dac_figures guess_low $currents $conductances]
    expect_span $figures [expr {210.0 + 5.0 * 10.0 / 20.0}] 100 255
    expect {[dict get $figures code] == 22}
}

# A nominal I_crit that lands between the two codes around the crossing needs no other code.
case nominal_guess_brackets_at_once {
    set currents [even_currents]
    set figures [dac_figures guess_right $currents [line_conductance $currents 161.5 2.0] 161]
    expect_span $figures 161.5 100 255
    expect {[dict get $figures conductances] == 2} "[dict get $figures conductances] codes measured"
}

# A guess far off still ends at the crossing.
case nominal_guess_far_off {
    set currents [even_currents]
    foreach nominal {60 400} {
        set figures [dac_figures guess_off_$nominal $currents [line_conductance $currents 161.5 2.0] $nominal]
        expect_span $figures 161.5 100 255
    }
}

# A mismatch sample takes the committed bank code, resonance and I_crit, and measures no
# conductance. Its span figures then read against the committed I_crit.
case sample_takes_committed_bank_and_icrit {
    set currents [even_currents]
    set figures [dac_figures sample $currents [line_conductance $currents 161.5 2.0] 150 1]
    expect {[dict get $figures mismatch] == 1}
    expect {[dict get $figures bank_code] == 5} "bank code [dict get $figures bank_code]"
    expect_near [dict get $figures bank_mhz] 403.5 1e-9 "bank resonance"
    expect {[dict get $figures conductances] == 0} "[dict get $figures conductances] codes measured"
    expect_span $figures 150.0 100 255
    expect {[dict get $figures code] == 9} "code [dict get $figures code]"
}

case corner_searches_bank {
    set currents [even_currents]
    set figures [dac_figures corner $currents [line_conductance $currents 161.5 2.0]]
    expect {[dict get $figures mismatch] == 0}
    expect_near [dict get $figures bank_mhz] 403.5 0.01 "bank resonance"
}

# NO CROSSING
# Still damped at code 31: I_crit lies on the line through codes 30 and 31, above the DAC.
case damped_at_every_code {
    set currents [even_currents]
    set figures [dac_figures damped $currents [line_conductance $currents 300.0 2.0]]
    expect_span $figures 300.0 100 255
    expect {[dict get $figures above_icrit_pct] < 0}
    expect {[dict get $figures code] == 31}
}

case growing_at_every_code {
    set currents [even_currents]
    set figures [dac_figures growing $currents [line_conductance $currents 80.0 2.0]]
    expect_span $figures 80.0 100 255
    expect {[dict get $figures below_icrit_pct] < 0}
    expect {[dict get $figures code] == 0}
}

# A conductance that the DAC does not move names no crossing; I_crit is then read as 1 A, so the
# above row fails.
case flat_conductance {
    set figures [dac_figures flat [even_currents] [lrepeat 32 50.0]]
    expect {[dict get $figures above_icrit_pct] < 0}
}

# STEPS
# Every step is 4 uA but one, and the largest is found wherever it lies.
proc one_large_step {where size} {
    set currents {}
    set current 100.0
    for {set code 0} {$code < 32} {incr code} {
        if {$code > 0} { set current [expr {$current + ($code == $where ? $size : 4.0)}] }
        lappend currents $current
    }
    return $currents
}

case step_just_past_limit {
    set currents [one_large_step 17 5.01]
    set figures [dac_figures step_past $currents [line_conductance $currents 150.0 2.0]]
    expect_near [dict get $figures step_pct] 5.01 1e-6 "step_pct"
    expect {[dict get $figures step_pct] > 5}
}

case step_just_inside_limit {
    set currents [one_large_step 17 4.99]
    set figures [dac_figures step_inside $currents [line_conductance $currents 150.0 2.0]]
    expect_near [dict get $figures step_pct] 4.99 1e-6 "step_pct"
}

case largest_step_early_and_late {
    foreach where {1 31} {
        set currents [one_large_step $where 7.0]
        set figures [dac_figures step_at_$where $currents [line_conductance $currents 150.0 2.0]]
        expect_near [dict get $figures step_pct] 7.0 1e-6 "step_pct with the large step at code $where"
    }
}

# A code that stands out from both neighbours is measured again on its own. The stand-in keeps it
# there, so the step row still sees it.
case spike_measured_again_and_kept {
    set currents [even_currents]
    lset currents 17 [expr {[lindex $currents 17] + 40.0}]
    set figures [dac_figures spike $currents [line_conductance $currents 150.0 2.0]]
    expect {[dict get $figures remeasured] == 1} "[dict get $figures remeasured] codes measured again"
    expect_near [dict get $figures step_pct] 45.0 1e-6 "step_pct"
}

case smooth_sweep_measured_once {
    set currents [even_currents]
    set figures [dac_figures smooth $currents [line_conductance $currents 150.0 2.0]]
    expect {[dict get $figures remeasured] == 0}
}

# A falling step is as large as a rising one.
case falling_step_counts {
    set currents [one_large_step 9 -6.0]
    set figures [dac_figures step_down $currents [line_conductance $currents 150.0 2.0]]
    expect_near [dict get $figures step_pct] 6.0 1e-6 "step_pct"
}

# BROKEN INPUT
case missing_core_fails {
    expect_error { tank::checked_run dac_missing "" [join [lrange [split [tank::text [file join $harness::root benches dac.sp]] \n] 1 end] \n] $::figure_names } "ngspice*"
}

case short_table_fails {
    expect_error { dac_core [lrange [even_currents] 0 30] [lrepeat 32 1.0] } "*32 codes*"
}

finish
