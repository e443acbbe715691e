# sro_core: first cut

The first cut of the core holds the cross-coupled pair, the tail device and the fixed part of the tank. VG is a port of its own until the quench bias generator exists, and VDD has nothing on it yet, because the coil's centre tap takes the supply to the drains off chip. The tuning bank, the critical-current DAC, the ramp and C_G come in later issues, so the tank row of the specification stays pending.

## Sizes

Every drawn size is set once, in `layout/sizes.tcl`. The layout, the primitive schematics, the xschem schematic test and the hand-sizing script read it from there.

| Device | Drawn | Why |
|---|---|---|
| Pair, each side | `nfet_01v8_lvt`, 2 units x 76 fingers x 4 um = 608 um, L = 0.15 um | the hand-sizing script asks for 604 um so that the tail drain stays at 4.5 kT/q at the 340 uA end-of-ramp current at ss, 0.70 V, 0 C; gm/Id of 20 alone would need 151 um |
| Tail | `nfet_01v8_lvt`, 48 fingers x 10 um = 480 um, L = 0.35 um | W/L of 1371 against the 1361 that holds the tail in saturation at that drain voltage |
| Fixed tank | 4 x `cap_mim_m3_1`, 27 x 27 um, two in each direction (5.90 pF differential at typical) | inside the 5.81 to 6.15 pF that the script allows with a 6-bit bank |

The 4 um finger width is a layout choice. Below 0.26 um of length the generator alternates the gate contacts, so each finger has one, and its poly resistance loads the tank. Going from 8 um to 4 um fingers lowered the extracted tank conductance at tt by about 40 uS.

A plain ngspice DC run of a 416 um pair and the 480 um tail at ss, 0.70 V, 0 C, with the drains at VDD and 340 uA in the tail, put the tail drain at 106.6 mV (4.5 kT/q is 106 mV there). The hand model therefore reads about 10 mV low at this size, and its 604 um carries some margin. We kept the script's width.

## Layout

The pair is drawn by `bq::ccpair`. Its units sit in one row in ABBA order between two dummies, inside a substrate ring. Metal 3 stripes over every unit carry the drains up to the P and N buses (metal 4, above the ring) and the sources down to the S bus (metal 3 and 4, below the ring). A drain stripe takes a via wherever it crosses the gate rail of its own net, so the cross-coupling is made at every unit and no RF current runs along the row in thin metal 2.

The substrate rings carry their tap contacts in 2 um segments every 4 um. Full-length contact stripes gave the extraction a node at every cut and 7,300 resistors on VSS in the large pair cell alone, against 4,800 now, and every bench that simulates the cell pays for them.

The tail sits under the S bus. Its drains reach the bus through their own stripes, its sources go to its ring, and the two rings are joined in metal 1. The tank rails are 8 um of metal 4 doubled in metal 5, with TANKP and TANKN at the middle of the rails. The N rail lies on the pair's N bus, and the P bus climbs to the P rail in metal 5 left of the row.

The first floorplan routed the pair along the row in metal 2 and the tank in 2 um rails, with the pins at one end. Its extracted tank conductance at tt was about 1.0 mS against 0.24 mS on the schematic. With the present wiring it is 0.34 mS. We reran the tt tank deck of that signoff run in ngspice with groups of extracted resistors set to 0.1 mohm:

| Resistors set to 0.1 mohm | Tank conductance (uS) |
|---|---|
| none | 341 |
| all | 277 |
| all on TANKP and TANKN | 283 |
| those of 5 ohm or more on TANKP and TANKN (the gate poly) | 286 |
| those under 5 ohm on TANKP and TANKN (the metal) | 300 |

The extracted wiring therefore adds about 60 uS, 8% of the coil's conductance, which raises I_crit by as much, and most of it is the gate poly of the pair. Shorter fingers or a second row of units would cut it, at the cost of a longer or taller pair.

## Results

From `make test` at commit 4143a03, which runs `signoff run signoff/primitives.toml` and `signoff run signoff/sro_core.toml` (extracted netlists, `parasitics = "rc"`). The schematic column comes from `signoff sim signoff/sro_core.toml tank --schematic --corner CORNER` at the same commit. The tank bench biases the tail near 55 uA from a bench diode, below I_crit.

| Figure | tt | ss, 0.70 V, 70 C | ff, 0.80 V, 0 C |
|---|---|---|---|
| Tank resonance, extracted (MHz) | 440.1 | 419.1 | 463.3 |
| Tank resonance, schematic (MHz) | 457.6 | 434.1 | 483.9 |
| Distance from 403.5 MHz, extracted (MHz; row at most 1.5) | 36.6 | 15.6 | 59.8 |
| Tank conductance at resonance, extracted (uS) | 341 | 441 | 251 |
| Tank conductance at resonance, schematic (uS) | 235 | 332 | 149 |
| Pair gm/Id at a 142 uA tail, extracted (row at least 20) | 24.0 | 21.1 | 26.1 |

| Figure | Value |
|---|---|
| sro_core area | 13,616 um2 (stretch row at most 40,000) |
| sro_core wiring capacitance | 1,059 fF |
| DRC (Magic and KLayout), LVS, extraction | pass for sro_core and the three pair cells |

Without the bank every corner resonates above the band, as expected. The extracted tank sits about 0.4 pF above the schematic, which the bank search of the next issue absorbs.

## Open

Everything not met or not built stands in `signoff/pending`. For this block:

- the tank row, until the switched MiM bank exists (the hand-sizing script already shows that a 6-bit bank of 6.9 um units misses the 0.80 to 1.20 window, and suggests 7 bits)
- the DAC, settling, start-up, supply, power-down and model rows, until their circuits and benches exist
- the residual 60 uS of wiring loss, mostly the pair's gate poly, which the bank issue should weigh against its own 10% switch budget
