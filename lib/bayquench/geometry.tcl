# DRAWING HELPERS
# Every coordinate is in microns and snapped to the 5 nm grid before it reaches Magic.

proc bq::on_grid {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc bq::set_box {x1 y1 x2 y2} {
    set left [bq::on_grid [expr {min($x1, $x2)}]]
    set right [bq::on_grid [expr {max($x1, $x2)}]]
    set bottom [bq::on_grid [expr {min($y1, $y2)}]]
    set top [bq::on_grid [expr {max($y1, $y2)}]]
    magic::box values ${left}um ${bottom}um ${right}um ${top}um
}

proc bq::rect {layer x1 y1 x2 y2} {
    bq::set_box $x1 $y1 $x2 $y2
    paint $layer
}

# Via centred on (x, y); the kit's draw procedures add the metal enclosures.
proc bq::via {kind x y {width 0} {height 0}} {
    set minimum [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18} $kind]
    if {$width < $minimum} { set width $minimum }
    if {$height < $minimum} { set height $minimum }
    bq::set_box [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    switch $kind {
        mcon { sky130::mcon_draw }
        via1 { sky130::via1_draw }
        via2 { sky130::via2_draw }
        via3 { sky130::via3_draw }
        via4 { sky130::via4_draw }
    }
}

# Via 1 over via 2, for a metal 1 to metal 3 riser
proc bq::via_stack {x y} {
    bq::via via1 $x $y
    bq::via via2 $x $y
}

# Wires by centre line and width
proc bq::hline {layer x1 x2 y width} {
    bq::rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc bq::vline {layer x y1 y2 width} {
    bq::rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

# Port label on metal, in the current edit cell.
proc bq::pin {name layer x1 y1 x2 y2 {index ""}} {
    bq::set_box $x1 $y1 $x2 $y2
    paint $layer
    label $name FreeSans 0.2 0 0 0 c $layer
    magic::select area label
    port make {*}$index
    magic::select clear
}

proc bq::bbox_um {} {
    set scale [cif scale out]
    return [lmap value [magic::box values] { expr {$value * $scale} }]
}

# Starts an empty cell and makes it the edit cell. Magic's cellname list self
# follows the selection, so the selection is cleared first.
proc bq::new_cell {name} {
    magic::select clear
    load $name
    if {[cellname list window] ne $name} { error "bq::new_cell: could not open $name for editing" }
}

# UNIT DEVICES
# Makes one kit device cell; returns its name. The generator draws it centred on
# its own origin, so every copy is placed by its lower-left corner.
proc bq::device_cell {device args} {
    magic::select clear
    set parent [cellname list window]
    set cellname [magic::gencell_makecell sky130::$device {*}$args]
    load $parent
    return $cellname
}

# Bounding box of a cell about its own origin, read from a copy placed in a scratch cell.
proc bq::cell_bbox {cellname} {
    set parent [cellname list window]
    bq::new_cell bq_scratch
    set bbox [bq::place_origin $cellname 0 0]
    magic::select clear
    bq::new_cell $parent
    cellname delete bq_scratch
    return $bbox
}

# Places a cell with its own origin at (x, y), so its pin coordinates shift by (x, y).
proc bq::place_origin {cellname x y} {
    bq::set_box $x $y $x $y
    getcell $cellname child 0 0 parent [bq::on_grid $x]um [bq::on_grid $y]um
    set bbox [bq::bbox_um]
    magic::select clear
    return $bbox
}

proc bq::place {cellname x y} {
    bq::set_box $x $y $x $y
    getcell $cellname child ll parent [bq::on_grid $x]um [bq::on_grid $y]um
    set bbox [bq::bbox_um]
    magic::select clear
    return $bbox
}

# Gate contact pads of the kit's MOS generator: centred this far beyond the diffusion edge,
# with metal 1 this far either side of the centre.
namespace eval bq {
    variable pad_offset 0.275
    variable pad_half 0.115
}

# Distance from a MOS centre to the outer edge of its gate-pad metal.
proc bq::mos_reach {w} {
    return [expr {$w / 2.0 + $bq::pad_offset + $bq::pad_half}]
}

# Column, gate and gate-contact positions of a multi-finger MOS placed with the
# bounding box given, drawn by the kit's generator with guard 0. One finger is the
# core width at nf = 1, and neighbours share a contact column of 0.29 um.
proc bq::mos_geometry {bbox w nf} {
    lassign $bbox left bottom right top
    set shared 0.29
    set core [expr {$right - $left}]
    set finger [expr {($core + ($nf - 1) * $shared) / $nf}]
    set pitch [expr {$finger - $shared}]
    set first [expr {$left + $shared / 2.0}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [bq::on_grid [expr {$first + $k * $pitch}]]
    }
    set gates {}
    for {set j 0} {$j < $nf} {incr j} {
        lappend gates [bq::on_grid [expr {$first + ($j + 0.5) * $pitch}]]
    }
    set centre [expr {($bottom + $top) / 2.0}]
    return [dict create columns $columns gates $gates pitch $pitch centre $centre \
        diff_top [expr {$centre + $w / 2.0}] diff_bottom [expr {$centre - $w / 2.0}] \
        pad_top [expr {$centre + $w / 2.0 + $bq::pad_offset}] \
        pad_bottom [expr {$centre - $w / 2.0 - $bq::pad_offset}] \
        reach_top [expr {$centre + [bq::mos_reach $w]}] reach_bottom [expr {$centre - [bq::mos_reach $w]}]]
}

# Via 1 on every contact column: even columns land on the track at even_y, odd ones at odd_y.
proc bq::column_vias {columns even_y odd_y} {
    for {set k 0} {$k < [llength $columns]} {incr k} {
        bq::via via1 [lindex $columns $k] [expr {$k % 2 ? $odd_y : $even_y}]
    }
}

# Metal 1 strap over a row of gate pads centred at pad, from x1 to x2.
proc bq::gate_strap {x1 x2 pad} {
    bq::rect m1 $x1 [expr {$pad - $bq::pad_half}] $x2 [expr {$pad + $bq::pad_half}]
}

# Bounding box of one layer of a cell about the cell's own origin, read from a flattened copy.
proc bq::layer_bbox {cellname layer} {
    variable layer_boxes
    if {[info exists layer_boxes($cellname,$layer)]} { return $layer_boxes($cellname,$layer) }
    set parent [cellname list window]
    bq::new_cell bq_scratch
    bq::place_origin $cellname 0 0
    flatten bq_flat
    bq::new_cell bq_flat
    select top cell
    set all [magic::box values]
    magic::select clear
    magic::box values {*}$all
    select area $layer
    set found [select bbox]
    magic::select clear
    bq::new_cell $parent
    cellname delete bq_flat
    cellname delete bq_scratch
    if {[llength $found] != 4} { error "bq::layer_bbox: no $layer in $cellname" }
    set scale [cif scale out]
    set layer_boxes($cellname,$layer) [lmap value $found { expr {$value * $scale} }]
    return $layer_boxes($cellname,$layer)
}

# One generated cell for each device and size that bq::mos draws.
namespace eval bq {
    variable mos_defaults {m 1 guard 0 full_metal 1 topc 1 botc 1}
}

proc bq::mos_cell {device args} {
    variable mos_cells
    variable mos_defaults
    set params [dict merge $mos_defaults $args]
    set key [list $device $params]
    if {![info exists mos_cells($key)]} {
        set mos_cells($key) [bq::device_cell $device {*}$params]
    }
    return $mos_cells($key)
}

# A kit MOS drawn with guard 0 and placed with its diffusion centred on (x, y). Returns its
# contact columns, its gates, and the gates contacted above (top) and below (bottom).
# Under 0.26 um of length the generator alternates the contacts, first finger below,
# and contacts a single finger above.
proc bq::mos {device x y args} {
    set params [dict merge $bq::mos_defaults $args]
    set cellname [bq::mos_cell $device {*}$args]
    set kind [expr {[string match *pfet* $device] ? "p" : "n"}]
    lassign [bq::layer_bbox $cellname ${kind}diff] dx1 dy1 dx2 dy2
    bq::place_origin $cellname [expr {$x - ($dx1 + $dx2) / 2.0}] [expr {$y - ($dy1 + $dy2) / 2.0}]
    dict with params {}
    set width [expr {$dx2 - $dx1}]
    set left [expr {$x - $width / 2.0}]
    set pitch [expr {($width - 0.29) / $nf}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cols [bq::on_grid [expr {$left + 0.145 + $k * $pitch}]] }
    set gates {}
    set top_gates {}
    set bottom_gates {}
    for {set j 0} {$j < $nf} {incr j} {
        set gate [bq::on_grid [expr {$left + 0.145 + ($j + 0.5) * $pitch}]]
        lappend gates $gate
        if {$l < 0.26 && $topc && $botc} {
            lappend [expr {$j % 2 || $nf == 1 ? "top_gates" : "bottom_gates"}] $gate
        } else {
            if {$topc} { lappend top_gates $gate }
            if {$botc} { lappend bottom_gates $gate }
        }
    }
    set offset [expr {$kind eq "p" ? 0.32 : 0.275}]
    return [dict create cell $cellname cols $cols gates $gates top_gates $top_gates bottom_gates $bottom_gates \
        pitch $pitch left $left right [expr {$x + $width / 2.0}] bottom [expr {$y - $w / 2.0}] top [expr {$y + $w / 2.0}] \
        pad_top [expr {$y + $w / 2.0 + $offset}] pad_bottom [expr {$y - $w / 2.0 - $offset}]]
}
