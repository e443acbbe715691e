# PRIMITIVE CELLS

lappend auto_path [file normalize lib]
package require bayquench
source layout/sizes.tcl

file mkdir build/gds build/mag
drc off
foreach {cell params} $sizes::primitives {
    set kind [lindex [split $cell _] 0]
    bq::$kind $cell $params
    load $cell
    select top cell
    expand
    gds write build/gds/$cell.gds
    puts "wrote build/gds/$cell.gds"
}
quit -noprompt
