# QUENCH BIAS GENERATOR SCHEMATIC
# Written from layout/sizes.tcl alone. The DAC units are listed one by one, as the layout
# draws them, so that a mismatch run of this netlist draws one threshold per unit.
#
#   IREF -> reference units (diode) -> DAC units switched at their sources -> SUM
#   SUM  -> PMOS diode (drain held near VG by a cascode) -> PMOS output -> VG      (running)
#                                                       -> PMOS generator -> T     (quenched)
#   VG   -> replica pair device and replica tail -> the tail mirrors the replica
#   T    -> C_G, the tail-gate MOS capacitors; the generator holds T at V_pre = V_d (R1 + R2) / R2,
#           where V_d is the voltage of a replica tail at the diode's current density
#   T -> VG at the quench edge through S2, whose gate a bootstrap lifts to about twice VDD
#
# Logic: RUN = EN and not QUENCH. The DAC runs whenever EN is 1. While RUN is 0 the PMOS output
# is off at its source and VG is clamped to VSS, so no DAC current reaches the clamp. While
# quenched with C_G on (PRE = EN and QUENCH and CG not 0) the generator charges T. At the edge
# (SEL = RUN and CG not 0) S2 closes, its gate bootstrapped above VDD, and C_G's charge lands
# VG near V_d. CG[1:0] selects the C_G segments at their channel side; CG = 0 leaves S2 open
# and the generator off. EN = 0 also pulls IREF to VSS and opens the reference's switch.
#
# The clamp and S2 take the edge from QUENCH through their own gates in sro_precharge: the
# clamp's gate CL = not RUN falls two gates after QUENCH, S2's gate three gates after it
# (SEL, X, G), so the clamp lets go of VG just before C_G lands on it and never drains C_G.
# With CG = 0 the clamp lets go at the same time and the diode charges VG alone.
#
# Two cells: sro_bias (DAC, PMOS mirror, replica, RUN and STOP for the PMOS output) and
# sro_precharge (the generator, C_G, S2, its bootstrap, the VG clamp and their logic), joined by
# SUM, ENB and VG.

namespace eval bias {}

proc bias::number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

proc bias::netlist {name} {
    foreach table {dac pmirror cascode replica tail pair precharge boost} {
        if {![info exists ::sizes::$table]} { error "bias::netlist: sizes::$table is not set" }
    }
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set plvt sky130_fd_pr__pfet_01v8_lvt
    dict with ::sizes::dac {}
    set bits [expr {int($bits)}]
    set ports [list VDD VSS IREF EN QUENCH]
    for {set b [expr {$bits - 1}]} {$b >= 0} {incr b -1} { lappend ports I$b }
    lappend ports VG SUM ENB
    set lines [list ".subckt $name [join $ports]"]

    # LOGIC
    lappend lines {*}[bias::inv EN ENB]
    lappend lines {*}[bias::nor2 ENB QUENCH RUN 2 lvt]
    lappend lines {*}[bias::inv RUN STOP 4 lvt]
    for {set b 0} {$b < $bits} {incr b} {
        lappend lines {*}[bias::inv I$b IB$b]
        lappend lines {*}[bias::nor2 IB$b ENB SW$b]
    }

    # REFERENCE AND DAC UNITS
    set unit "L=[bias::number $l] W=[bias::number $w]"
    lappend lines "XPDI IREF ENB VSS VSS $nlvt L=0.15 W=1"
    set groups [list REF [expr {int($ref)}] EN BASE [expr {int($base)}] EN]
    for {set b 0} {$b < $bits} {incr b} { lappend groups B$b [expr {1 << $b}] SW$b }
    foreach {group count gate} $groups {
        set drain [expr {$group eq "REF" ? "IREF" : "SUM"}]
        for {set k 0} {$k < $count} {incr k} {
            lappend lines "XU${group}_$k $drain IREF S$group VSS $nlvt $unit"
        }
        lappend lines "XS$group S$group $gate VSS VSS $nlvt L=0.15 W=[bias::number [expr {$switch * $count}]]"
    }

    # PMOS MIRROR
    # Every branch has a source switch of the same width per finger, so that all see the same
    # drop: the diode's is always on, the output's opens while quenched and the generator's
    # (in sro_precharge) while running.
    dict with ::sizes::pmirror {
        set sw [bias::number [expr {$switch * $diode}]]
        lappend lines "XPUP SUM EN VDD VDD $plvt L=0.35 W=1"
        lappend lines "XPDS PDS VSS VDD VDD $plvt L=0.35 W=[bias::number [expr {$switch * $diode}]]"
        lappend lines "XPD Y SUM PDS VDD $plvt L=[bias::number $l] W=[bias::number [expr {$w * $diode}]] nf=[expr {int($diode)}]"
        lappend lines "XPOS POS STOP VDD VDD $plvt L=0.35 W=[bias::number [expr {$switch * $out}]]"
        lappend lines "XPO VG SUM POS VDD $plvt L=[bias::number $l] W=[bias::number [expr {$w * $out}]] nf=[expr {int($out)}]"
    }
    dict with ::sizes::cascode {
        lappend lines "XPC SUM VSS Y VDD $plvt L=[bias::number $l] W=[bias::number [expr {$w * $nf}]] nf=[expr {int($nf)}]"
    }

    # REPLICA
    set tail_l [dict get $::sizes::tail l]
    set tail_w [dict get $::sizes::tail w]
    set pair_l [dict get $::sizes::pair l]
    dict with ::sizes::replica {
        lappend lines "XRP VG VDD REP VSS $nlvt L=[bias::number $pair_l] W=[bias::number [expr {$pair_w * $pair_nf}]] nf=[expr {int($pair_nf)}]"
        lappend lines "XRT REP VG VSS VSS $nlvt L=[bias::number $tail_l] W=[bias::number [expr {$tail_w * $tail_nf}]] nf=[expr {int($tail_nf)}]"
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

proc bias::precharge {name} {
    foreach table {pmirror replica tail pair precharge boost} {
        if {![info exists ::sizes::$table]} { error "bias::precharge: sizes::$table is not set" }
    }
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set lines [list ".subckt $name VDD VSS QUENCH ENB C1 C0 SUM VG"]

    # LOGIC
    lappend lines {*}[bias::inv QUENCH QB 1 lvt]
    lappend lines {*}[bias::nor2 C1 C0 CGN 1 lvt]
    lappend lines {*}[bias::nor3 ENB QB CGN PRE 1 lvt]
    lappend lines {*}[bias::inv PRE PREB 4 lvt]
    lappend lines {*}[bias::inv PREB PRE2 2 lvt]
    # QUENCH drives the edge's last pfet in SEL's and RUN's stacks, whose other pfets are
    # already on, so that both rise one gate after it.
    lappend lines {*}[bias::nor3 ENB CGN QUENCH SEL 4 lvt]
    lappend lines {*}[bias::inv SEL X 8 lvt]
    lappend lines {*}[bias::inv X D1 8 lvt]
    lappend lines {*}[bias::nor2 ENB QUENCH RUN 4 lvt]
    lappend lines {*}[bias::inv RUN CL 4 lvt]

    # GENERATOR CURRENT
    dict with ::sizes::pmirror {
        lappend lines "XPGS PGS PREB VDD VDD $plvt L=0.35 W=[bias::number [expr {$switch * $gen}]]"
        lappend lines "XPG T SUM PGS VDD $plvt L=[bias::number $l] W=[bias::number [expr {$w * $gen}]] nf=[expr {int($gen)}]"
    }

    # PRE-CHARGE GENERATOR
    # A replica of the diode at its current density (the generator has gen/out of the output's
    # fingers, the replica tail gen_nf of the diode's tail_nf) whose gate sits on the divider's
    # tap, so that T settles at V_d (R1 + R2) / R2. The foot switch opens the replica and the
    # divider while running, so neither loads VG. At the edge the PMOS switch opens first
    # (PREB), then the foot (PRE2), so the generator's current never charges a floating T.
    # The divider's 6 Mohm keeps its current near 3% of the generator's at code 0. The kit's
    # xhigh_po model turns negative at large voltages, and with the divider floating while
    # running the operating point once found that branch, with the tap at 1.5 kV and VG at
    # -0.9 V. The drain junctions of two off PMOS (XCLT, XCLF) on the tap and the foot, and of an
    # off NMOS (XCLN) on the tap, keep the Newton steps near the rails; without XCLN one mismatch
    # sample of the dac bench found the tap at -1.4 kV and VG at -0.78 V.
    set tail_l [dict get $::sizes::tail l]
    set tail_w [dict get $::sizes::tail w]
    set pair_l [dict get $::sizes::pair l]
    set pair_w [dict get $::sizes::replica pair_w]
    dict with ::sizes::precharge {
        lappend lines "XGP T VDD GREP VSS $nlvt L=[bias::number $pair_l] W=[bias::number [expr {$pair_w * $gen_pair_nf}]] nf=[expr {int($gen_pair_nf)}]"
        lappend lines "XGT GREP TAP FOOT VSS $nlvt L=[bias::number $tail_l] W=[bias::number [expr {$tail_w * $gen_nf}]] nf=[expr {int($gen_nf)}]"
        lappend lines "XR1 T TAP VSS sky130_fd_pr__res_xhigh_po_0p35 L=[bias::number $r1] mult=1"
        lappend lines "XR2 TAP FOOT VSS sky130_fd_pr__res_xhigh_po_0p35 L=[bias::number $r2] mult=1"
        lappend lines "XCLT TAP VDD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42"
        lappend lines "XCLF FOOT VDD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42"
        lappend lines "XCLN TAP VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42"
        lappend lines "XFOOT FOOT PRE2 VSS VSS $nlvt L=[bias::number $switch_l] W=[bias::number $foot]"

        # C_G
        # Tail-gate MOS capacitors (the tail's device and finger width) with their gates on T;
        # each segment's channel side goes to VSS through its switch when its CG bit is 1.
        lappend lines "XCG1 Z1 T Z1 VSS $nlvt L=[bias::number $cap_l] W=[bias::number [expr {$tail_w * $cap_hi}]] nf=[expr {int($cap_hi)}]"
        lappend lines "XCG0 Z0 T Z0 VSS $nlvt L=[bias::number $cap_l] W=[bias::number [expr {$tail_w * $cap_lo}]] nf=[expr {int($cap_lo)}]"
        lappend lines "XZ1 Z1 C1 VSS VSS $nlvt L=[bias::number $switch_l] W=[bias::number $seg_hi]"
        lappend lines "XZ0 Z0 C0 VSS VSS $nlvt L=[bias::number $switch_l] W=[bias::number $seg_lo]"
        lappend lines "XS2 T G VG VSS $nlvt L=[bias::number $switch_l] W=[bias::number $s2]"
        lappend lines "XCLAMP VG CL VSS VSS $nlvt L=[bias::number $switch_l] W=[bias::number $clamp]"
    }

    # BOOTSTRAP FOR S2
    # C_B is charged to VDD while SEL is 0 through a PMOS whose gate is G, and its bottom plate
    # rises by VDD at the edge, so N1 stands near twice VDD while SEL is 1. The output inverter
    # passes N1 to S2's gate G while SEL is 1 and holds G at VSS otherwise; G also shuts the
    # pre-charge PMOS, which sits with the output PMOS in an n-well on N1. X rises one gate
    # before D1, so G has followed N1 and shut the PMOS before C_B lifts N1.
    dict with ::sizes::boost {
        lappend lines "XCB N1 D1 sky130_fd_pr__cap_mim_m3_1 W=[bias::number $cap] L=[bias::number $cap] m=1"
        lappend lines "XPRE N1 G VDD N1 $plvt L=0.35 W=[bias::number $pre]"
        lappend lines "XGP1 G X N1 N1 $plvt L=0.35 W=[bias::number $out_p]"
        lappend lines "XGN1 G X VSS VSS $nlvt L=0.15 W=[bias::number $out_n]"
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# GATES
# Static CMOS. The gates on the quench edge's path use the kit's low-threshold devices (lvt):
# at 0.70 V the 1.8 V devices took tens of nanoseconds there. The DAC's bit gates only hold a
# code and stay in the 1.8 V devices, as the bank's bit drivers are. A drive of 2 doubles
# every width.
proc bias::devices {flavour} {
    switch -- $flavour {
        std { return [list sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 0.15] }
        lvt { return [list sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt 0.35] }
        default { error "bias: unknown gate flavour '$flavour'" }
    }
}

proc bias::inv {in out {drive 1} {flavour std}} {
    lassign [bias::devices $flavour] n p pl
    return [list \
        "XN$out $out $in VSS VSS $n L=0.15 W=[bias::number [expr {0.42 * $drive}]]" \
        "XP$out $out $in VDD VDD $p L=$pl W=[bias::number [expr {0.84 * $drive}]]"]
}

# Two-input NOR: parallel nfets, series pfets.
proc bias::nor2 {a b out {drive 1} {flavour std}} {
    lassign [bias::devices $flavour] n p pl
    set wn [bias::number [expr {0.42 * $drive}]]
    set wp [bias::number [expr {1.68 * $drive}]]
    return [list \
        "XNA$out $out $a VSS VSS $n L=0.15 W=$wn" \
        "XNB$out $out $b VSS VSS $n L=0.15 W=$wn" \
        "XPA$out M$out $a VDD VDD $p L=$pl W=$wp" \
        "XPB$out $out $b M$out VDD $p L=$pl W=$wp"]
}

# Three-input NOR: parallel nfets, three series pfets.
proc bias::nor3 {a b c out {drive 1} {flavour std}} {
    lassign [bias::devices $flavour] n p pl
    set wn [bias::number [expr {0.42 * $drive}]]
    set wp [bias::number [expr {2.52 * $drive}]]
    return [list \
        "XNA$out $out $a VSS VSS $n L=0.15 W=$wn" \
        "XNB$out $out $b VSS VSS $n L=0.15 W=$wn" \
        "XNC$out $out $c VSS VSS $n L=0.15 W=$wn" \
        "XPA$out MA$out $a VDD VDD $p L=$pl W=$wp" \
        "XPB$out MB$out $b MA$out VDD $p L=$pl W=$wp" \
        "XPC$out $out $c MB$out VDD $p L=$pl W=$wp"]
}
