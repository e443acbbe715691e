# QUENCH BIAS GENERATOR SCHEMATIC
# Written from layout/sizes.tcl alone. The DAC units are listed one by one, as the layout
# draws them, so that a mismatch run of this netlist draws one threshold per unit.
#
#   IREF -> reference units (diode) -> DAC units switched at their sources -> SUM
#   SUM  -> PMOS diode (drain held near VG by a cascode) -> PMOS output -> VG
#   VG   -> replica pair device and replica tail -> the tail mirrors the replica
#
# Logic: RUN = EN and not QUENCH. A bit's switch is on when its ICRIT bit and RUN are 1.
# While RUN is 0 the DAC carries nothing, SUM is pulled to VDD and VG is clamped to VSS.
# EN = 0 also pulls IREF to VSS and opens the reference's switch.

namespace eval bias {}

proc bias::number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

proc bias::netlist {name} {
    foreach table {dac pmirror cascode replica tail pair} {
        if {![info exists ::sizes::$table]} { error "bias::netlist: sizes::$table is not set" }
    }
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set plvt sky130_fd_pr__pfet_01v8_lvt
    dict with ::sizes::dac {}
    set bits [expr {int($bits)}]
    set ports [list VDD VSS IREF EN QUENCH]
    for {set b [expr {$bits - 1}]} {$b >= 0} {incr b -1} { lappend ports I$b }
    lappend ports VG
    set lines [list ".subckt $name [join $ports]"]

    # LOGIC
    lappend lines {*}[bias::inv EN ENB]
    lappend lines {*}[bias::nor2 ENB QUENCH RUN]
    lappend lines {*}[bias::inv RUN STOP]
    for {set b 0} {$b < $bits} {incr b} {
        lappend lines {*}[bias::inv I$b IB$b]
        lappend lines {*}[bias::nor2 IB$b STOP SW$b]
    }

    # REFERENCE AND DAC UNITS
    set unit "L=[bias::number $l] W=[bias::number $w]"
    lappend lines "XPDI IREF ENB VSS VSS $nlvt L=0.15 W=1"
    set groups [list REF [expr {int($ref)}] EN BASE [expr {int($base)}] RUN]
    for {set b 0} {$b < $bits} {incr b} { lappend groups B$b [expr {1 << $b}] SW$b }
    foreach {group count gate} $groups {
        set drain [expr {$group eq "REF" ? "IREF" : "SUM"}]
        for {set k 0} {$k < $count} {incr k} {
            lappend lines "XU${group}_$k $drain IREF S$group VSS $nlvt $unit"
        }
        lappend lines "XS$group S$group $gate VSS VSS $nlvt L=0.15 W=[bias::number [expr {$switch * $count}]]"
    }

    # PMOS MIRROR
    dict with ::sizes::pmirror {
        lappend lines "XPUP SUM RUN VDD VDD $plvt L=0.35 W=1"
        lappend lines "XPD Y SUM VDD VDD $plvt L=[bias::number $l] W=[bias::number [expr {$w * $diode}]] nf=[expr {int($diode)}]"
        lappend lines "XPO VG SUM VDD VDD $plvt L=[bias::number $l] W=[bias::number [expr {$w * $out}]] nf=[expr {int($out)}]"
    }
    dict with ::sizes::cascode {
        lappend lines "XPC SUM VSS Y VDD $plvt L=[bias::number $l] W=[bias::number [expr {$w * $nf}]] nf=[expr {int($nf)}]"
    }

    # REPLICA AND CLAMP
    set tail_l [dict get $::sizes::tail l]
    set tail_w [dict get $::sizes::tail w]
    set pair_l [dict get $::sizes::pair l]
    dict with ::sizes::replica {
        lappend lines "XRP VG VDD REP VSS $nlvt L=[bias::number $pair_l] W=[bias::number [expr {$pair_w * $pair_nf}]] nf=[expr {int($pair_nf)}]"
        lappend lines "XRT REP VG VSS VSS $nlvt L=[bias::number $tail_l] W=[bias::number [expr {$tail_w * $tail_nf}]] nf=[expr {int($tail_nf)}]"
    }
    lappend lines "XCLAMP VG STOP VSS VSS $nlvt L=0.15 W=2"
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# GATES
# Static CMOS in the kit's 1.8 V devices, as the bank's bit drivers are.
proc bias::inv {in out} {
    return [list \
        "XN$out $out $in VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42" \
        "XP$out $out $in VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84"]
}

# Two-input NOR: parallel nfets, series pfets.
proc bias::nor2 {a b out} {
    return [list \
        "XNA$out $out $a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42" \
        "XNB$out $out $b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42" \
        "XPA$out M$out $a VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68" \
        "XPB$out $out $b M$out VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68"]
}
