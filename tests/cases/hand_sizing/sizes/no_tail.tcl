namespace eval sizes {
    variable pair {w 5 l 0.15 nf 10 units 4}
    variable tank_unit {w 25 l 25}
    variable bank {unit 6.9 bits 6 finger 4 fingers 20 bias 240}
    variable tank_pattern {X Y Y X}
}
