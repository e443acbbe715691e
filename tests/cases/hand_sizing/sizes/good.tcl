namespace eval sizes {
    variable pair {w 5 l 0.15 nf 10 units 4}
    variable tail {w 10 l 0.35 nf 20}
    variable tank_unit {w 25 l 25}
    variable bank {unit 6.9 bits 6 finger 4 fingers 20 bias 240}
    variable tank_pattern {X Y Y X X Y}
    variable dac {w 3 l 10 ref 4 base 20 bits 5 switch 1}
    variable pmirror {w 5 l 1 diode 20 out 30 gen 15}
    variable replica {pair_w 4 pair_nf 12 tail_nf 4}
    variable precharge {gen_pair_nf 6 gen_nf 1 r1 144 r2 940 foot 20 cap_l 4 cap_hi 16 cap_lo 8 seg_hi 20 seg_lo 10 s2 20 clamp 4 switch_l 0.5}
}
