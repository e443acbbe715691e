# PRIMITIVE SCHEMATICS

lappend auto_path [file normalize lib]
source lib/bayquench/netlist.tcl
source layout/sizes.tcl

file mkdir build/spice
foreach {cell params} $sizes::primitives {
    set kind [lindex [split $cell _] 0]
    set handle [open build/spice/$cell.spice w]
    puts -nonewline $handle [bq::${kind}_netlist $cell $params]
    close $handle
    puts "wrote build/spice/$cell.spice"
}

# QUENCH BIAS GENERATOR
source layout/bias_netlist.tcl
set handle [open build/spice/sro_bias.spice w]
puts -nonewline $handle [bias::netlist sro_bias]
close $handle
puts "wrote build/spice/sro_bias.spice"
set handle [open build/spice/sro_precharge.spice w]
puts -nonewline $handle [bias::precharge sro_precharge]
close $handle
puts "wrote build/spice/sro_precharge.spice"
