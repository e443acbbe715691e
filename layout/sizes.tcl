# SIZES
# Every drawn size, read by the layouts, the primitive schematics and the hand sizing.

namespace eval sizes {
    variable pair {w 4 l 0.15 nf 76 units 2}
    variable tail {w 10 l 0.35 nf 48}
    variable tank_unit {w 19 l 19}
    variable tank_pattern {X Y Y X}          ;# X: top plate on TANKP, Y: top plate on TANKN
    variable bank {unit 7.2 bits 7 finger 95 fingers 1 lsb_fingers 4 bias 240}

    # QUENCH BIAS GENERATOR
    # DAC units and their source switches (um per unit), counted in units of IREF / ref.
    variable dac {w 2 l 16 ref 8 base 20 bits 5 switch 1}
    # PMOS mirror from the DAC sum: fingers of the diode, of the output to VG and of the
    # pre-charge generator, and the source switch width per finger. The cascode holds the
    # diode's drain near VG (gate on VSS).
    variable pmirror {w 5 l 1 diode 24 out 52 gen 26 switch 1}
    variable cascode {w 5 l 0.5 nf 6}
    # Replica of one pair device and of the tail: the tail mirrors it 48 : tail_nf.
    variable replica {pair_w 4 pair_nf 12 tail_nf 2}
    # C_G and its pre-charge: the generator's replica (pair and tail fingers, gen/out of the
    # diode's), the divider (um of 0.35 um xhigh_po poly), the foot switch, the tail-gate MOS
    # capacitors of CG[1] and CG[0] (fingers of tail width and cap_l long), their channel
    # switches, S2 and the VG clamp (um). The switches are 0.5 um long: the lvt device's
    # threshold falls by 90 mV from 0.15 um, which gives them 100 mV of overdrive at ss, 0.70 V, 0 C.
    variable precharge {gen_pair_nf 6 gen_nf 1 r1 144 r2 940 foot 20 cap_l 4 cap_hi 16 cap_lo 8 seg_hi 20 seg_lo 10 s2 10 clamp 4 switch_l 0.5}
    # Bootstrap of S2's gate: MiM side (um), pre-charge PMOS and output inverter widths (um).
    variable boost {cap 14 pre 2 out_p 2 out_n 1}

    # Mirror of the DAC: reference, base and binary units, group 0 first.
    variable dac_mirror [apply {{dac} {
        dict with dac {}
        set ratios [list $ref $base]
        for {set bit 0} {$bit < $bits} {incr bit} { lappend ratios [expr {1 << $bit}] }
        return [dict create w $w l $l ratios $ratios]
    }} $dac]

    variable primitives [list \
        ccpair_small  {w 2 l 0.15 nf 2 units 2} \
        ccpair_medium {w 3 l 0.15 nf 4 units 2} \
        ccpair_large  $pair \
        capbank_small  {unit 4 bits 2 finger 8 fingers 1 bias 40} \
        capbank_medium {unit 5 bits 4 finger 24 fingers 1 lsb_fingers 2 bias 120} \
        capbank_large  $bank \
        mirror_small  {w 1 l 1 ratios {1 1}} \
        mirror_medium {w 2 l 4 ratios {4 1 2 4}} \
        mirror_large  $dac_mirror]
}
