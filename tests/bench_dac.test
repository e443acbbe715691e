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

# Both codes of each step that stands out are measured again on their own: a code 40 uA high
# brings its neighbours along. The stand-in keeps the values, so the step row still sees them.
case spike_measured_again_and_kept {
    set currents [even_currents]
    lset currents 17 [expr {[lindex $currents 17] + 40.0}]
    set figures [dac_figures spike $currents [line_conductance $currents 150.0 2.0]]
    expect {[dict get $figures remeasured] == 3} "[dict get $figures remeasured] codes measured again"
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

# FALSE SOLUTIONS
# A stand-in whose tail state s is bistable at some sweep indices. Its sweep index comes back from
# the Gray-coded ICRIT bits in one expression of comparisons, and the tables read it rounded, so
# that Newton sees no slope in them and s stays near the root it starts from. At each index the
# bias table sets s: -10 leaves only s = 0 (live), +10 only s = 1, 0 both. At an index marked in the leak table, s = 1 turns the tail off and
# draws the given current from VSS to ground inside the core, so the bench's sources no longer
# add up: what ngspice gave on dac mismatch sample 30. Where the leak table is 0, s = 1 changes
# nothing, unless a factor table scales the tail there.
proc false_core {currents bias leak_a {factor ""}} {
    if {$factor eq ""} { set factor [lmap leak $leak_a { expr {$leak > 1e-3 ? 0.0 : 1.0} }] }
    set lines [split [dac_core $currents [line_conductance $currents 150.0 2.0]] \n]
    set core [lrange $lines 0 end-1]
    set upper "(v(ICRIT\[4\]) > 0.5*v(VDD))"
    set terms [list "16*$upper"]
    foreach bit {3 2 1 0} {
        set upper "abs((v(ICRIT\[$bit\]) > 0.5*v(VDD)) - $upper)"
        lappend terms "[expr {1 << $bit}]*$upper"
    }
    lappend core "bindex index 0 V=\{[join $terms { + }]\}"
    set points {bias {} leak {} factor {}}
    for {set index 0} {$index < 32} {incr index} {
        dict lappend points bias $index [lindex $bias $index]
        dict lappend points leak $index [lindex $leak_a $index]
        dict lappend points factor $index [lindex $factor $index]
    }
    set table {pwl(floor(v(index) + 0.5), %s)}
    lappend core "bstate s 0 I=\{v(s) - 0.5 - 0.5*tanh(16*(v(s) - 0.5) + [format $table [join [dict get $points bias] {, }]])\}"
    lappend core "bleak VSS 0 I=\{v(s) * [format $table [join [dict get $points leak] {, }]]\}"
    set scale " * (1 - v(s) * (1 - [format $table [join [dict get $points factor] {, }]]))"
    set core [lmap line $core {
        if {[regexp {^btail[pn] } $line]} { regsub {\}$} $line "$scale\}" line }
        set line
    }]
    lappend core ".ends"
    return [join $core \n]
}

proc false_figures {name core} {
    set text [tank::text [file join $harness::root benches dac.sp]]
    regsub -line {^\.include benches/icrit_nominal\.inc$} $text \
        ".param icrit_nominal_ua = 100 bank_nominal = 5 bank_nominal_mhz = 403.5" text
    return [tank::checked_run $name $core [join [lrange [split $text \n] 1 end] \n] $::figure_names]
}

# Sweep indices 13 and 16 have s = 1 alone, harmless there; below 13 only s = 0 exists. The
# upward sweep keeps s = 1 from 13 on, so 14, 15 and 17 to 31 break the current law. The
# downward sweep starts at 31 on s = 0 and holds it down to 17; 16 forces s = 1, which 15 and
# 14 keep. Those two are then measured by operating points of their own, which start from 0.
case false_points_measured_again {
    set currents [even_currents]
    set bias [lrepeat 32 0]
    for {set index 0} {$index < 13} {incr index} { lset bias $index -10 }
    lset bias 13 10
    lset bias 16 10
    set leak [lrepeat 32 3e-3]
    for {set index 0} {$index < 13} {incr index} { lset leak $index 0 }
    lset leak 13 0
    lset leak 16 0
    set figures [false_figures false_fixed [false_core $currents $bias $leak]]
    expect {[dict get $figures remeasured] == 17} "[dict get $figures remeasured] points measured again"
    expect_near [dict get $figures step_pct] 5.0 1e-4 "step_pct"
    expect_near [dict get $figures code0_ua] 100.0 1e-4 "code0_ua"
    expect_near [dict get $figures code31_ua] 255.0 1e-4 "code31_ua"
}

# A point that breaks the law in every analysis stops the run.
case false_point_everywhere_fails {
    set leak [lrepeat 32 0]
    lset leak 20 3e-3
    expect_error { false_figures false_stays [false_core [even_currents] [lrepeat 32 10] $leak] } "ngspice*"
}

# The limit is 0.5 uA: 0.51 uA missing at one index stops the run, 0.49 uA does not.
case false_limit_just_past {
    set leak [lrepeat 32 0]
    lset leak 7 0.51e-6
    expect_error { false_figures false_past [false_core [even_currents] [lrepeat 32 10] $leak] } "ngspice*"
}

case false_limit_just_inside {
    set leak [lrepeat 32 0]
    lset leak 7 0.49e-6
    set figures [false_figures false_inside [false_core [even_currents] [lrepeat 32 10] $leak]]
    expect {[dict get $figures remeasured] == 0} "[dict get $figures remeasured] points measured again"
}

# A false state that keeps the current law: index 24 forces s = 1, and 25 to 27 keep it with the
# tail 25% low, which are codes 21, 23 and 22. The step into that run stands out, so codes 20
# and 21 are measured alone, and as each value is put right the next low code stands out in turn,
# 22 and then 23; code 24 then no longer does.
case balanced_false_run_measured_again {
    set bias [lrepeat 32 -10]
    lset bias 24 10
    foreach index {25 26 27} { lset bias $index 0 }
    set factor [lrepeat 32 1.0]
    foreach index {25 26 27} { lset factor $index 0.75 }
    set figures [false_figures false_run [false_core [even_currents] $bias [lrepeat 32 0] $factor]]
    expect {[dict get $figures remeasured] == 4} "[dict get $figures remeasured] codes measured again"
    expect_near [dict get $figures step_pct] 5.0 1e-4 "step_pct"
}

# A stand-in whose VG follows a table by sweep index, and at index 0 also a state s that is
# bistable there and forced to 1 elsewhere. With s = 0 the tail is off and VG stands 0.9 V
# lower, and the sources still add up: what ngspice gave on dac mismatch sample 10 from a cold
# start at code 0. The upward sweep and an operating point alone start cold; the downward
# sweep reaches index 0 from index 1 with s = 1.
proc vg_core {currents cold vg_volts} {
    set lines [split [dac_core $currents [line_conductance $currents 150.0 2.0]] \n]
    set core [lsearch -all -inline -not -regexp [lrange $lines 0 end-1] {^rvg }]
    set upper "(v(ICRIT\[4\]) > 0.5*v(VDD))"
    set terms [list "16*$upper"]
    foreach bit {3 2 1 0} {
        set upper "abs((v(ICRIT\[$bit\]) > 0.5*v(VDD)) - $upper)"
        lappend terms "[expr {1 << $bit}]*$upper"
    }
    lappend core "bindex index 0 V=\{[join $terms { + }]\}"
    set bias [lrepeat 32 10]
    if {$cold} { lset bias 0 0 }
    set bias_points {}
    set vg_points {}
    for {set index 0} {$index < 32} {incr index} {
        lappend bias_points $index [lindex $bias $index]
        lappend vg_points $index [lindex $vg_volts $index]
    }
    set table {pwl(floor(v(index) + 0.5), %s)}
    lappend core "bstate s 0 I=\{v(s) - 0.5 - 0.5*tanh(16*(v(s) - 0.5) + [format $table [join $bias_points {, }]])\}"
    lappend core "bvg vg VSS V=\{[format $table [join $vg_points {, }]] - 0.9*(1 - v(s))\}"
    set core [lmap line $core {
        if {[regexp {^btail[pn] } $line]} { regsub {\}$} $line " * v(s)\}" line }
        set line
    }]
    lappend core ".ends"
    return [join $core \n]
}

case cold_false_state_put_right {
    set figures [false_figures vg_cold [vg_core [even_currents] 1 [lrepeat 32 0.4]]]
    expect {[dict get $figures remeasured] == 1} "[dict get $figures remeasured] points measured again"
    expect_near [dict get $figures code0_ua] 100.0 1e-4 "code0_ua"
    expect_near [dict get $figures step_pct] 5.0 1e-4 "step_pct"
}

# The floor is -0.1 V: VG at -0.11 V at one index in every analysis stops the run, -0.09 V does not.
case vg_floor_just_past {
    set vg [lrepeat 32 0.4]
    lset vg 7 -0.11
    expect_error { false_figures vg_past [vg_core [even_currents] 0 $vg] } "ngspice*"
}

case vg_floor_just_inside {
    set vg [lrepeat 32 0.4]
    lset vg 7 -0.09
    set figures [false_figures vg_inside [vg_core [even_currents] 0 $vg]]
    expect {[dict get $figures remeasured] == 0} "[dict get $figures remeasured] points measured again"
}

# BROKEN INPUT
case missing_core_fails {
    expect_error { tank::checked_run dac_missing "" [join [lrange [split [tank::text [file join $harness::root benches dac.sp]] \n] 1 end] \n] $::figure_names } "ngspice*"
}

case short_table_fails {
    expect_error { dac_core [lrange [even_currents] 0 30] [lrepeat 32 1.0] } "*32 codes*"
}

finish
