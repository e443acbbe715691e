* Placeholder until the first tt run of the extracted netlist; benches/icrit_nominal.tcl writes it.
.param icrit_nominal_ua = 170
