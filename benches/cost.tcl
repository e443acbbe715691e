#!/usr/bin/env tclsh

namespace eval cost {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable instance_cap 1600
    variable setup_cap 60.0 ;# CPU-s a set-up
    variable point_cap 0.06 ;# CPU-s an oscillating time point
    variable ci_minutes 100.0
    variable carrier_mhz 403.5
    variable stop_ns 21
    variable ac_points 6
    variable plan benches/cost_plan.tcl
    variable signoff_runs build/signoff/sro_core/spec
    variable reset_marker "calibrate.inc: reset"
    variable ports {VDD VSS TANKP TANKN IREF EN QUENCH CG1 CG0 ICRIT4 ICRIT3 ICRIT2 ICRIT1 ICRIT0
        BANK6 BANK5 BANK4 BANK3 BANK2 BANK1 BANK0}
}

source [file join $cost::root benches models.tcl]
source [file join $cost::root benches icrit_nominal.tcl]

interp alias {} cost::read_text {} nominal::read_text

proc cost::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc cost::number {value what} {
    if {![string is double -strict $value]} { error "$what is not a number: '$value'" }
    return $value
}

# COUNTS

# Lines of a SPICE netlist with their continuations joined.
proc cost::joined_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line "\r"]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# VSS, VDD or nothing, for a net name of the extracted core
proc cost::supply_of {net} {
    if {[regexp {^(VSS|VDD)(__.*)?$} $net -> supply]} { return $supply }
    return ""
}

proc cost::counts {text} {
    set subckts {}
    set devices [dict create]
    set instances 0
    set resistors 0
    set on_vss 0
    set on_vdd 0
    set capacitors 0
    set number 0
    foreach line [cost::joined_lines $text] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set first [string toupper [string index [lindex $words 0] 0]]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            if {[llength $words] < 3} { error "line $number: .subckt without a name and ports" }
            lappend subckts [list [lindex $words 1] [lrange $words 2 end]]
            continue
        }
        switch -- $first {
            X {
                set model ""
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    set model $word
                }
                if {![string match sky130_fd_pr__?* $model] || [llength $words] < 4} {
                    error "line $number: not a kit device: $line"
                }
                dict incr devices $model
                incr instances
            }
            R - C {
                if {[llength $words] < 4} { error "line $number: a [expr {$first eq "R" ? "resistor" : "capacitor"}] needs two nets and a value: $line" }
                if {$first eq "C"} {
                    incr capacitors
                    continue
                }
                incr resistors
                set supplies [lmap net [lrange $words 1 2] { cost::supply_of $net }]
                if {"VSS" in $supplies} { incr on_vss }
                if {"VDD" in $supplies} { incr on_vdd }
            }
        }
    }
    if {[llength $subckts] == 0} { error "the netlist has no .subckt line" }
    if {[llength $subckts] > 1} { error "the netlist holds [llength $subckts] subcircuits, not one flat cell" }
    lassign [lindex $subckts 0] name ports
    return [dict create name $name ports $ports devices $devices instances $instances \
        resistors $resistors resistors_vss $on_vss resistors_vdd $on_vdd capacitors $capacitors]
}

proc cost::verdict {value cap} {
    return [expr {$value <= $cap ? "met" : "over"}]
}

# FIXED DECK

proc cost::deck_text {netlist counts bank_code header} {
    set name [dict get $counts name]
    set nodes {}
    foreach port [dict get $counts ports] {
        set node [string map {[ "" ] ""} $port]
        if {$node ni $cost::ports} { error "port $port of $name is not driven by the cost deck" }
        lappend nodes $node
    }
    foreach node $cost::ports {
        if {$node ni $nodes} { error "$name has no port for $node" }
    }
    if {![string is integer -strict $bank_code] || $bank_code < 0 || $bank_code > 127} {
        error "bank code is not one of 0 to 127: $bank_code"
    }

    set lines [list "sro_core simulation cost, tt, ICRIT 31, BANK $bank_code" $header ".include $netlist" ""]
    lappend lines "* SUPPLIES" "vdd VDD 0 {vdd}" "vss VSS 0 0" ""
    lappend lines "* COIL" "vtap VDD tap 0" "lp tap coilp 9.25n" "rp coilp TANKP 0.78" \
        "ln tap coiln 9.25n" "rn coiln TANKN 0.78" ""
    lappend lines "* REFERENCE AND CONTROL" "vref_supply iref_supply 0 {vdd}" "iref iref_supply IREF 1u" \
        "ven EN 0 {vdd}" "vquench QUENCH 0 0" "vcg1 CG1 0 {vdd}" "vcg0 CG0 0 {vdd}"
    foreach bit {4 3 2 1 0} {
        lappend lines "vicrit$bit ICRIT$bit 0 {vdd}"
    }
    foreach bit {6 5 4 3 2 1 0} {
        lappend lines "vbank$bit BANK$bit 0 [expr {($bank_code >> $bit) & 1 ? "{vdd}" : 0}]"
    }
    lappend lines ""

    # The kick leaves about 6 mV across the tank; its ac 1 drives the AC point as the benches' probe does.
    lappend lines "* KICK" "ikick TANKN TANKP dc 0 ac 1 pulse(0 200u 1n 50p 50p 200p 1)" ""
    lappend lines "xdut [join $nodes] $name" "" ".option klu rshunt=1e11" ""
    lappend lines ".control" "set num_threads=1" "op" "echo cost: after op" "rusage all" \
        "ac lin $cost::ac_points 400e6 406e6" "echo cost: after ac" "rusage all" \
        "tran 0.1n ${cost::stop_ns}n" "echo cost: after tran" "rusage all" ".endc" ".end" ""
    return [join $lines \n]
}

# Runs the deck in its own folder and returns the paths of its log and its time record.
proc cost::run_deck {deck folder} {
    foreach tool {ngspice /usr/bin/time} {
        if {[auto_execok $tool] eq ""} { error "missing tool: $tool" }
    }
    file delete -force $folder
    file mkdir $folder
    cost::write_text [file join $folder deck.sp] $deck
    set log [file join $folder run.log]
    set times [file join $folder time.txt]
    set code [catch {exec /usr/bin/time -f "cpu %U %S wall %e" -o $times ngspice -b [file join $folder deck.sp] >$log 2>@1} message]
    if {$code} { error "ngspice failed ($message); see $log" }
    return [list $log $times]
}

# RUSAGE

# The rusage blocks of a run log, by the stage that the deck echoed before each.
proc cost::blocks {text} {
    set blocks [dict create]
    set stage ""
    foreach line [split $text \n] {
        if {[regexp {^cost: after (\w+)\s*$} $line -> stage]} {
            if {[dict exists $blocks $stage]} { error "the log has two blocks after $stage" }
            dict set blocks $stage ""
            continue
        }
        if {$stage ne ""} { dict append blocks $stage "$line\n" }
    }
    return $blocks
}

proc cost::rusage {text names what} {
    set values [dict create]
    foreach name $names {
        set pattern "^[string map {( \\( ) \\)} $name]\\s*=\\s*(\\S*)\\s*\$"
        set found [regexp -all -inline -line $pattern $text]
        if {[llength $found] == 0} { error "$what: no '$name' line" }
        if {[llength $found] > 2} { error "$what: more than one '$name' line" }
        dict set values $name [cost::number [lindex $found 1] "$what: $name"]
    }
    return $values
}

# Process CPU and wall seconds of the run, from /usr/bin/time
proc cost::process_times {path} {
    set text [cost::read_text $path]
    if {![regexp -line {^cpu (\S+) (\S+) wall (\S+)\s*$} $text -> user system wall]} { error "$path holds no CPU time line" }
    set cpu [expr {[cost::number $user "user CPU"] + [cost::number $system "system CPU"]}]
    set wall [cost::number $wall "wall time"]
    if {$wall <= 0} { error "$path gives no wall time" }
    return [list $cpu $wall]
}

# ngspice's rusage timers read the wall clock, so on a loaded machine they are scaled by the
# process's own CPU share before they are priced as CPU.
proc cost::deck_figures {log_text cpu {wall ""}} {
    set total "Total analysis time (seconds)"
    set blocks [cost::blocks $log_text]
    foreach stage {op ac tran} {
        if {![dict exists $blocks $stage]} { error "the log has no rusage block after the $stage" }
    }
    set op [cost::rusage [dict get $blocks op] [list $total] "rusage after op"]
    set ac [cost::rusage [dict get $blocks ac] [list $total] "rusage after ac"]
    set tran [cost::rusage [dict get $blocks tran] [list "Circuit Equations" "Transient timepoints" \
        "Transient iterations" "Transient load time" "Transient factor time" "Transient analysis time" $total \
        "Netlist loading time" "Subckt and Param expansion time" "Netlist parsing time"] "rusage after tran"]

    cost::number $cpu "process CPU"
    if {$wall eq ""} { set wall $cpu }
    cost::number $wall "process wall time"
    if {$wall <= 0} { error "process wall time $wall s is not positive" }
    set share [expr {double($cpu) / $wall}]
    if {$share > 1.05} { error "process CPU $cpu s exceeds its wall time $wall s: ngspice ran on more than one thread" }
    foreach block {op ac tran} {
        dict for {name value} [set $block] {
            if {[regexp { time( \(seconds\))?$} $name]} { dict set $block $name [expr {$value * $share}] }
        }
    }

    set points [dict get $tran "Transient timepoints"]
    set iterations [dict get $tran "Transient iterations"]
    if {$points <= 0} { error "the transient took no time points" }
    if {$iterations <= 0} { error "the transient took no iterations" }
    set analysis [dict get $tran $total]
    set dc_cpu [dict get $op $total]
    set ac_cpu [expr {[dict get $ac $total] - $dc_cpu}]
    set tran_cpu [expr {$analysis - [dict get $ac $total]}]
    set stepping [dict get $tran "Transient analysis time"]
    if {$stepping <= 0} { error "the transient took no analysis time" }
    if {$stepping > $tran_cpu} { error "the transient's own time $stepping s exceeds the time it added, $tran_cpu s" }

    set setup [expr {$cpu - $analysis}]
    if {$setup <= 0} { error "process CPU $cpu s is not above the analysis time $analysis s" }

    return [dict create equations [expr {int([dict get $tran "Circuit Equations"])}] \
        points [expr {int($points)}] iterations [expr {int($iterations)}] \
        load_s [dict get $tran "Transient load time"] factor_s [dict get $tran "Transient factor time"] \
        loading_s [dict get $tran "Netlist loading time"] parsing_s [dict get $tran "Netlist parsing time"] \
        expansion_s [dict get $tran "Subckt and Param expansion time"] \
        analysis_s $analysis process_s $cpu wall_s $wall cpu_share $share setup_s $setup dc_s $dc_cpu \
        ac_s $ac_cpu tran_s $tran_cpu tran_start_s [expr {$tran_cpu - $stepping}] \
        point_s [expr {double($stepping) / $points}] iterations_per_point [expr {double($iterations) / $points}] \
        factor_ms [expr {1e3 * [dict get $tran "Transient factor time"] / $iterations}] \
        load_ms [expr {1e3 * [dict get $tran "Transient load time"] / $iterations}] \
        points_per_cycle [expr {$points / (($cost::stop_ns - 1) * 1e-3 * $cost::carrier_mhz)}]]
}

# BUDGET

namespace eval cost::plan {
    variable fields {runs setups dc ac tran quiet oscillating}
    variable rows {}
}

proc cost::plan::row {name args} {
    variable rows
    if {[llength $args] % 2} { error "plan row $name: fields come in name and value pairs" }
    lappend rows $name $args
}

# Rows of the plan file, each a dictionary with every field. A row may give its oscillating time
# points as cycles times points_per_cycle.
proc cost::read_plan {path} {
    set text [cost::read_text $path]
    set cost::plan::rows {}
    set interp [interp create -safe]
    interp alias $interp row {} cost::plan::row
    set code [catch {interp eval $interp $text} message]
    interp delete $interp
    if {$code} { error "$path: $message" }

    set plan {}
    foreach {name row} $cost::plan::rows {
        if {![dict exists $row bench]} { dict set row bench $name }
        if {![dict exists $row oscillating] && [dict exists $row cycles] && [dict exists $row points_per_cycle]} {
            dict set row oscillating [expr {[cost::number [dict get $row cycles] "plan row $name: cycles"] \
                * [cost::number [dict get $row points_per_cycle] "plan row $name: points_per_cycle"]}]
        }
        foreach field $cost::plan::fields {
            if {![dict exists $row $field]} { error "$path: plan row $name has no $field" }
            set value [cost::number [dict get $row $field] "$path: plan row $name: $field"]
            if {$value < 0} { error "$path: plan row $name: $field is negative" }
        }
        if {[dict get $row runs] <= 0 || [dict get $row setups] < 1} {
            error "$path: plan row $name needs at least one run and one set-up"
        }
        lappend plan $name $row
    }
    if {[llength $plan] == 0} { error "$path holds no plan row" }
    return $plan
}

# CPU seconds of one run of a row at the measured costs
proc cost::run_seconds {row costs} {
    return [expr {[dict get $row setups] * [dict get $costs setup_s] + [dict get $row dc] * [dict get $costs dc_s] \
        + [dict get $row ac] * [dict get $costs ac_s] + [dict get $row tran] * [dict get $costs tran_start_s] \
        + ([dict get $row quiet] + [dict get $row oscillating]) * [dict get $costs point_s]}]
}

# CPU seconds by bench, the total and the largest bench
proc cost::budget {plan costs} {
    set benches [dict create]
    foreach {name row} $plan {
        set bench [dict get $row bench]
        if {![dict exists $benches $bench]} { dict set benches $bench 0.0 }
        dict set benches $bench [expr {[dict get $benches $bench] + [dict get $row runs] * [cost::run_seconds $row $costs]}]
    }
    set total 0.0
    set largest ""
    dict for {bench seconds} $benches {
        set total [expr {$total + $seconds}]
        if {$largest eq "" || $seconds > [dict get $benches $largest]} { set largest $bench }
    }
    return [dict create benches $benches total_s $total largest $largest]
}

# LAST SIGN-OFF RUN

# Runs by bench, each with the resets that its log marked; an error when there is no run to read.
proc cost::last_runs {folder} {
    if {![file isdirectory $folder]} { error "there is no sign-off run folder $folder" }
    set runs [dict create]
    foreach bench_folder [lsort [glob -nocomplain -type d -directory $folder *]] {
        set resets {}
        foreach run [lsort -dictionary [glob -nocomplain -type d -directory $bench_folder *]] {
            set log [file join $run run.log]
            if {![file isfile $log]} { error "run $run left no run.log" }
            set count 0
            foreach line [split [cost::read_text $log] \n] {
                if {[string match "$cost::reset_marker*" $line]} { incr count }
            }
            lappend resets [file tail $run] $count
        }
        if {[llength $resets] > 0} { dict set runs [file tail $bench_folder] $resets }
    }
    if {[dict size $runs] == 0} { error "$folder holds no bench run" }
    return $runs
}

# REPORT

proc cost::counts_section {counts} {
    set lines [list "## Counts" "" "| Device | Instances |" "|---|---|"]
    foreach model [lsort [dict keys [dict get $counts devices]]] {
        lappend lines "| $model | [dict get $counts devices $model] |"
    }
    set instances [dict get $counts instances]
    lappend lines "| all kit devices | $instances |" ""
    lappend lines "- Resistors: [dict get $counts resistors], of which [dict get $counts resistors_vss] touch a VSS net and [dict get $counts resistors_vdd] a VDD net"
    lappend lines "- Capacitors: [dict get $counts capacitors]"
    lappend lines "- Kit devices against the cap of $cost::instance_cap: $instances, [cost::verdict $instances $cost::instance_cap]"
    return [join $lines \n]
}

proc cost::deck_section {figures bank_code folder} {
    set f $figures
    set lines [list "## Fixed deck at tt" ""]
    lappend lines "The deck in $folder runs an operating point, a $cost::ac_points-point AC sweep and a transient to $cost::stop_ns ns on the extracted core at tt, 0.75 V, 27 C, with ICRIT code 31, BANK code $bank_code, EN = 1, QUENCH = 0 and CG = 3. A current kick across the tank at 1 ns starts 20 ns of growing oscillation. The 0.1 ns step limit of the transient allows no fewer than 25 points a carrier cycle. A time point is priced from ngspice's transient analysis time, and the rest of the time that the transient added, its operating point and the device set-up that every analysis after the first repeats, is its start. ngspice's timers read the wall clock, so each is scaled by the run's CPU share (process CPU over wall time) before it is priced. CPU times come from one run on a shared machine and move from run to run; the counts of equations, points and iterations do not." ""
    lappend lines "| Figure | Value |" "|---|---|"
    lappend lines "| Circuit equations | [dict get $f equations] |"
    lappend lines "| Transient time points | [dict get $f points] ([format %.1f [dict get $f points_per_cycle]] per carrier cycle) |"
    lappend lines "| Transient iterations | [dict get $f iterations] ([format %.2f [dict get $f iterations_per_point]] per point) |"
    lappend lines "| Transient load time | [format %.2f [dict get $f load_s]] s ([format %.2f [dict get $f load_ms]] ms per iteration) |"
    lappend lines "| Transient factor time | [format %.2f [dict get $f factor_s]] s ([format %.2f [dict get $f factor_ms]] ms per iteration) |"
    lappend lines "| Netlist loading, subcircuit and parameter expansion, parsing | [format %.2f [dict get $f loading_s]] s, [format %.2f [dict get $f expansion_s]] s, [format %.2f [dict get $f parsing_s]] s |"
    lappend lines "| Total analysis time | [format %.2f [dict get $f analysis_s]] s |"
    lappend lines "| ngspice process CPU | [format %.2f [dict get $f process_s]] s |"
    lappend lines "| ngspice process wall time, CPU share | [format %.2f [dict get $f wall_s]] s, [format %.2f [dict get $f cpu_share]] |"
    lappend lines "| DC point (op, the first analysis) | [format %.2f [dict get $f dc_s]] s |"
    lappend lines "| AC analysis of $cost::ac_points points, its operating point included | [format %.2f [dict get $f ac_s]] s |"
    lappend lines "| Transient, in all | [format %.2f [dict get $f tran_s]] s |"
    lappend lines "| Transient start, before its first step | [format %.2f [dict get $f tran_start_s]] s |" ""
    set setup [dict get $f setup_s]
    set point [dict get $f point_s]
    lappend lines "- Set-up (process CPU less analysis time): [format %.2f $setup] CPU-s against $cost::setup_cap, [cost::verdict $setup $cost::setup_cap]"
    lappend lines "- CPU per oscillating time point: [format %.4f $point] CPU-s against $cost::point_cap, [cost::verdict $point $cost::point_cap]"
    return [join $lines \n]
}

proc cost::budget_section {plan costs} {
    set budget [cost::budget $plan $costs]
    set lines [list "## Budget" ""]
    lappend lines "A sign-off run priced at the costs above, in CPU-minutes. Every AC analysis is priced as the measured one and every transient's start as the deck's, because on the extracted core an analysis costs several seconds whatever its points. A quiet time point is priced as an oscillating one, which overstates it, and a DC point as the deck's first operating point, which skips the device set-up that later analyses repeat and so understates it." ""
    lappend lines "| Row | Bench | Runs | Set-ups a run | DC points | AC analyses | Transients | Quiet points | Oscillating points | CPU-min a run | CPU-min |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach {name row} $plan {
        set run [cost::run_seconds $row $costs]
        set cells [list $name [dict get $row bench]]
        foreach field $cost::plan::fields {
            lappend cells [format %.0f [dict get $row $field]]
        }
        lappend cells [format %.2f [expr {$run / 60.0}]] [format %.1f [expr {[dict get $row runs] * $run / 60.0}]]
        lappend lines "| [join $cells " | "] |"
    }
    lappend lines ""
    dict for {bench seconds} [dict get $budget benches] {
        lappend lines "- $bench: [format %.1f [expr {$seconds / 60.0}]] CPU-min"
    }
    set minutes [expr {[dict get $budget total_s] / 60.0}]
    lappend lines "- All benches: [format %.1f $minutes] CPU-min against the CI line of $cost::ci_minutes, [cost::verdict $minutes $cost::ci_minutes]"
    lappend lines "- Largest bench: [dict get $budget largest]"
    if {[dict exists $plan quench]} {
        lappend lines "" "Quench bench, expected CPU per corner: [format %.1f [expr {[cost::run_seconds [dict get $plan quench] $costs] / 60.0}]] CPU-min"
    }
    set notes {}
    foreach {name row} $plan {
        if {[dict exists $row note]} { lappend notes "- $name: [dict get $row note]" }
    }
    if {[llength $notes] > 0} { lappend lines "" {*}$notes }
    return [join $lines \n]
}

proc cost::runs_section {folder} {
    set lines [list "## Runs of the last sign-off run" ""]
    if {[catch {cost::last_runs $folder} runs]} {
        lappend lines "Not read: $runs."
        return [join $lines \n]
    }
    lappend lines "Read from $folder. A reset is counted where calibrate.inc echoed its marker, so a run of a tree older than the marker counts none." ""
    lappend lines "| Bench | Runs | Resets | Most in a run |" "|---|---|---|---|"
    dict for {bench resets} $runs {
        set counts [dict values $resets]
        lappend lines "| $bench | [llength $counts] | [tcl::mathop::+ {*}$counts] | [tcl::mathfunc::max {*}$counts] |"
    }
    return [join $lines \n]
}

proc cost::report {netlist {report ""}} {
    variable root
    if {$report eq ""} { set report [file join $root build cost report.md] }
    set netlist [file normalize $netlist]
    set counts [cost::counts [cost::read_text $netlist]]
    set plan [cost::read_plan [file join $root $cost::plan]]

    lassign [nominal::include_values [file join $root benches icrit_nominal.inc]] icrit bank_code
    set bank_code [expr {int($bank_code)}]
    set folder [file join $root build cost tt]
    set deck [cost::deck_text $netlist $counts $bank_code [models::header tt 0.75 27]]
    lassign [cost::run_deck $deck $folder] log times
    set figures [cost::deck_figures [cost::read_text $log] {*}[cost::process_times $times]]

    set sections [list "# Simulation cost of sro_core" "" "Netlist: $netlist" ""]
    lappend sections [cost::counts_section $counts] "" [cost::deck_section $figures $bank_code $folder] ""
    lappend sections [cost::budget_section $plan $figures] "" [cost::runs_section [file join $root $cost::signoff_runs]] ""
    set text [join $sections \n]
    cost::write_text $report $text
    return $text
}

# MAIN
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 1 || [llength $::argv] > 2} {
        puts stderr "usage: tclsh benches/cost.tcl NETLIST \[REPORT\]"
        exit 2
    }
    if {[catch {puts [cost::report {*}[lmap path $::argv { file normalize $path }]]} message]} {
        puts stderr "cost: $message"
        exit 1
    }
}
