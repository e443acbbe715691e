# KIT MODELS
# The kit's continuous models for one corner, as signoff lays them out ahead of a deck: the
# transistor process, the resistor and capacitor corner and the MiM and poly resistor files.
# They load in well under a second, where a whole section of the combined library takes about 8 s.

namespace eval models {}

proc models::header {process vdd temp {res typical} {cap typical}} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    if {$process ni {tt ss ff sf fs}} { error "unknown process corner '$process'" }
    set level [dict create typical nom high high low low]
    if {![dict exists $level $res] || ![dict exists $level $cap]} {
        error "resistor and capacitor corners are typical, high or low, got '$res' and '$cap'"
    }
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
        ".param vdd=$vdd" ".temp $temp"]
    foreach name [list continuous/parameters_fet_$process continuous/parameters_res_[dict get $level $res] \
            continuous/parameters_cap_[dict get $level $cap] continuous/models_global continuous/models_fet \
            continuous/models_capacitors continuous/models_resistors rescap/res_${res}__cap_${cap} \
            rescap/res_${res}__cap_${cap}__lin] {
        set path [file join $folder $name.spice]
        if {![file readable $path]} { error "kit model file $path is missing" }
        lappend lines ".include $path"
    }
    return [join $lines \n]
}
