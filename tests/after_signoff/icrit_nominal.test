source [file join [file dirname [info script]] .. harness.tcl]
source [file join $harness::root benches icrit_nominal.tcl]

# The committed nominal I_crit that the dac bench's step row divides by, against the tt figure of
# the signoff run that has just finished.
case committed_nominal_matches_run {
    cd $harness::root
    puts [nominal::check $nominal::include $nominal::log $nominal::tolerance]
}

finish
