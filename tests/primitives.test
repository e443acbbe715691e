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

# Bit 0 split into narrower fingers keeps its width; the other bits keep theirs.
case capbank_netlist_lsb_fingers {
    set text [bq::capbank_netlist bank_test {unit 4 bits 2 finger 8 fingers 1 lsb_fingers 4 bias 40}]
    expect {[regexp -line {^XS0 BP0 G0 BN0 VSS sky130_fd_pr__nfet_01v8_lvt L=0\.15 W=8 nf=4 ad=1\.16 as=1\.74 pd=9\.16 ps=13\.74$} $text]} \
        "switch of bit 0: $text"
    expect {[regexp -line {^XS1 BP1 G1 BN1 VSS sky130_fd_pr__nfet_01v8_lvt L=0\.15 W=16 nf=2 } $text]} "switch of bit 1: $text"
    set plain [bq::capbank_netlist bank_test {unit 4 bits 2 finger 8 fingers 1 bias 40}]
    expect {[regexp -line {^XS0 BP0 G0 BN0 VSS sky130_fd_pr__nfet_01v8_lvt L=0\.15 W=8 nf=1 } $plain]} "bit 0 without lsb_fingers: $plain"
}

case capbank_at_limits {
    bq::capbank_netlist bank_test {unit 2 bits 1 finger 1 fingers 1 bias 10}
    bq::capbank_netlist bank_test {unit 30 bits 8 finger 100 fingers 64 bias 2000}
}

foreach {label params pattern} {
    unit_low      {unit 1.995 bits 2 finger 2 fingers 4 bias 40}  "*unit = 1.995 um is outside*"
    unit_high     {unit 30.005 bits 2 finger 2 fingers 4 bias 40} "*unit = 30.005 um is outside*"
    bits_low      {unit 4 bits 0 finger 2 fingers 4 bias 40}      "*bits = 0 must be*"
    bits_high     {unit 4 bits 9 finger 2 fingers 4 bias 40}      "*bits = 9 must be*"
    bits_fraction {unit 4 bits 2.5 finger 2 fingers 4 bias 40}    "*bits = 2.5 must be*"
    finger_low    {unit 4 bits 2 finger 0.995 fingers 4 bias 40}  "*finger = 0.995 um is outside*"
    finger_high   {unit 4 bits 2 finger 100.005 fingers 4 bias 40} "*finger = 100.005 um is outside*"
    fingers_low   {unit 4 bits 2 finger 2 fingers 0 bias 40}      "*fingers = 0 must be*"
    fingers_high  {unit 4 bits 2 finger 2 fingers 65 bias 40}     "*fingers = 65 must be*"
    bias_low      {unit 4 bits 2 finger 2 fingers 4 bias 9.995}   "*bias = 9.995 um is outside*"
    bias_high     {unit 4 bits 2 finger 2 fingers 4 bias 2000.5}  "*bias = 2000.5 um is outside*"
    lsb_low       {unit 4 bits 2 finger 8 fingers 1 lsb_fingers 0 bias 40}   "*lsb_fingers = 0 must be*"
    lsb_high      {unit 4 bits 2 finger 8 fingers 1 lsb_fingers 65 bias 40}  "*lsb_fingers = 65 must be*"
    lsb_fraction  {unit 4 bits 2 finger 8 fingers 1 lsb_fingers 1.5 bias 40} "*lsb_fingers = 1.5 must be*"
    lsb_off_grid  {unit 4 bits 2 finger 95 fingers 1 lsb_fingers 3 bias 40}  "*3 fingers of bit 0 split its 95 um off the 5 nm grid*"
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

# MIRROR NETLIST
case mirror_netlist_devices {
    set text [bq::mirror_netlist mirror_test {w 2 l 4 ratios {4 1 2 4}}]
    expect {[regexp -line {^\.subckt mirror_test G D1 D2 D3 S0 S1 S2 S3 VSS$} $text]} "subckt line: $text"
    expect {[regexp -line {^XU0_0 G G S0 VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2$} $text]} "reference unit: $text"
    expect {[regexp -line {^XU3_3 D3 G S3 VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2$} $text]} "last unit of group 3: $text"
    expect {[llength [regexp -all -inline -line {^XU} $text]] == 11} "unit count: $text"
    set rows [bq::mirror_rows {w 2 l 4 ratios {4 1 2 4}}]
    set dummies [llength [regexp -all -inline -line {^XDUMMY\d+ VSS VSS VSS VSS } $text]]
    expect {$dummies == 2 * $rows} "$dummies dummies in $rows rows"
    expect {[regexp -line {^\.ends mirror_test$} $text]}
}

# One line per unit, so that a mismatch run draws one threshold per unit.
case mirror_netlist_dac_units {
    set text [bq::mirror_netlist mirror_test $sizes::dac_mirror]
    dict with sizes::dac {
        set expected [list $ref $base]
        for {set b 0} {$b < $bits} {incr b} { lappend expected [expr {1 << $b}] }
    }
    expect {[dict get $sizes::dac_mirror ratios] eq $expected} "ratios [dict get $sizes::dac_mirror ratios]"
    for {set k 0} {$k < [llength $expected]} {incr k} {
        set count [llength [regexp -all -inline -line "^XU${k}_\\d+ " $text]]
        expect {$count == [lindex $expected $k]} "group $k: $count lines"
    }
    expect {[regexp -line {^\.subckt mirror_test G D1 D2 D3 D4 D5 D6 S0 S1 S2 S3 S4 S5 S6 VSS$} $text]} "subckt line"
}

# MIRROR PLACEMENT
# Centroid of every group in unit pitches and row pitches about the array's centre.
proc mirror_centroids {pattern groups} {
    set rows [llength $pattern]
    set centroids {}
    for {set k 0} {$k < $groups} {incr k} {
        set count 0
        set sx 0.0
        set sy 0.0
        for {set r 0} {$r < $rows} {incr r} {
            set row [lrange [lindex $pattern $r] 1 end-1]
            set length [llength $row]
            for {set i 0} {$i < $length} {incr i} {
                if {[lindex $row $i] ne $k} continue
                incr count
                set sx [expr {$sx + $i - ($length - 1) / 2.0}]
                set sy [expr {$sy + $r - ($rows - 1) / 2.0}]
            }
        }
        lappend centroids [list $count [expr {$sx / $count}] [expr {$sy / $count}]]
    }
    return $centroids
}

# An even group sits exactly on the centre; an odd one is off by its single unit at most
# half a pitch from the centre, shared among its units.
proc mirror_pattern_case {ratios rows} {
    set pattern [bq::mirror_pattern $ratios $rows]
    expect {[llength $pattern] == $rows} "[llength $pattern] rows"
    foreach row $pattern {
        expect {[lindex $row 0] eq "D" && [lindex $row end] eq "D"} "row without its dummies: $row"
    }
    set k 0
    foreach ratio $ratios centroid [mirror_centroids $pattern [llength $ratios]] {
        lassign $centroid count x y
        expect {$count == $ratio} "group $k has $count units, not $ratio"
        set bound [expr {$ratio % 2 ? 0.5 / $ratio + 1e-9 : 1e-9}]
        expect {abs($x) <= $bound && abs($y) <= $bound} "group $k of $ratios: centroid $x $y"
        incr k
    }
}

case mirror_pattern_dac {
    mirror_pattern_case [dict get $sizes::dac_mirror ratios] 3
}

case mirror_pattern_dac_reversed {
    mirror_pattern_case [lreverse [dict get $sizes::dac_mirror ratios]] 3
}

case mirror_pattern_one_row {
    mirror_pattern_case {1 3 2 4} 1
    mirror_pattern_case {4 2 3 1} 1
}

case mirror_pattern_centre_unit {
    mirror_pattern_case {4 1 2 4} 3
    mirror_pattern_case {4 2 1 4} 3
}

case mirror_pattern_rows_of_unequal_length {
    set pattern [bq::mirror_pattern {3 4 4} 3]
    expect {[lmap row $pattern { expr {[llength $row] - 2} }] eq {4 3 4}} "row lengths of $pattern"
    mirror_pattern_case {3 4 4} 3
}

case mirror_pattern_asymmetric_rows {
    expect_error { bq::mirror_pattern {2 3} 2 } "*cannot be laid symmetric*"
}

case mirror_dac_area {
    set rows [bq::mirror_rows $sizes::dac_mirror]
    set shape [bq::mirror_shape $sizes::dac_mirror $rows]
    set area [expr {[dict get $shape width] * [dict get $shape height]}]
    expect {$area < 4500} "$rows rows: $area um2"
}

# MIRROR LIMITS
case mirror_at_limits {
    bq::mirror_netlist mirror_test {w 0.7 l 0.15 ratios {1 1}}
    bq::mirror_netlist mirror_test {w 10 l 20 ratios {64 64 64 64}}
    bq::mirror_netlist mirror_test {w 1 l 1 ratios {1 1 1 1 1 1 1 1}}
}

foreach {label params pattern} {
    w_low           {w 0.695 l 1 ratios {1 1}}          "*w = 0.695 um is outside*"
    w_high          {w 10.005 l 1 ratios {1 1}}         "*w = 10.005 um is outside*"
    l_low           {w 1 l 0.145 ratios {1 1}}          "*l = 0.145 um is outside*"
    l_high          {w 1 l 20.005 ratios {1 1}}         "*l = 20.005 um is outside*"
    groups_low      {w 1 l 1 ratios {4}}                "*1 ratios; a mirror has 2 to 8 groups*"
    groups_high     {w 1 l 1 ratios {1 1 1 1 1 1 1 1 1}} "*9 ratios; a mirror has 2 to 8 groups*"
    ratio_low       {w 1 l 1 ratios {1 0}}              "*ratio 0 must be a whole number*"
    ratio_high      {w 1 l 1 ratios {65 1}}             "*ratio 65 must be a whole number*"
    ratio_fraction  {w 1 l 1 ratios {1 2.5}}            "*ratio 2.5 must be a whole number*"
    units_high      {w 1 l 1 ratios {64 64 64 64 1}}    "*257 units*"
} {
    case mirror_${label}_past_limit [list expect_error [list bq::mirror_netlist mirror_test $params] $pattern]
}

case mirror_missing_parameter {
    expect_error { bq::mirror_netlist mirror_test {w 1 l 1} } "*missing size parameter ratios*"
}

case mirror_garbled_parameter {
    expect_error { bq::mirror_netlist mirror_test {w 1um l 1 ratios {1 1}} } "*w is not a number*"
    expect_error { bq::mirror_netlist mirror_test {w 1 l 1 ratios {1 x}} } "*ratio x is not a number*"
    expect_error { bq::mirror_netlist mirror_test {w 1 l 1 ratios "1 \{"} } "*ratios is not a list*"
}

# The medium mirror is drawn in a scratch folder: every port labelled on its layer, the
# drains and sources reaching the top edge and G the bottom edge.
case mirror_draws_pins {
    set gds [file join $work mirror_test.gds]
    set script "set result \[bq::mirror mirror_test {w 2 l 4 ratios {4 1 2 4}}\]
        puts \"PINS \[dict get \$result pins\]\"
        puts \"BBOX \[dict get \$result bbox\]\"
        load mirror_test; gds write [list $gds]"
    lassign [magic_run $script] code output
    expect {$code == 0 && ![string match "*SCRIPT ERROR*" $output]} "magic: [string range $output end-400 end]"
    expect {[regexp {PINS ([^\n]*)} $output -> pins]} "no pin list: [string range $output end-400 end]"
    expect {[regexp {BBOX ([^\n]*)} $output -> bbox]} "no outline: [string range $output end-400 end]"
    expect {[lsort [dict keys $pins]] eq "D1 D2 D3 G S0 S1 S2 S3 VSS"} "returned pins: [dict keys $pins]"
    lassign $bbox x1 y1 x2 y2
    dict for {net pin} $pins {
        lassign $pin layer px1 py1 px2 py2
        if {$net eq "VSS"} continue
        expect {$layer eq "m3"} "$net on $layer"
        if {$net eq "G"} {
            expect {abs($py1 - $y1) < 0.006} "G stops at $py1, the bottom edge is $y1"
        } else {
            expect {abs($py2 - $y2) < 0.006} "$net stops at $py2, the top edge is $y2"
        }
    }
    lassign [run_command $::env(PYTHON_EXE) -c "
import klayout.db as db, sys
layout = db.Layout(); layout.read(sys.argv\[1\])
top = layout.cell('mirror_test')
names = {}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if shape.is_text(): names\[shape.text_string\] = info.layer
print(' '.join(name + ':' + str(names\[name\]) for name in sorted(names)))
" $gds] code labels
    expect {$code == 0} "klayout: $labels"
    expect {$labels eq "D1:70 D2:70 D3:70 G:70 S0:70 S1:70 S2:70 S3:70 VSS:68"} "labels: $labels"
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
