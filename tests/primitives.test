source [file join [file dirname [file normalize [info script]]] harness.tcl]

set root $harness::root
source [file join $root lib bayquench netlist.tcl]
source [file join $root layout sizes.tcl]
set work [harness::scratch primitives]

# NETLIST PROCEDURE
case ccpair_netlist_devices {
    set text [bq::ccpair_netlist pair_test {w 6 l 0.15 nf 24 units 2}]
    expect {[regexp -line {^\.subckt pair_test P N S VSS$} $text]} "subckt line: $text"
    expect {[regexp -line {^XA P N S VSS sky130_fd_pr__nfet_01v8_lvt L=0\.15 W=144 nf=24 m=2$} $text]} "device A: $text"
    expect {[regexp -line {^XB N P S VSS sky130_fd_pr__nfet_01v8_lvt L=0\.15 W=144 nf=24 m=2$} $text]} "device B: $text"
    expect {[regexp -line {^\.ends pair_test$} $text]}
}

# Total width per side is w x nf x units, the figure the hand sizing checks.
case ccpair_netlist_total_width {
    set text [bq::ccpair_netlist pair_test $sizes::pair]
    regexp -line {^XA .* W=(\S+) nf=\S+ m=(\S+)$} $text -> width multiplier
    dict with sizes::pair {
        expect {abs($width * $multiplier - $w * $nf * $units) < 1e-9} "W x m = [expr {$width * $multiplier}]"
    }
}

case ccpair_width_at_limit {
    bq::ccpair_netlist pair_test {w 2.0 l 0.15 nf 2 units 2}
}

case ccpair_width_past_limit {
    expect_error { bq::ccpair_netlist pair_test {w 1.995 l 0.15 nf 2 units 2} } "*leaves no room*"
}

case ccpair_length_past_limit {
    expect_error { bq::ccpair_netlist pair_test {w 2 l 0.145 nf 2 units 2} } "*under the nfet_01v8_lvt minimum*"
}

case ccpair_odd_fingers {
    expect_error { bq::ccpair_netlist pair_test {w 2 l 0.15 nf 3 units 2} } "*nf = 3 must be even*"
}

case ccpair_odd_units {
    expect_error { bq::ccpair_netlist pair_test {w 2 l 0.15 nf 2 units 3} } "*units = 3 must be even*"
}

case ccpair_missing_parameter {
    expect_error { bq::ccpair_netlist pair_test {w 2 l 0.15 nf 2} } "*missing size parameter units*"
}

case ccpair_garbled_parameter {
    expect_error { bq::ccpair_netlist pair_test {w 2u l 0.15 nf 2 units 2} } "*w is not a number*"
}

# DRAWING IN MAGIC
# The smallest pair is drawn in a scratch folder and its GDS read back for the four pins.
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
proc magic_run {script} {
    global root work magicrc
    set file [file join $work run.tcl]
    set handle [open $file w]
    puts $handle "cd [list $root]\nlappend auto_path [list [file join $root lib]]\npackage require bayquench"
    puts $handle "if {\[catch {$script} message\]} { puts \"SCRIPT ERROR: \$message\" }"
    puts $handle "quit -noprompt"
    close $handle
    return [run_command magic -dnull -noconsole -rcfile $magicrc $file < /dev/null]
}

case ccpair_draws_pins {
    set gds [file join $work ccpair_test.gds]
    lassign [magic_run "bq::ccpair ccpair_test {w 2 l 0.15 nf 2 units 2}; load ccpair_test; gds write [list $gds]"] code output
    expect {$code == 0 && ![string match "*SCRIPT ERROR*" $output]} "magic: [string range $output end-400 end]"
    lassign [run_command $::env(PYTHON_EXE) -c "
import klayout.db as db, sys
layout = db.Layout(); layout.read(sys.argv\[1\])
top = layout.cell('ccpair_test')
names = set()
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text(): names.add(shape.text_string)
print(' '.join(sorted(names)))
" $gds] code labels
    expect {$code == 0} "klayout: $labels"
    expect {$labels eq "N P S VSS"} "labels: $labels"
}

case ccpair_draw_rejects_bad_size {
    lassign [magic_run "bq::ccpair ccpair_bad {w 2 l 0.15 nf 3 units 2}"] code output
    expect {[string match "*SCRIPT ERROR*nf = 3 must be even*" $output]} "magic: [string range $output end-400 end]"
}

# BANK NETLIST
case capbank_netlist_devices {
    set text [bq::capbank_netlist bank_test {unit 4 bits 2 finger 2 fingers 4 bias 40}]
    expect {[regexp -line {^\.subckt bank_test P N VDD VSS B0 B1$} $text]} "subckt line: $text"
    expect {[regexp -line {^XCP1 P BP1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=2$} $text]} "P array of bit 1: $text"
    expect {[regexp -line {^XCN1 N BN1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=2$} $text]} "N array of bit 1: $text"
    expect {[regexp -line {^XS1 BP1 G1 BN1 VSS sky130_fd_pr__nfet_01v8_lvt L=0\.15 W=16 nf=8 ad=2\.32 as=2\.9 pd=18\.32 ps=22\.9$} $text]} \
        "switch of bit 1: $text"
    expect {[regexp -line {^XRP0 BP0 D0 VSS sky130_fd_pr__res_xhigh_po_0p35 L=40 mult=1$} $text]} "RP of bit 0: $text"
    expect {[regexp -line {^XRN0 BN0 D0 VSS sky130_fd_pr__res_xhigh_po_0p35 L=40 mult=1$} $text]} "RN of bit 0: $text"
    expect {[regexp -line {^XI0P D0 B0 VDD VDD sky130_fd_pr__pfet_01v8 } $text]} "first inverter of bit 0: $text"
    expect {[regexp -line {^XG0N G0 D0 VSS VSS sky130_fd_pr__nfet_01v8 } $text]} "second inverter of bit 0: $text"
    expect {[llength [regexp -all -inline -line {^X} $text]] == 18} "device count: $text"
    expect {[regexp -line {^\.ends bank_test$} $text]}
}

case capbank_at_limits {
    bq::capbank_netlist bank_test {unit 2 bits 1 finger 1 fingers 1 bias 10}
    bq::capbank_netlist bank_test {unit 30 bits 8 finger 10 fingers 64 bias 2000}
}

foreach {label params pattern} {
    unit_low      {unit 1.995 bits 2 finger 2 fingers 4 bias 40}  "*unit = 1.995 um is outside*"
    unit_high     {unit 30.005 bits 2 finger 2 fingers 4 bias 40} "*unit = 30.005 um is outside*"
    bits_low      {unit 4 bits 0 finger 2 fingers 4 bias 40}      "*bits = 0 must be*"
    bits_high     {unit 4 bits 9 finger 2 fingers 4 bias 40}      "*bits = 9 must be*"
    bits_fraction {unit 4 bits 2.5 finger 2 fingers 4 bias 40}    "*bits = 2.5 must be*"
    finger_low    {unit 4 bits 2 finger 0.995 fingers 4 bias 40}  "*finger = 0.995 um is outside*"
    finger_high   {unit 4 bits 2 finger 10.005 fingers 4 bias 40} "*finger = 10.005 um is outside*"
    fingers_low   {unit 4 bits 2 finger 2 fingers 0 bias 40}      "*fingers = 0 must be*"
    fingers_high  {unit 4 bits 2 finger 2 fingers 65 bias 40}     "*fingers = 65 must be*"
    bias_low      {unit 4 bits 2 finger 2 fingers 4 bias 9.995}   "*bias = 9.995 um is outside*"
    bias_high     {unit 4 bits 2 finger 2 fingers 4 bias 2000.5}  "*bias = 2000.5 um is outside*"
} {
    case capbank_${label}_past_limit [list expect_error [list bq::capbank_netlist bank_test $params] $pattern]
}

case capbank_missing_parameter {
    expect_error { bq::capbank_netlist bank_test {unit 4 bits 2 finger 2 fingers 4} } "*missing size parameter bias*"
}

case capbank_garbled_parameter {
    expect_error { bq::capbank_netlist bank_test {unit 4um bits 2 finger 2 fingers 4 bias 40} } "*unit is not a number*"
}

# The smallest bank is drawn in a scratch folder and its GDS read back for every port label.
case capbank_draws_pins {
    set gds [file join $work capbank_test.gds]
    set script "set result \[bq::capbank capbank_test {unit 4 bits 2 finger 2 fingers 4 bias 40}\]
        puts \"PINS \[dict keys \[dict get \$result pins\]\]\"
        load capbank_test; gds write [list $gds]"
    lassign [magic_run $script] code output
    expect {$code == 0 && ![string match "*SCRIPT ERROR*" $output]} "magic: [string range $output end-400 end]"
    expect {[regexp {PINS ([^\n]*)} $output -> returned]} "no pin list: [string range $output end-400 end]"
    expect {[lsort $returned] eq "B0 B1 N P VDD VSS"} "returned pins: $returned"
    lassign [run_command $::env(PYTHON_EXE) -c "
import klayout.db as db, sys
layout = db.Layout(); layout.read(sys.argv\[1\])
top = layout.cell('capbank_test')
names = {}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if shape.is_text(): names\[shape.text_string\] = info.layer
print(' '.join(name + ':' + str(names\[name\]) for name in sorted(names)))
" $gds] code labels
    expect {$code == 0} "klayout: $labels"
    expect {$labels eq "B0:69 B1:69 N:71 P:71 VDD:68 VSS:68"} "labels: $labels"
}

# GENERATOR GEOMETRY
# bq::mos_geometry infers contact columns and gate pads from the generated cell's size.
# The drawn metal 1 of the kit's cell is read back here and must sit where it says.
proc geometry_case {name w l nf} {
    global work
    set gds [file join $work $name.gds]
    set expected [file join $work $name.txt]
    set script "
        bq::new_cell $name
        set cell \[bq::device_cell sky130_fd_pr__nfet_01v8_lvt w $w l $l nf $nf m 1 guard 0 full_metal 1\]
        set bbox \[bq::place \$cell 3.0 -2.0\]
        set geometry \[bq::mos_geometry \$bbox $w $nf\]
        set handle \[open [list $expected] w\]
        puts \$handle \[dict get \$geometry columns\]
        puts \$handle \[dict get \$geometry pad_top\]
        puts \$handle \[dict get \$geometry pad_bottom\]
        close \$handle
        gds write [list $gds]"
    lassign [magic_run $script] code output
    if {$code != 0 || [string match "*SCRIPT ERROR*" $output]} { error "magic: [string range $output end-400 end]" }
    lassign [run_command $::env(PYTHON_EXE) -c "
import klayout.db as db, sys
layout = db.Layout(); layout.read(sys.argv\[1\])
top = layout.cell(sys.argv\[2\])
metal1 = layout.find_layer(68, 20)
region = db.Region(top.begin_shapes_rec(metal1)).merged()
for box in region.each():
    b = box.bbox()
    print(b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu)
" $gds $name] code shapes
    if {$code != 0} { error "klayout: $shapes" }
    set handle [open $expected]
    lassign [split [string trim [read $handle]] \n] columns pad_top pad_bottom
    close $handle
    set stripes {}
    set pads {}
    foreach line [split [string trim $shapes] \n] {
        lassign $line x1 y1 x2 y2
        if {$y2 - $y1 > $w * 0.9} {
            lappend stripes [expr {($x1 + $x2) / 2.0}]
        } else {
            lappend pads [expr {($y1 + $y2) / 2.0}]
        }
    }
    set stripes [lsort -real $stripes]
    expect {[llength $stripes] == [llength $columns]} "[llength $stripes] stripes drawn, [llength $columns] columns computed"
    foreach drawn $stripes computed $columns {
        expect {abs($drawn - $computed) < 0.006} "stripe at $drawn, column computed at $computed"
    }
    foreach pad [lsort -unique -real $pads] {
        expect {abs($pad - $pad_top) < 0.006 || abs($pad - $pad_bottom) < 0.006} "gate pad at $pad, computed $pad_top and $pad_bottom"
    }
}

case geometry_short_gate {
    geometry_case geometry_short 4 0.15 6
}

case geometry_long_gate {
    geometry_case geometry_long 10 0.35 4
}

finish
