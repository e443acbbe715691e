# SIZES
# Every drawn size, read by the layouts, the primitive schematics and the hand sizing.

namespace eval sizes {
    variable pair {w 4 l 0.15 nf 76 units 2}
    variable tail {w 10 l 0.35 nf 48}
    variable tank_unit {w 19 l 19}
    variable tank_pattern {X Y Y X}          ;# X: top plate on TANKP, Y: top plate on TANKN
    variable bank {unit 7.2 bits 7 finger 5 fingers 19 bias 240}

    variable primitives [list \
        ccpair_small  {w 2 l 0.15 nf 2 units 2} \
        ccpair_medium {w 3 l 0.15 nf 4 units 2} \
        ccpair_large  $pair \
        capbank_small  {unit 4 bits 2 finger 2 fingers 4 bias 40} \
        capbank_medium {unit 5 bits 4 finger 3 fingers 8 bias 120} \
        capbank_large  $bank]
}
