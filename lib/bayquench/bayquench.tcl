package provide bayquench 0.1

namespace eval bq {
    variable libdir [file dirname [file normalize [info script]]]
    variable grid 0.005
}

source [file join $bq::libdir geometry.tcl]
source [file join $bq::libdir netlist.tcl]
source [file join $bq::libdir guard.tcl]
source [file join $bq::libdir ccpair.tcl]
source [file join $bq::libdir capbank.tcl]
source [file join $bq::libdir mirror.tcl]
