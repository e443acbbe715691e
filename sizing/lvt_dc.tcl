#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] hand_sizing.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] lib bayquench netlist.tcl]

namespace eval lvt {
    variable k_over_q 8.617333e-5
    variable corners {
        ss_70c {ss 0.70 70}
        ss_0c  {ss 0.70 0}
        tt_27c {tt 0.75 27}
        ff_0c  {ff 0.80 0}
    }
    variable pair {5 0.15}
    variable tail {10 0.35}
    variable bank_switch {100 20}
    variable drawn_pair_fingers 20
    variable check_current_ua 160
    variable folder ""
    variable pending 0
    variable failures {}
}

# FITS

proc lvt::columns {path count} {
    if {![file isfile $path]} { error "sweep file not found: $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result [lrepeat $count {}]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $count} { error "$path: expected $count columns, got '$line'" }
        for {set column 0} {$column < $count} {incr column} {
            set value [lindex $line $column]
            if {![string is double -strict $value]} { error "$path: not a number '$value'" }
            lset result $column [concat [lindex $result $column] [list $value]]
        }
    }
    if {[llength [lindex $result 0]] < 10} { error "$path: too few points" }
    return $result
}

# Slope k of the returned list belongs to point k + 1
proc lvt::steepest {volts currents sign} {
    set best 0.0
    set where -1
    set slopes {}
    for {set index 1} {$index < [llength $volts] - 1} {incr index} {
        set below [lindex $currents [expr {$index - 1}]]
        set above [lindex $currents [expr {$index + 1}]]
        if {$below <= 0 || $above <= 0} { error "current not positive at point $index" }
        set slope [expr {$sign * (log($above) - log($below)) \
            / ([lindex $volts [expr {$index + 1}]] - [lindex $volts [expr {$index - 1}]])}]
        if {$slope > $best} {
            set best $slope
            set where [llength $slopes]
        }
        lappend slopes $slope
    }
    if {$where < 0} { error "no rising current in the sweep" }
    return [list $best $where $slopes]
}

# Crossing voltage on log current
proc lvt::crossing {volts currents level} {
    for {set index 1} {$index < [llength $volts]} {incr index} {
        set first [lindex $currents [expr {$index - 1}]]
        set second [lindex $currents $index]
        if {($first - $level) * ($second - $level) <= 0 && $first != $second} {
            set fraction [expr {(log($level) - log($first)) / (log($second) - log($first))}]
            set start [lindex $volts [expr {$index - 1}]]
            return [expr {$start + $fraction * ([lindex $volts $index] - $start)}]
        }
    }
    error "current never crosses [format %.3g $level] A"
}

# Slope factor, and I_spec where gm/Id is 0.618 of its peak (IC = 1)
proc lvt::fit_gate {volts currents ut width length} {
    lassign [steepest $volts $currents 1] best where slopes
    set n [expr {1.0 / ($ut * $best)}]
    set target [expr {2.0 / (1.0 + sqrt(5.0))}]
    for {set index $where} {$index < [llength $slopes]} {incr index} {
        if {[lindex $slopes $index] / $best < $target} break
    }
    if {$index >= [llength $slopes]} { error "sweep ends before inversion coefficient 1" }
    set previous [expr {[lindex $slopes [expr {$index - 1}]] / $best}]
    set next [expr {[lindex $slopes $index] / $best}]
    set fraction [expr {($previous - $target) / ($previous - $next)}]
    set low [lindex $currents $index]
    set high [lindex $currents [expr {$index + 1}]]
    set current [expr {exp(log($low) + $fraction * (log($high) - log($low)))}]
    return [dict create n $n ispec [expr {$current / ($width / $length)}]]
}

# Source slope factor and source voltage at IC = 1
proc lvt::fit_source {volts currents ut ispec width length} {
    lassign [steepest $volts $currents -1] best
    set level [expr {$ispec * $width / $length}]
    return [dict create ns [expr {1.0 / ($ut * $best)}] vx [crossing $volts $currents $level]]
}

# NGSPICE

proc lvt::check_values {path} {
    if {![file isfile $path]} { error "operating point file not found: $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values {}
    foreach name {source gm gds cgdo cgd cgs cgso cgb capbd switch_on switch_off} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "$path: no number for $name"
        }
        dict set values $name $value
    }
    return $values
}

proc lvt::deck {kit process vdd temp folder} {
    variable pair
    variable tail
    variable drawn_pair_fingers
    variable check_current_ua
    variable bank_switch
    lassign $pair pair_w pair_l
    lassign $tail tail_w tail_l
    lassign $bank_switch switch_w switch_nf
    set junctions [bq::junctions [expr {$switch_w / $switch_nf}] $switch_nf]
    return [string map [list @KIT@ $kit @PROCESS@ $process @VDD@ $vdd @TEMP@ $temp @DIR@ $folder \
        @PW@ $pair_w @PL@ $pair_l @TW@ $tail_w @TL@ $tail_l @M@ $drawn_pair_fingers \
        @I@ ${check_current_ua}u @SW@ $switch_w @SNF@ $switch_nf @J@ $junctions] {lvt characterisation @PROCESS@ @VDD@ V @TEMP@ C
.lib "@KIT@/sky130.lib.spice" @PROCESS@
.temp @TEMP@

* GATE SWEEPS
vg g 0 0
vpair dp 0 0.5
xpair dp g 0 0 sky130_fd_pr__nfet_01v8_lvt w=@PW@ l=@PL@ nf=1
vtail dt 0 0.5
xtail dt g 0 0 sky130_fd_pr__nfet_01v8_lvt w=@TW@ l=@TL@ nf=1

* SOURCE SWEEP
vsupply top 0 @VDD@
vs s 0 0
xsource top top s 0 sky130_fd_pr__nfet_01v8_lvt w=@PW@ l=@PL@ nf=1

* DRAWN PAIR HALF
vcheck topc 0 @VDD@
xcheck topc topc sc 0 sky130_fd_pr__nfet_01v8_lvt w=@PW@ l=@PL@ nf=1 m=@M@
isink sc 0 @I@

* BANK SWITCH
* Junction areas as the bank's netlist gives them, every inner diffusion shared by two fingers.
vgon gon 0 @VDD@
vdon don 0 0.01
xon don gon 0 0 sky130_fd_pr__nfet_01v8_lvt w=@SW@ l=0.15 nf=@SNF@ @J@
vdoff doff 0 dc @VDD@ ac 1
vsoff soff 0 @VDD@
xoff doff 0 soff 0 sky130_fd_pr__nfet_01v8_lvt w=@SW@ l=0.15 nf=@SNF@ @J@

.control
set num_threads=1
set wr_singlescale
op
echo "source = $&v(sc)" > @DIR@/check.txt
echo "gm = $&@m.xcheck.msky130_fd_pr__nfet_01v8_lvt[gm]" >> @DIR@/check.txt
echo "gds = $&@m.xcheck.msky130_fd_pr__nfet_01v8_lvt[gds]" >> @DIR@/check.txt
echo "cgdo = $&@m.xcheck.msky130_fd_pr__nfet_01v8_lvt[cgdo]" >> @DIR@/check.txt
echo "cgd = $&@m.xcheck.msky130_fd_pr__nfet_01v8_lvt[cgd]" >> @DIR@/check.txt
echo "cgs = $&@m.xcheck.msky130_fd_pr__nfet_01v8_lvt[cgs]" >> @DIR@/check.txt
echo "cgso = $&@m.xcheck.msky130_fd_pr__nfet_01v8_lvt[cgso]" >> @DIR@/check.txt
echo "cgb = $&@m.xcheck.msky130_fd_pr__nfet_01v8_lvt[cgb]" >> @DIR@/check.txt
echo "capbd = $&@m.xcheck.msky130_fd_pr__nfet_01v8_lvt[capbd]" >> @DIR@/check.txt
echo "switch_on = $&i(vdon)" >> @DIR@/check.txt
ac lin 1 403.5meg 403.5meg
let switch_off = imag(i(vdoff)) / (2 * pi * 403.5e6)
echo "switch_off = $&switch_off" >> @DIR@/check.txt
dc vg 0 0.8 0.002
let ipair = -i(vpair)
let itail = -i(vtail)
wrdata @DIR@/gate.txt ipair itail
dc vs -0.2 0.35 0.002
let isource = -i(vsupply)
wrdata @DIR@/source.txt isource
.endc
.end
}]
}

proc lvt::drain {channel name} {
    variable log
    append log($name) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set handle [open [file join $lvt::folder $name run.log] w]
    puts -nonewline $handle $log($name)
    close $handle
    if {[catch {close $channel} message]} { lappend lvt::failures "$name: $message" }
    incr lvt::pending -1
}

proc lvt::characterise {kit folder} {
    variable corners
    variable pair
    variable tail
    variable k_over_q
    variable drawn_pair_fingers
    variable check_current_ua
    lassign $pair pair_w pair_l
    lassign $tail tail_w tail_l
    set lvt::folder $folder

    # One ngspice per corner, single-threaded, run side by side
    set running {}
    dict for {name setting} $corners {
        lassign $setting process vdd temp
        set dir [file join $folder $name]
        file mkdir $dir
        foreach output {gate.txt source.txt check.txt} {
            file delete [file join $dir $output]
        }
        set handle [open [file join $dir deck.sp] w]
        puts $handle [deck $kit $process $vdd $temp [file normalize $dir]]
        close $handle
        set handle [open [file join $dir .spiceinit] w]
        puts $handle "set num_threads=1\nset ng_nomodcheck"
        close $handle
        set channel [open |[list sh -c "cd '$dir' && exec ngspice -b deck.sp 2>&1"] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list lvt::drain $channel $name]
        incr lvt::pending
    }
    while {$lvt::pending > 0} { vwait lvt::pending }
    if {[llength $lvt::failures] > 0} { error "ngspice failed: [join $lvt::failures {; }]" }

    set results {}
    dict for {name setting} $corners {
        lassign $setting process vdd temp
        set dir [file join $folder $name]
        set ut [expr {$k_over_q * ($temp + 273.15)}]
        lassign [columns [file join $dir gate.txt] 3] volts pair_current tail_current
        set gate_pair [fit_gate $volts $pair_current $ut $pair_w $pair_l]
        set gate_tail [fit_gate $volts $tail_current $ut $tail_w $tail_l]
        lassign [columns [file join $dir source.txt] 2] sources source_current
        set source [fit_source $sources $source_current $ut [dict get $gate_pair ispec] $pair_w $pair_l]

        set check [check_values [file join $dir check.txt]]
        set current [expr {$check_current_ua * 1e-6}]
        set ratio [expr {$drawn_pair_fingers * $pair_w / $pair_l}]
        set ic [expr {$current / ([dict get $gate_pair ispec] * $ratio)}]
        set estimate [sizing::pair_source [dict create vx_mv [expr {[dict get $source vx] * 1e3}] \
            ns [dict get $source ns] ut $ut] $ic]
        set gmid [sizing::gmid [dict get $gate_pair n] $ut $ic]

        # Differential tank capacitance of the cross-coupled pair: both gate-drain
        # capacitances sit across the tank, node-to-ground capacitance counts half.
        set across [expr {2.0 * (abs([dict get $check cgdo]) + abs([dict get $check cgd]))}]
        set ground [expr {abs([dict get $check capbd]) + abs([dict get $check cgs]) \
            + abs([dict get $check cgso]) + abs([dict get $check cgb])}]
        set pair_width [expr {$drawn_pair_fingers * $pair_w}]
        set switch_width [lindex $lvt::bank_switch 0]

        dict set results $name [dict create \
            n [dict get $gate_pair n] \
            ispec_pair_ua [expr {[dict get $gate_pair ispec] * 1e6}] \
            ispec_tail_ua [expr {[dict get $gate_tail ispec] * 1e6}] \
            vx_mv [expr {[dict get $source vx] * 1e3}] \
            ns [dict get $source ns] \
            source_simulated_mv [expr {[dict get $check source] * 1e3}] \
            source_estimate_mv [expr {$estimate * 1e3}] \
            gmid_simulated [expr {[dict get $check gm] / $current}] \
            gmid_estimate $gmid \
            gds_differential_us [expr {[dict get $check gds] / 2.0 * 1e6}] \
            pair_ff_per_um [expr {($across + $ground / 2.0) * 1e15 / $pair_width}] \
            switch_ron_kohm_um [expr {0.01 / abs([dict get $check switch_on]) * $switch_width * 1e-3}] \
            switch_off_ff_per_um [expr {abs([dict get $check switch_off]) * 1e15 / $switch_width}]]
    }
    return $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set kit ""
        if {[info exists env(PDK_ROOT)]} { set kit [file join $env(PDK_ROOT) sky130A libs.tech ngspice] }
        set folder [file join [file dirname [file normalize [info script]]] .. build sizing lvt_dc]
        foreach {option value} $argv {
            switch -- $option {
                -kit { set kit $value }
                -out { set folder $value }
                default { error "unknown option '$option' (options: -kit DIR, -out DIR)" }
            }
        }
        if {$kit eq "" || ![file isdirectory $kit]} { error "kit directory not found: '$kit'" }
        dict for {name figures} [lvt::characterise [file normalize $kit] $folder] {
            dict for {key value} $figures {
                puts [format "%-28s %.4g" ${name}_$key $value]
            }
        }
    } message]} {
        puts stderr "lvt_dc: $message"
        exit 1
    }
}
