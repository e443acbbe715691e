if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  error "xschemrc: PDK_ROOT is not set"
}
set kit_rc $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
if {![file readable $kit_rc]} {
  error "xschemrc: no kit xschemrc at $kit_rc"
}

# the kit's rc looks at its own path, so source it in place
source $kit_rc

# PROJECT LIBRARY
set project_xschem [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$project_xschem

# NETLISTING
set netlist_dir [file join [file dirname $project_xschem] build xschem]
set top_is_subckt 1
