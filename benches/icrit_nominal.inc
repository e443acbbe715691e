* Placeholder until the first tt run of the extracted netlist; benches/icrit_nominal.tcl writes it.
.param icrit_nominal_ua = 200
.param bank_nominal = 39
.param bank_nominal_mhz = 403.5
