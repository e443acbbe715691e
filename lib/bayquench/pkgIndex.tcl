package ifneeded bayquench 0.1 [list source [file join $dir bayquench.tcl]]
