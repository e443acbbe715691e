# Part of sizing/hand_sizing.tcl, which sources it; the report is one.

# DEVICES

proc sizing::thermal_voltage {celsius} {
    variable k_over_q
    return [expr {$k_over_q * ($celsius + 273.15)}]
}

proc sizing::corner {inputs name} {
    set result [dict create name $name]
    foreach key {temp n ispec_pair_ua ispec_tail_ua vx_mv ns gds_us} {
        dict set result $key [dict get $inputs ${name}_$key]
    }
    dict set result ut [thermal_voltage [dict get $result temp]]
    return $result
}

# EKV gm/Id in saturation
proc sizing::gmid {n ut ic} {
    return [expr {2.0 / ($n * $ut * (1.0 + sqrt(1.0 + 4.0 * $ic)))}]
}

proc sizing::inversion {current_ua ispec_ua width length} {
    return [expr {$current_ua / ($ispec_ua * $width / $length)}]
}

# Largest IC for a wanted gm/Id
proc sizing::ic_for_gmid {n ut target} {
    set root [expr {2.0 / ($target * $n * $ut) - 1.0}]
    if {$root <= 1.0} { return 0.0 }
    return [expr {($root * $root - 1.0) / 4.0}]
}

# EKV gate voltage from IC = 1, in n kT/q
proc sizing::ekv_voltage {ic} {
    set root [expr {sqrt(1.0 + 4.0 * $ic)}]
    return [expr {$root - 2.0 + log(($root - 1.0) / 2.0) - (sqrt(5.0) - 2.0 + log((sqrt(5.0) - 1.0) / 2.0))}]
}

# Pair source with gate and drain at VDD
proc sizing::pair_source {corner ic} {
    set vx [expr {[dict get $corner vx_mv] * 1e-3}]
    return [expr {$vx - [dict get $corner ns] * [dict get $corner ut] * [ekv_voltage $ic]}]
}

proc sizing::ic_for_source {corner vs} {
    set low 1e-12
    set high 1e6
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[pair_source $corner $middle] > $vs} { set low $middle } else { set high $middle }
    }
    return [expr {sqrt($low * $high)}]
}

proc sizing::saturation_voltage {ut ic} {
    return [expr {2.0 * $ut * sqrt($ic + 0.25) + 3.0 * $ut}]
}

proc sizing::ic_for_saturation {ut vds} {
    set root [expr {($vds - 3.0 * $ut) / (2.0 * $ut)}]
    if {$root <= 0.5} { return 0.0 }
    return [expr {$root * $root - 0.25}]
}

# Pair device gm (S) at a tail current (uA)
proc sizing::pair_gm {corner tail_ua width length} {
    set drain [expr {$tail_ua / 2.0}]
    set ic [inversion $drain [dict get $corner ispec_pair_ua] $width $length]
    return [expr {$drain * 1e-6 * [gmid [dict get $corner n] [dict get $corner ut] $ic]}]
}

# Tail current (uA) for a pair device gm
proc sizing::critical_current {corner gm width length} {
    set low 0.0
    set high 1.0
    while {[pair_gm $corner $high $width $length] < $gm} {
        set high [expr {$high * 2.0}]
        if {$high > 1e6} { error "no tail current reaches gm = $gm S" }
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[pair_gm $corner $middle $width $length] < $gm} { set low $middle } else { set high $middle }
    }
    return [expr {($low + $high) / 2.0}]
}
