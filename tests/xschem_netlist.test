source [file join [file dirname [file normalize [info script]]] harness.tcl]

set root $harness::root
set script [file join $root xschem netlist.tcl]
set work [harness::scratch xschem_netlist]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Copies the block's schematic and symbol into a folder of its own, with an edit applied to each.
proc copy_block {folder {schematic_map {}} {symbol_map {}}} {
    global root
    file mkdir $folder
    set schematic [string map $schematic_map [read_text [file join $root xschem sro_core.sch]]]
    write_text [file join $folder sro_core.sch] $schematic
    if {$symbol_map ne "drop"} {
        set symbol [string map $symbol_map [read_text [file join $root xschem sro_core.sym]]]
        write_text [file join $folder sro_core.sym] $symbol
    }
    return [file join $folder sro_core.sch]
}

proc netlist {args} {
    global script
    return [run_command [info nameofexecutable] $script {*}$args]
}

# BLOCK
case block_header {
    lassign [netlist [file join $root xschem sro_core.sch] $work/block] code output
    expect {$code == 0} "exit $code: $output"
    set text [read_text $work/block/sro_core.spice]
    regexp {\n\.subckt [^\n]*(?:\n\+[^\n]*)*} $text header
    regsub -all {\n\+?} $header { } header
    set ports {VDD VSS TANKP TANKN IREF EN QUENCH CG[1] CG[0] ICRIT[4] ICRIT[3] ICRIT[2] ICRIT[1] ICRIT[0]
        BANK[6] BANK[5] BANK[4] BANK[3] BANK[2] BANK[1] BANK[0]}
    expect {[join $header] eq [join [list .subckt sro_core {*}$ports]]} "header: $header"
    expect {[regexp -line {^\.ends$} $text]}
    expect {[glob -nocomplain -directory $work/block .netlist-*] eq ""} "scratch folder left behind"
}

# The schematic must carry the sizes that the layout draws.
source [file join $root layout sizes.tcl]
case block_devices {
    set text [read_text $work/block/sro_core.spice]
    dict with sizes::pair {
        set pair "L=[expr {$l}] W=[expr {$w * $nf * $units}] nf=[expr {$nf * $units}] "
    }
    dict with sizes::tail {
        set tail "L=[expr {$l}] W=[expr {$w * $nf}] nf=$nf "
    }
    set units [expr {[llength $sizes::tank_pattern] / 2}]
    dict with sizes::tank_unit {
        set tank "W=$w L=$l MF=$units m=$units"
    }
    expect {[regexp -line "^XM1 TANKP TANKN TAIL VSS sky130_fd_pr__nfet_01v8_lvt $pair" $text]} "pair M1 is not $pair"
    expect {[regexp -line "^XM2 TANKN TANKP TAIL VSS sky130_fd_pr__nfet_01v8_lvt $pair" $text]} "pair M2 is not $pair"
    expect {[regexp -line "^XM3 TAIL VG VSS VSS sky130_fd_pr__nfet_01v8_lvt $tail" $text]} "tail is not $tail"
    expect {[regexp -line "^XC1 TANKP TANKN sky130_fd_pr__cap_mim_m3_1 $tank\$" $text]} "C1 is not $tank"
    expect {[regexp -line "^XC2 TANKN TANKP sky130_fd_pr__cap_mim_m3_1 $tank\$" $text]} "C2 is not $tank"
    expect {[regexp -line {^x1 TANKP TANKN VDD VSS BANK\[0\] BANK\[1\] BANK\[2\] BANK\[3\] BANK\[4\] BANK\[5\] BANK\[6\] capbank_large$} $text]} \
        "bank instance"
}

# The bank's netlist is inlined from the primitive's own netlist file.
case bank_subcircuit_inlined {
    set text [read_text $work/block/sro_core.spice]
    expect {![regexp -line -nocase {^\s*\.include} $text]} "an .include is left in the netlist"
    set bank [read_text [file join $root build spice capbank_large.spice]]
    expect {[string first [string trim $bank] $text] >= 0} "capbank_large.spice is not inlined whole"
}

case missing_bank_netlist_fails {
    set schematic [copy_block $work/nobank [list {C {capbank_large.sym}} "C {$work/nobank/capbank_gone.sym}"]]
    set symbol [read_text [file join $root xschem capbank_large.sym]]
    write_text $work/nobank/capbank_gone.sym [string map {build/spice/capbank_large.spice build/spice/nosuch.spice} $symbol]
    lassign [netlist $schematic $work/nobank_out] code output
    expect {$code != 0} "passed: $output"
    expect {[string match "*cannot read included netlist build/spice/nosuch.spice*" $output]} $output
    expect {![file exists $work/nobank_out/sro_core.spice]}
}

case empty_home {
    set home $work/home
    file mkdir $home/.xschem
    set saved $::env(HOME)
    set ::env(HOME) $home
    set result [netlist [file join $root xschem sro_core.sch] $work/home_out]
    set ::env(HOME) $saved
    lassign $result code output
    expect {$code == 0} "exit $code: $output"
    expect {[read_text $work/home_out/sro_core.spice] eq [read_text $work/block/sro_core.spice]}
}

# FAILURES
case missing_symbol_fails {
    set schematic [copy_block $work/nosym {cap_mim_m3_1.sym cap_nosuch.sym}]
    lassign [netlist $schematic $work/nosym_out] code output
    expect {$code != 0} "passed: $output"
    expect {[string match "*missing symbol*" $output]} $output
    expect {![file exists $work/nosym_out/sro_core.spice]}
}

case wrong_kit_fails {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nokit
    set result [netlist [file join $root xschem sro_core.sch] $work/nokit_out]
    set ::env(PDK_ROOT) $saved
    lassign $result code output
    expect {$code != 0} "passed: $output"
    expect {![file exists $work/nokit_out/sro_core.spice]}
}

case truncated_schematic_fails {
    set schematic [copy_block $work/cut]
    write_text $schematic [string range [read_text $schematic] 0 2499]
    lassign [netlist $schematic $work/cut_out] code output
    expect {$code != 0} "passed: $output"
    expect {![file exists $work/cut_out/sro_core.spice]}
}

case symbol_absent_fails {
    set schematic [copy_block $work/nosymbol {} drop]
    lassign [netlist $schematic $work/nosymbol_out] code output
    expect {$code != 0} "passed: $output"
    expect {[string match "*cannot read*sro_core.sym*" $output]} $output
}

case symbol_without_pins_fails {
    set schematic [copy_block $work/nopins {} {"B 5 " "L 4 "}]
    lassign [netlist $schematic $work/nopins_out] code output
    expect {$code != 0} "passed: $output"
    expect {[string match "*no pins*" $output]} $output
}

case unnamed_pin_fails {
    set schematic [copy_block $work/noname {} {"name=IREF dir=in" "dir=in"}]
    lassign [netlist $schematic $work/noname_out] code output
    expect {$code != 0} "passed: $output"
    expect {[string match "*pin without a name*" $output]} $output
}

case missing_schematic_fails {
    lassign [netlist $work/none/sro_core.sch $work/none_out] code output
    expect {$code != 0} "passed: $output"
    expect {[string match "*cannot read*" $output]} $output
}

case stale_netlist_removed {
    file mkdir $work/stale
    write_text $work/stale/sro_core.spice ".subckt sro_core VDD VSS TANKP TANKN\n.ends\n"
    lassign [netlist $work/none/sro_core.sch $work/stale] code output
    expect {$code != 0} "passed: $output"
    expect {![file exists $work/stale/sro_core.spice]} "stale netlist left in place"
}

case no_subckt_fails {
    file copy -force [file join $root xschem xschemrc] $work/flat_rc
    set handle [open $work/flat_rc a]
    puts $handle "append XSCHEM_LIBRARY_PATH :[file join $root xschem]"
    puts $handle "set top_is_subckt 0"
    close $handle
    lassign [netlist [file join $root xschem sro_core.sch] $work/flat_out $work/flat_rc] code output
    expect {$code != 0} "passed: $output"
    expect {[string match "*no .subckt line*" $output]} {$output}
}

case usage_fails {
    lassign [netlist] code output
    expect {$code != 0} "passed: $output"
    expect {[string match "*usage*" $output]} $output
}

finish
