# sro_core: pair, tail, tank, tuning bank, critical-current DAC and C_G pre-charge

The core holds the cross-coupled pair, the tail device, the whole tank (a fixed part of anti-parallel MiM units and a 7-bit switched MiM bank) and the first part of the quench bias generator, the 5-bit critical-current DAC, which drives the tail's gate on the internal net VG. VDD feeds the bias generator, the logic and the bank's bias, because the coil's centre tap takes the supply to the drains off chip. The core also holds the second part, the pre-charged gate capacitor C_G with its generator and switches (section C_G pre-charge). The ramp comes in a later issue.

## Sizes

Every drawn size is set once, in `layout/sizes.tcl`. The layout, the primitive netlists, the xschem schematic test and the hand-sizing script read it from there.

| Device | Drawn | Why |
|---|---|---|
| Pair, each side | `nfet_01v8_lvt`, 2 units x 76 fingers x 4 um = 608 um, L = 0.15 um | the hand-sizing script asks for 604 um so that the tail drain stays at 4.5 kT/q at the 340 uA end-of-ramp current at ss, 0.70 V, 0 C; gm/Id of 20 alone would need 151 um |
| Tail | `nfet_01v8_lvt`, 48 fingers x 10 um = 480 um, L = 0.35 um | W/L of 1371 against the 1361 that holds the tail in saturation at that drain voltage |
| Fixed tank | 4 x `cap_mim_m3_1`, 19 x 19 um, two in each direction (2.94 pF differential at typical) | inside the 2.24 to 3.33 pF that the script allows for this bank, with the extracted parasitic |
| Bank unit | two `cap_mim_m3_1` of 7.2 x 7.2 um in series, 54 fF differential at typical | 127 units give 6.88 pF of on-capacitance against the 6.69 pF that the 0.80 to 1.20 MiM window needs |
| Bank switch | `nfet_01v8_lvt`, 95 um per unit in one upright finger (bit 0 in four fingers of 23.75 um), L = 0.15 um, bit b has 2^b units | balances the switch loss at the tuned code against the off-state residual (below); one finger per unit keeps the extracted core small enough to simulate (section Simulation cost) |
| Bias resistors | `res_xhigh_po_0p35`, 240 um, about 1.4 Mohm, two per bit | hold the bottom plates at VSS (bit on) or VDD (bit off), 3.5 uS of loss for seven bits |
| Bank logic | two inverters per bit, `nfet_01v8` 0.42/0.15 and `pfet_01v8` 0.84/0.15 | static, at VDD levels |

## Tuning bank

A bank unit is two MiM capacitors in series with an lvt switch between their bottom plates. Both bottom plates of a bit are tied through 1.4 Mohm to the inverted bit, so an enabled bit holds them at VSS with the switch gate at VDD, and a disabled bit pulls them to VDD with the gate at VSS. No plate floats, and the off switch sees its junctions reverse biased by the full supply.

The switch sets a trade-off that the plan did not foresee. Its on resistance at 0.70 V is 13.8 kohm um at ss, 70 C and 18.0 kohm um at ss, 0 C (`sizing/lvt_dc.tcl`), and its off capacitance is about 0.5 fF/um. A switch wide enough to keep the loss of every code within 10% of the coil's conductance would put an off-state residual of over half the unit across the tank, and the bank would then need about 10 pF of on-capacitance to cover the MiM window. We therefore sized the switch for the code that each corner actually tunes to. At 95 um per unit the off residual is 28 to 32% of the on-capacitance, and the script gives:

| Corner | Loss at the worst code (uS) | Tuned code (script) | Loss at the tuned code (uS) |
|---|---|---|---|
| tt, 0.75 V, 27 C | 130 (miss) | 30 | 32 |
| ss, 0.70 V, 70 C | 481 (miss) | 11 | 43 |
| ss, 0.70 V, 0 C | 457 (miss) | 28 | 102 (miss) |
| ff, 0.80 V, 0 C | 41 | 57 | 20 |

The budget is 71 uS (10% of the coil). The slow corners tune to low codes, because the MiM sits high there, so the loss that the core sees stays within budget at the three sign-off corners. The worst-code budget is missed at tt and at both slow corners, and at ss, 0.70 V, 0 C with typical MiM the tuned code misses by 43%. Note that this raises I_crit there by about 4% over the budgeted figure, which the DAC issue must carry.

We measured the tank's loss at tt with the core quenched, so that the pair and the tail are off, as the conductance Re(1/Z) at resonance less the coil's own 698 uS there (the calibration's resonance script on a copy of the tank bench with QUENCH at VDD, outside CI):

| Netlist | Code | Loss beyond the coil (uS) | Script, switches and bias resistors at that code (uS) |
|---|---|---|---|
| schematic, commit d5cc15b | 72 | 103 | 75 |
| extracted, commit 7cd71da (19 fingers of 5 um) | 38 | 408 | 40 |
| extracted, commit d5cc15b (one finger of 95 um) | 38 | 353 | 40 |

The schematic lies 37% above the script, which leaves out the off switches' junctions, the pair's off-state and the MiM models, so the script's loss figure holds to well within a factor of two. On the extracted netlist the loss at the tuned code is five times the 71 uS budget. The wide fingers took 55 uS off it, and I_crit at tt fell from 200.0 to 191.8 uA. We attribute this to the drains and sources, which now reach their bars through rows of via 2 at the centre line, where the 5 um fingers fed two metal 2 tracks up to 34 um long and a single via 2 each. We did not separate the two by simulation. The rest is layout loss that the schematic does not have, and it is listed under Open.

## Quench bias generator

The DAC sets the tail current as a multiple of IREF. IREF (1.0 uA) runs into eight reference units, and the DAC's units mirror them at 0.125 uA each: 20 base units and binary groups of 1, 2, 4, 8 and 16. Every group is switched at its sources by an lvt nfet of 1 um per unit, with its gate at VDD or VSS. A switch at the drains would sit near 0.3 V and would not conduct at 0.70 V, and a gate switch on the bias line would need a transmission gate near mid-rail. The reference has its own source switch at the same density, so the drops cancel.

The DAC's drains meet on SUM, the gate of a PMOS mirror whose output feeds VG. At ss, 0.70 V, 0 C the PMOS diode needs about 0.55 V, and with its drain on its gate it saw 0.35 V more drain voltage than the output, whose drain sits at VG. The mirror then lost 18% at that corner and 5% at tt. A cascode with its gate on VSS now holds the diode's drain one PMOS gate voltage above VSS, close to VG, and the gain from IREF to the tail stays within 3% over the three sign-off corners and ss, 0.70 V, 0 C.

VG is the gate of the tail and of a replica tail (2 of its 48 fingers), whose drain is the source of a replica pair device (12 fingers of 4 um, gate at VDD). The replica's drain is VG, so the replica tail sees the tail's own drain voltage, and the tail carries 24 times the replica's current also where its drain voltage is low. On the schematic the ratio stays between 24.2 and 24.4 over the corners.

RUN = EN and not QUENCH. The DAC runs whenever EN is 1. While QUENCH is 1, VG is clamped to VSS and the PMOS output is opened at its source (a PMOS switch of 1 um per finger, with a matching always-on switch at the diode, gate STOP = not RUN), so no DAC current reaches the clamp (design review, finding 18). The DAC's current then runs the C_G generator instead. EN = 0 opens every DAC group, pulls SUM to VDD, opens the reference's switch and clamps IREF to VSS. The VG clamp itself sits in `sro_precharge` with S2 (section C_G pre-charge).

| Device | Drawn |
|---|---|
| DAC and reference unit | `nfet_01v8_lvt` 2 x 16 um, 8 reference, 20 base, 1, 2, 4, 8 and 16 per bit |
| Source switches | `nfet_01v8_lvt` L = 0.15 um, 1 um per unit |
| PMOS diode, output, generator, cascode | `pfet_01v8_lvt`, 24, 52 and 26 fingers of 5/1 um, 6 fingers of 5/0.5 um |
| PMOS source switches | `pfet_01v8_lvt` L = 0.35 um, 1 um per finger of the branch they open |
| Replica tail, replica pair device | `nfet_01v8_lvt`, 2 x 10/0.35 um, 12 x 4/0.15 um |
| Logic of the DAC bits | inverters and NOR2 gates, `nfet_01v8` 0.42/0.15 um and `pfet_01v8` 0.84 or 1.68/0.15 um |
| Logic on the quench edge's path | lvt inverters and NOR gates, `nfet_01v8_lvt` 0.15 um and `pfet_01v8_lvt` 0.35 um long, up to eight times the unit widths |

Sizes are in `layout/sizes.tcl` and the schematic is written from them by `layout/bias_netlist.tcl`.

The unit is 32 um2 of gate for a threshold sigma of 0.96 mV, so the 15 to 16 carry, which adds 31 unit errors, stays well inside the 5% row (design review, finding 15). The base and the step were first set from the schematic's I_crit: code 0 near 0.7 of the tt figure, code 31 about 20% above the ss, 0.70 V, 70 C figure, and a step near 3.2% of nominal. The base went from 19 to 20 units in the settling issue, so that code 31 clears the highest I_crit of the corners and crossings by more than three sigma of the measured gain spread (design review, finding 26; section Critical-current DAC). The step is unchanged, 6.5 uA by hand, 3.39% of the nominal 191.84 uA.

### C_G pre-charge

Without help the diode would charge VG from VSS with its 5 to 13 uA, and the tail would reach I_crit 60 to 100 ns after the edge. C_G holds the charge that VG needs and hands it over at the edge (cell `sro_precharge`).

- **C_G** is 24 fingers of the tail's own device (`nfet_01v8_lvt`, 10 um wide, 4 um long) with their gates on node T, about 6 pF. Being the tail's gate oxide, it follows C_VG over process. CG[1] connects 16 fingers and CG[0] 8 at their channel side to VSS.
- **The generator** holds T at V_pre while quenched. A PMOS with 26 of the output's 52 fingers, on SUM, feeds T, and a replica of the VG diode (6 pair fingers and one tail finger, the diode's current density) has its gate on the tap of a divider R1/R2 on T. T therefore settles at V_d (R1 + R2)/R2, with V_d the diode's voltage at the present code. The divider is 144 and 940 um of 0.35 um xhigh_po, about 6 Mohm, so it takes 3% of the generator's current at code 0. Running, the generator is opened at its PMOS source and its foot, in that order.
- **S2** (10 um wide, 0.5 um long) joins T to VG at the edge. Its gate is bootstrapped: a 14 um MiM, charged to VDD while quenched, lifts S2's gate to 1.32 to 1.47 V (a pre-charge PMOS and an output PMOS share an n-well on the pumped node). At V_d, S2 keeps 133 mV or more of overdrive at ss, 0.70 V, 0 C (design review, finding 4).
- **The edge.** The clamp (4 um, 0.5 um long) and S2 take the quench edge from QUENCH through gates of their own in `sro_precharge`. The clamp's gate CL = not RUN falls two gates after QUENCH (a NOR2 of ENB and QUENCH, then an inverter, both at four times the unit widths), and S2's gate three gates after it: SEL = NOR3(ENB, CGN, QUENCH), X, then the bootstrap's output. QUENCH drives the last PMOS of each stack, so the others are already on when it falls. The clamp therefore lets go of VG just before C_G lands on it and never drains C_G (the release breaks before S2 makes), and with CG = 0 it lets go at the same time and the diode charges VG alone. The PMOS output keeps its switch on STOP in `sro_bias`, which falls between the two.
- **Switch lengths.** Every nfet switch on the C_G and VG paths (S2, the segment switches, the foot and the VG clamp) is 0.5 um long. The kit's lvt device has a reverse short-channel effect: at ss, 0 C its threshold is 0.65 V at 0.15 um and 0.56 V at 0.5 um, where it also carries more current.
- **Divider model.** The kit's xhigh_po model has a voltage coefficient that turns the resistance negative at large voltages. With the divider floating while running, one operating point at ss, 70 C converged with the tap at 1.5 kV. The drain junctions of two off PMOS on the tap and the foot keep Newton's steps near the rails, and a linear high_po divider of the same area would have taken ten times the current.

The landing is V_pre C_G/(C_G + C_VG) by charge sharing, and the ratio R1/R2 = 0.153 sets it. `sizing/precharge_op.tcl` characterises the charges on the schematic and `sizing/hand_sizing.tcl` judges the landing, the residual time constant (C_G + C_VG)/g_m,diode and V_pre's margin below VDD (sizing/README.md): landing -0.2 to +3.1 mV of V_d by hand and +2.3 to +3.9 mV in the transient, residual 31 to 37 ns, V_pre 71 mV below VDD at ss, 0.70 V, 0 C. V_pre stays at most 1.15 V_d, so C_G is about 7 times C_VG (design review, finding 5).

#### Replica ratio K

The tail mirrors the replica diode K : 1, and K sets the standing current that the diode, the DAC and the V_pre generator draw against the diode's speed. `tclsh sizing/hand_sizing.tcl` prints, for every K that keeps whole tail fingers in the replica, the standing current at the nominal I_crit of 191.84 uA and the settling from the moment VG is let go (section REPLICA RATIO K of its report; the edge's gates come on top). The settling without C_G integrates C_VG dV/dt = I_d (1 - exp((V - V_d)/n U_T)) from VSS to the 10% band; with C_G the landing, a few millivolts from V_d by hand, lies inside the band at every K, so the hand settling with C_G is zero and the figure that matters is the residual time constant that a landing error decays with.

| K | Diode (uA) | Standing, running / quenched / average over T_on = 400 ns (uA) | Residual time constant at tt (ns) | Settling without C_G, tt / ss, 0.70 V, 0 C (ns) |
|---|---|---|---|---|
| 48 | 4.0 | 6.8 / 4.8 / 5.6 | 80.7 | 132.4 / 135.5 |
| 24 (drawn) | 8.0 | 12.7 / 8.7 / 10.3 | 40.3 | 66.2 / 67.7 |
| 16 | 12.0 | 18.5 / 12.5 / 14.9 | 26.9 | 44.1 / 45.2 |
| 12 | 16.0 | 24.4 / 16.4 / 19.6 | 20.2 | 33.1 / 33.9 |
| 8 | 24.0 | 36.1 / 24.1 / 28.9 | 13.5 | 22.1 / 22.6 |

We draw K = 24: it is the largest ratio with whole replica fingers whose residual time constant stays inside the 45 ns that the hand sizing allows (34 to 37 ns at the characterised current, 40 ns at the nominal I_crit), and it keeps the standing current near 10 uA of the 150 uA supply row, which finding 23 shows to be tight. A smaller K would buy speed only where C_G is off, at 4.6 uA more on average for K = 16. The hand settling without C_G at K = 24, 66 ns at tt, is about a third shorter than the 97.1 ns of the extracted core (section Quench-edge settling): it leaves out the gates before the release, the PMOS output's own turn-on, and the tail's lag behind VG, which the 5 ns average of the bench adds to.

### Critical current

`benches/calibrate.inc` finds I_crit as the tap current at which the tank conductance at resonance crosses zero (README, section Benches). `tests/icrit_transient.test` checks it on the schematic at tt with the tail forced by a bench current source and the DAC held off: with a 1 mV kick, the swing over 440 ns shrinks to 0.36 of its start at 0.95 I_crit and grows 2.77 times at 1.05 I_crit, which places the AC figure within a fraction of a percent of the true threshold. The hand-sizing estimate 2 g_m,eff / (gm/Id), with gm/Id = 24.0 read from the pair's operating point at I_crit, gives 130 uA against the 145 uA of the AC figure (-10%). The hand figure leaves out the bank's loss beyond its 10% allowance and the wiring.


## Layout

The pair is drawn by `bq::ccpair` and the bank by `bq::capbank`. The bank stands right of the fixed tank, with its N bus on the level of the pair's N bus. Its own P and N buses, extended left as 8 um of metal 4 doubled in metal 5, are the tank rails, so the bank's current never leaves them. The fixed units sit in one row between the rails and reach them with wide bands. The pair's P bus climbs to the P rail in metal 5 left of the row. TANKP and TANKN are placed where the rails meet the bank.

Inside the bank every bit owns whole columns of units, with the P-side arrays above the centre line and the N-side arrays below it. The bottom plates of a bit are joined by metal 3 bars along the centre gap. Each column's switch stands upright under its arrays, one finger per unit, so a column of eight units holds eight fingers of 95 um side by side. Its drains are strapped in metal 2 along the P bar and its sources along the N bar, each strap reaching its bar through a row of via 2, and both gate pad rows are tied right of the switch. Bit 0 splits its unit into four fingers of 23.75 um, because a 95 um finger would lift its bias resistors, the logic that sits over them and so the whole bank by about 24 um on each side of the centre line (capbank_large 39,448 against 30,441 um2). The bias resistors lie under the outer rows and the logic sits in the first column. Three DRC rules shaped it: no other metal 3 within 1.34 um of a MiM (capm.11), a p-tap within 15 um of every n-diffusion (LU.2, a tap stripe beside every switch), and 0.48 um from a resistor to diffusion (poly.9).

The bank's ring is joined to the pair's ring in metal 1, because signoff refuses a device that reaches its net only through the substrate.

The quench bias generator (`layout/bias.tcl`, cell `sro_bias`) fills the pocket under the bank and right of the pair. The PMOS mirror lies at the top in one n-well inside its n-tap ring: two rows of output, diode and output fingers, so that both devices share a centroid, with the cascode and the pull-up at the right end, and a third row for the two source switches. Below it a substrate ring holds the two replicas at the top left, the gates under them with their channel in metal 4, and the DAC's source switches in a column on the right. The DAC array (`bq::mirror`) stands right of the switches, its top just under the bank's N bus; metal 4 tracks over its top row take its source and drain spines, and G is reached at its bottom edge. SUM and ENB leave its left edge in metal 4; STOP climbs from the gates to the output's source switch at the ring's left side. VDD comes from the bank's logic rail in metal 2, down the gap between the fixed tank and the bank, then along the pair's ring under the pair's metal 3 drain stripes, which it crosses on both sides alike. The replicas sit in the pocket rather than beside the tail, because the pair replica's gate needs VDD, which reaches only the pocket.

The C_G pre-charge (`layout/precharge.tcl`, cell `sro_precharge`) sits under the pair, right of the tail. It has five device rows, each with a routing channel under it: the logic PMOS in a VDD n-well; the logic NMOS, the switches, S2 and the VG clamp; the CG[1] capacitors and the bootstrap MiM; the CG[0] capacitors, the replica tail and the divider, whose 58 bars run under the channels; and row G, with the generator and its switch in a VDD n-well, the bootstrap's two PMOS in an n-well of their own on the pumped node, and the divider's clamps. Row G came with the clamp's move into this cell: with the new gates in the first two rows the cell reached 17 um into the bias generator's VG spine, and the generator, 45 um of row P, was the largest piece that could leave it. VG runs in metal 2 from the tail's gate strap, above the cell, to sro_bias's VG spine, and S2 and the clamp reach it there. SUM and ENB cross to sro_bias in metal 4. The core's digital pins, CG[1:0] among them, are metal 3 pins on its new bottom edge. T and G carry labels in the top cell, so that a bench can probe them on the extracted netlist (there they are `x3_t` and `x3_g`).

## Results

The extracted figures are from `.ci/run` on a clean clone of main at commit 15874a0, with the bank's switches in wide fingers (`parasitics = "rc"`); the tank and the DAC's corner figures were the same to every printed digit at commit d5cc15b. The schematic figures are from `signoff sim signoff/sro_core.toml tank --schematic` at commit ab39c22, before that change; the schematic's bank netlist has only changed in its junction areas since. The tank bench runs at ICRIT code 16, near I_crit.

| Figure | tt | ss, 0.70 V, 70 C | ff, 0.80 V, 0 C |
|---|---|---|---|
| Distance of the nearest code from 403.5 MHz, extracted (MHz; row at most 1.5) | 0.076 | 0.329 | 0.319 |
| Nearest code, extracted | 38 | 16 | 68 |
| Resonance range, extracted (MHz) | 348.2 to 436.7 | 329.0 to 418.6 | 369.4 to 456.5 |
| Largest step touching the band, extracted (MHz; budget at most 1.5) | 0.94 | 1.16 | 0.69 |
| Largest step over all codes, extracted (MHz) | 1.15 | 1.18 | 1.11 |
| Code 127 measured against its bit-by-bit sum, extracted (kHz) | 98 | 114 | 94 |
| Distance of the nearest code from 403.5 MHz, schematic (MHz) | 0.303 | 0.278 | 0.110 |
| Nearest code, schematic | 73 | 50 | 103 |
| Resonance range, schematic (MHz) | 362.1 to 493.4 | 340.6 to 470.3 | 386.3 to 518.9 |
| Largest step touching the band, schematic (MHz) | 0.98 | 1.08 | 0.81 |
| Largest step over all codes, schematic (MHz) | 1.65 | 1.67 | 1.63 |

With the 5 um fingers the extracted row read 0.157, 0.465 and 0.244 MHz at codes 38, 16 and 68 (`.ci/run` at commit db77769), and the largest extracted step touching the band was at most 0.96 MHz (commit ab39c22). The steps grew by up to 0.2 MHz with the wide fingers and stay inside the 1.5 MHz budget.

### Critical-current DAC

From the CI run at commit 8873dda, on the extracted netlist, with the DAC's 20 base units. A mismatch sample takes the tt run's I_crit and bank code from `benches/icrit_nominal.inc`, 191.84 uA at code 38 from `signoff sim signoff/sro_core.toml dac --corner tt` at the layout of commit 477d85d; the tt run of commit 8873dda read 191.68 uA, 0.08% off. The span figures are in percent of the I_crit that the run uses, the step in percent of that nominal.

| Figure | tt | ss, 0.70 V, 70 C | ff, 0.80 V, 0 C | 30 samples at tt |
|---|---|---|---|---|
| I_crit (uA) | 191.7 | 211.6 | 190.4 | 191.84 (taken) |
| Code 0 (uA) | 123.9 | 122.8 | 127.5 | 136.0 or less |
| Code 31 (uA) | 299.8 | 296.6 | 303.6 | 273.6 or more |
| Code 0 below I_crit (%; row at least 0) | 35.4 | 42.0 | 33.0 | 29.1 or more |
| Code 31 above I_crit (%; row at least 0) | 56.4 | 40.1 | 59.4 | 42.6 or more |
| Largest step (% of nominal; row at most 5) | 3.07 | 3.08 | 3.08 | 2.96 to 3.60 |
| Calibrated ICRIT code | 11 | 15 | 10 | 8 to 15 |
| Bank code | 38 | 16 | 68 | 38 |

Against the CI run at commit 15874a0, with 19 base units and the clamp on STOP, code 0 rose by 5.1% at tt (117.9 uA before) and code 31 by 2.0% (294.0 uA), as the 20th unit gives, and I_crit stayed within 0.3%. Over the 30 samples code 31 spread by 4.42% (sigma) and code 0 by 4.99%, against 3.68% and 4.18% at commit a8dc75e; the samples draw other thresholds when the extraction numbers the devices otherwise, so we take the larger spread, 13.3% for three sigma, for the range check in section Crossings.

The wide bank fingers of the cost issue took about 4% off I_crit at every corner (200.0, 219.8 and 199.4 uA before), because the bank's loss fell (section Tuning bank). In the run of commit 8873dda one mismatch sample and the tt run each needed a reset in the calibration, and 15 codes were measured again over the 30 samples.

I_crit on the extracted netlist is 32% above the schematic's 145 uA at tt (38% with the 5 um fingers). The layout adds tank loss (section Tuning bank), and the DAC was centred on the extracted figure: code 0 sits at 0.65 of the nominal I_crit and the step at 3.1% (table above). On the schematic the same DAC gives code 0 at 12.0% below the schematic's I_crit at tt. At ff, 0.80 V, 0 C on the schematic, code 0 lies 4.4% above I_crit (130.6 against 125.1 uA), so the DAC row fails there, and it is listed in `signoff/pending` (`signoff sim signoff/sro_core.toml dac --corner CORNER --schematic --samples 0` at commit 33e80c4).

The tap currents come from one DC sweep over the 32 codes in Gray order, so each point switches one group. In CI at commit ad849cb one sample in 30 had a point that needed gmin stepping land 180 uA off its neighbours, so the calibration measures outlying codes again by an operating point of their own (`cal_remeasured`), as described below; a real fault keeps its value there. Mismatch moved I_crit by 0.024 uA (sigma) over the 30 samples, so in CI a sample takes the tt run's I_crit and bank code (`benches/icrit_nominal.inc`) and measures only its 32 tap currents. That saves two AC analyses, about 13 s each, per sample. Code 0 and code 31 spread by about 4% (sigma) over the samples, which is the gain error of the reference, the PMOS mirror and the replica, as the base units alone would give about 0.5%.

A rarer failure is a point that ngspice reports as converged but that breaks Kirchhoff's current law. On dac mismatch sample 30 at tt (the sign-off deck of commit 1fee9cf, run again with signoff's start-up file), the sweep went from code 12 into a state with VG, T and the divider near -0.9 V and the tail off, while 2.96 mA came out of VSS and went nowhere. The same deck gave that state for sweep indices 13 to 22 on this machine, three samples in 30 failed on the project's CI machine, and two runs of the dac bench here hit different samples, so which points are hit changes from run to run. On a true solution the sources to ground add up to what the rshunt resistors take, 0.11 uA on the extracted core. The calibration therefore measures every point that misses by more than 0.5 uA again, by a downward sweep after a reset and then by an operating point of its own, and stops the run with an ngspice error when a point still misses. The reset matters because ngspice starts each analysis from the solution the one before it left. In a second run of the same sample, sweep indices 24 to 28 read 25% low while the sources missed by only 1.4 uA, so the calibration also measures both codes of every step that differs from the mean step by more than the mean step again, by an operating point after a reset. This replaces the spike test of commit ad849cb. Operating points started from scratch at indices 10 to 23 of that sample all kept the law and matched the live sweep.

A false state can also keep the law. On dac mismatch sample 10 at tt (CI at commit f3e1e24) the sweep's cold first point at code 0, and an operating point of its own, both held VG at -0.79 V with the tail off, and the sample read a step of 66%. A point whose VG lies below -0.1 V is therefore treated as false as well. On that sample's deck the downward sweep, which reaches code 0 from code 1, then read 120.8 uA, and the step fell to 3.19%.

The power-down current is 33.0 nA at tt (row at most 200 nA): 32.2 nA from VDD and 0.8 nA from the coil's tap (CI at commit 8873dda). It was 3.0 nA before the lvt gates on the quench edge's path (commit 215999f), 32.7 nA before SEL's NOR was doubled and 37.1 nA after (commit 15874a0).

| Figure | Value |
|---|---|
| sro_core area | 80,803 um2 with the bias generator and the C_G pre-charge (stretch row at most 40,000, missed); 77,031 before row G of the settling issue, 72,500 with the 5 um bank fingers |
| mirror_large area | 3,234 um2 |
| capbank_large area | 30,441 um2 (27,509 with the 5 um fingers) |
| DRC (Magic and KLayout), LVS, extraction | pass for sro_core and the nine primitive cells |

The resonance that the calibration finds was checked against 1/(2 pi sqrt(L C)), with C the differential capacitance of the netlist alone at 403.5 MHz and the coil removed (`tclsh tests/tank_capacitance.test build/xschem/sro_core.spice build/extracted/sro_core.spice` on the build of commit 477d85d, whose netlists commit d5cc15b keeps, tt):

| Netlist | Code | Bench resonance (MHz) | C (pF) | Off the formula |
|---|---|---|---|---|
| schematic | 72 | 403.780 | 8.3886 | -0.056% |
| extracted | 38 | 403.576 | 8.3916 | -0.089% |

From the resonance ranges, the extracted tank still holds about 1.5 pF more than the schematic with every bit off and 0.8 pF more with every bit on, so the off-state residual of the drawn bank is about 0.7 pF above the schematic's. The hand-sizing script takes the 1.5 pF as a stated input for the all-off end. The largest steps over all codes lie at the top of the range, far above the band.

The area row is missed mainly by the bank (30,441 um2 against the 6,000 that the plan budgeted for 3 pF of on-capacitance) and by the fixed row left of it, whose height the bank sets.

### Quench-edge settling

The settling figures are from the CI run at commit 8873dda, at the four corners of the locked limits. The edge times come from `signoff sim` of the settle bench with one `wrdata` line added to a copy of the deck, on the netlist that `signoff extract signoff/sro_core.toml sro_core` wrote at commit 2d1495b (same layout but for a label); that run gave the same settling figures within 0.2 ns. The row is judged at the second edge, with CG = 3; the figure without C_G comes from the third edge, with CG = 0. The edge times are 50% crossings after the quench edge; S2 starts to conduct when its gate passes 0.5 V.

| Figure | tt | ss, 0.70 V, 70 C | ff, 0.80 V, 0 C | ss, 0.70 V, 0 C |
|---|---|---|---|---|
| Settling with C_G (ns; row at most 100) | 17.0 | 25.3 | 13.5 | 32.5 |
| Settling without C_G (ns) | 97.0 | 95.4 | 94.1 | 115.4 |
| I_crit and calibrated code | 191.7 uA, 11 | 211.6 uA, 15 | 190.4 uA, 10 | 171.8 uA, 8 |
| SEL rises (ns) | 1.1 | 1.5 | 0.8 | 2.5 |
| CL falls, the clamp lets go (ns) | 1.9 | 3.7 | 1.3 | 6.0 |
| STOP falls, the PMOS output opens (ns) | 2.1 | 5.2 | 1.3 | 9.3 |
| S2's gate at 0.5 V (ns) | 4.1 | 7.0 | 2.5 | 12.3 |
| Before the change: settling with C_G, without (ns; CI at 15874a0) | 18.9, 97.6 | 30.3, 98.4 | 14.3, 94.2 | 89.3, 124.4 |

Before this change the clamp opened on STOP, and S2's gate followed STOP through SEL, X and the bootstrap, so at ss, 0.70 V, 0 C the clamp let go at 14.4 ns and S2's gate passed 0.5 V only at 35.4 ns (the same probe on the extracted netlist of commit a8dc75e). The PMOS output had raised VG to 0.11 V by then, C_G added its full charge on top, and the tail overshot to 205 uA against 172 uA before the residual time constant brought it back. Each gate on that path is two to three times slower on the extracted netlist than on the schematic: adding the extracted capacitance of every net to the schematic moved STOP from 5.8 to 10.9 ns and S2's gate from 12.8 to 28.9 ns. We therefore shortened the path rather than sizing up its gates. SEL now takes QUENCH directly, and the clamp has a gate of its own, CL, two gates after QUENCH with a light load; on the schematic with the extracted net capacitances (outside CI) that gave 26.8 ns at ss, 0.70 V, 0 C against 95.8 ns. Deriving SEL from CL instead, one gate later, gave 82.2 ns there, because the PMOS output then charged VG for 7 ns before S2 closed: the settling is most sensitive to the time between STOP and S2's gate, which the table keeps within 3 ns.

The new gates, the clamp and the moved generator cost one more row in `sro_precharge` (row G, with the generator, the bootstrap's pfets and the divider's clamps), and the core grew from 77,031 to 80,803 um2. DRC and LVS pass on the new layout (`signoff run signoff/sro_core.toml --only drc,lvs`).

Without C_G the diode alone settles within the row at the three table corners, because the DAC and the PMOS mirror keep running while quenched and only VG has to be charged at the edge. At ss, 0.70 V, 0 C it takes 115.4 ns, so the row catches the `cg_open` fault there (`tests/faults/cg_open.patch`, S2's source on a net of its own), which signoff plants in a copy and runs as a `[[fault]]` of `signoff/sro_core.toml`.

The landing was checked against the charge-sharing formula on the extracted netlist at tt (`tclsh tests/landing_extracted.test` on the build of commit 2d1495b): V_pre 580.4 mV, V_d 505.4 mV, C_VG 1.066 pF and C_G 6.36 pF from C-V sweeps at 10 MHz give 497.1 mV, and the transient reads 501.6 mV, 4.5 mV apart against the 10 mV allowed. On the build of commit 477d85d, with the clamp on STOP, the same test read 497.5 and 503.7 mV. The build of commit 1fee9cf gave the same figures but for C_G, 6.37 pF. On the layout of commit 82830c3, C_VG was 1.070 pF, 0.2 pF above the schematic's, mostly the VG wiring under the pair, which is why R1 was raised from 139 to 144 um afterwards.


## Simulation cost

Every row is judged by ngspice on the flat extracted core, and signoff starts a fresh ngspice for each corner and each mismatch sample, so the size of the extracted netlist is a budget of its own (architecture note, sections Budgets and Simulation cost). `make cost` counts the netlist, runs one fixed deck on it at tt and prices a sign-off run from a plan of every bench (README, section Simulation cost).

The bank's 127 units used to carry 19 switch fingers of 5 um each, 2,413 extracted devices. Each unit now has one upright finger of 95 um and bit 0 has four of 23.75 um, which leaves 134. Both columns below come from `benches/cost.tcl` of commit 7ecfd96, run one after the other on an otherwise idle machine: on the extracted netlist of commit 7cd71da, built in a clean clone, and as `make cost` on the build of commit 477d85d, whose layout commit d5cc15b keeps. The `.ci/run` of commit d5cc15b printed 0.104 CPU-s a point and 12.3 CPU-s of set-up, and a run beside another ngspice read up to 30% higher, so the CPU figures hold to about that.

| Figure | Before (7cd71da) | After (477d85d) | Budget |
|---|---|---|---|
| Kit-device instances | 3,662 | 1,379 | at most 1,600 |
| of which `nfet_01v8_lvt` | 2,946 | 663 | |
| Resistors, on VSS, on VDD | 60,690, 28,129, 3,577 | 42,162, 26,244, 3,560 | |
| Capacitors | 8,035 | 7,915 | |
| Circuit equations | 32,114 | 12,317 | |
| Set-up (CPU-s) | 196 | 11.0 | at most 60 |
| Oscillating time point (CPU-s) | 0.176 | 0.109 | at most 0.06 |
| Newton iterations per point | 2.88 | 2.85 | |
| Factoring, device loading per iteration (ms) | 30.1, 21.0 | 22.2, 10.9 | |
| Sign-off run priced by the plan (CPU-minutes) | 318 | 103 | 100 for CI |
| Quench bench, expected per corner (CPU-minutes) | 32.8 | 17.6 | |

The plan prices a run with the quench bench that does not exist yet, at 3 corners and 7,280 oscillating points each. The resets of the calibration are counted from the run itself: the CI run of commit d5cc15b took 3 resets in its 33 dac runs, at most 2 in one mismatch sample, and the CI run of commit 15874a0 took one; the tank, settle and powerdown runs took none. Every other search step was an `alter`.

Most of the old set-up was ngspice's subcircuit and parameter expansion of the 72,000-line netlist (194 s), which the smaller netlist brings down to 10 s. The instance count and the set-up now meet their budgets.

The oscillating time point is still 82% over. In a diagnostic copy of the same netlist with every VSS and VDD fragment renamed to its port (outside CI), the same deck took 0.040 CPU-s a point, with 3.7 ms of factoring an iteration instead of 22.2 ms. So the rest of the cost lies in the supply nets. signoff's reduction leaves VSS as 1,712 nodes, 1,015 of them device terminals, joined by 26,244 resistors, up to 82 at one node, and a factorisation of that mesh fills in heavily. The largest group of VSS terminals is the bodies of the 326 fingers of 4 um, 304 of them the pair's. Drawn as 38 fingers of 8 um a side, `ccpair_large` alone extracts with 2,417 VSS resistors instead of 4,817. But `layout/sro_core.tcl` places the bias generator right of the pair and the C_G pre-charge in the pocket under it, and with the shorter pair the script stops ("sro_precharge reaches the bias generator's VG spine"). We therefore left the pair as it is in this issue. From the pair's share of the VSS network we expect that change to take 10 to 20% off the time point, not the 45% needed, so the supply mesh as a whole has to shrink. The devices whose body or source reaches VSS are the lever there.

### DC convergence

`make stepping` counts the analyses of a sign-off run whose operating point needed gmin or source stepping (`benches/stepping.tcl`, which `.ci/run` runs after `make test`). Each such episode costs many extra solves of the extracted core.

| CI run | Stepped analyses (episodes) | dac | settle | tank | powerdown | Mean wall time of a dac run, longest (s) |
|---|---|---|---|---|---|---|
| commit a8dc75e, clamp on STOP | 9 (12) | 6 | 2 | 0 | 1 | 85, 199 |
| commit 2d1495b, clamp with S2 | 36 | 21 | 10 | 5 | 0 | 94, 267 |
| commit 8873dda, the same layout | 52 (137) | 27 | 13 | 12 | 0 | 165, 848 |

The run of commit 8873dda shared the machine with a second sign-off run for part of its time, so its wall times read high; its stepping counts do not depend on the load. Most of the stepping sits at ss, 0.70 V, 70 C, where every analysis of the dac, settle and tank runs stepped.

We looked for the cause on the dac deck of that corner (the first DC sweep alone, 32 codes, outside CI). In the running state's operating point S2's gate sits at VDD, since the bootstrap has no DC equivalent, so S2 barely conducts, and T, the divider and the generator's source node float near 0.66 V, 0.19 V above VG, held by picoampere leakage. The netlist of commit a8dc75e has the same island at the same voltages, so it is not new, but the new netlist tips its conditioning. With a 10 or 100 Mohm resistor from T to VG added to the extracted netlist the sweep took no stepping at all (24 or more episodes without it), and a 0.42 um pfet from T to VG gated by CL, which conducts while running, halved the count. Other changes moved the count as well: moving the clamp's line to the end of the netlist, or adding 1 Gohm from N1, FOOT or PGS to a rail, took one tt dac run from 3 episodes to 1 or 2. A linear path of 10 nS from T to VG is thus enough, but 100 Mohm of xhigh_po would be 18 mm long, and we found no compact device that gives a linear path while running and none while quenched. The island stays open (section Open).

## Crossings

We ran the settle bench outside CI at the same crossings on the extracted netlist (`tclsh benches/crossings.tcl -bench settle` on the netlist that `signoff extract signoff/sro_core.toml sro_core` wrote at commit 2d1495b, with the clamp released together with S2). The columns before the change are from the benches of commit 6cc2265 on the netlist of commit 57ba8a4, with the clamp on STOP.

| Crossing | With C_G (ns) | Without (ns) | I_crit (uA) | Before: with C_G, without (ns) |
|---|---|---|---|---|
| ss, 0.70 V, 0 C, high passives | 32.5 | 115.6 | 172.1 | 100.3, 115.3 |
| ff, 0.70 V, 70 C, low passives | 17.8 | 75.8 | 246.1 | 17.8, 70.7 |
| ss, 0.70 V, 70 C, low passives | 27.4 | 83.0 | 250.6 | 32.3, 81.1 |
| ff, 0.80 V, 0 C, high passives | 13.2 | 106.4 | 167.5 | 14.5, 103.4 |

The settling row now holds at every crossing, and ss, 0.70 V, 0 C, which had missed it by 0.3 ns, is a sign-off corner of the row (section Quench-edge settling). Without C_G the diode alone takes more than 100 ns at the two cold crossings with high passives, and less at the hot ones, where the higher I_crit gives it more current.

We ran the dac bench outside CI on the extracted netlist at the same crossings (`tclsh benches/crossings.tcl -bench dac` on the netlist that `signoff extract signoff/sro_core.toml sro_core` wrote at commit 2d1495b, with the DAC's 20 base units and the clamp in `sro_precharge`).

| Crossing | I_crit (uA) | Code 0 below I_crit (%) | Code 31 above I_crit (%) | Code 31 (uA) | Largest step (% of nominal) |
|---|---|---|---|---|---|
| ss, 0.70 V, 0 C, high passives | 172.1 | 28.8 | 70.3 | 293.1 | 3.12 |
| ff, 0.70 V, 70 C, low passives | 246.1 | 46.0 | 25.5 | 308.9 | 3.13 |
| ss, 0.70 V, 70 C, low passives | 250.6 | 51.0 | 18.3 | 296.6 | 3.08 |
| ff, 0.80 V, 0 C, high passives | 167.5 | 23.9 | 81.2 | 303.6 | 3.08 |

Every DAC row holds at every crossing. The highest I_crit of the four sign-off corners and the four crossings is the one with slow transistors, 70 C and low passives, where the bank tunes to a high code through its most resistive switches: 250.6 uA, against 262.7 uA with the 5 um bank fingers (commit 215999f). Code 31 clears it by 18.3%. Code 31 spread by 4.42% (sigma) over the 30 mismatch samples of the CI run at commit 8873dda (3.68% at commit a8dc75e), so three sigma is 13.3%, and the DAC now clears the highest I_crit by more than that (design review, finding 26). With 19 base units it cleared 262.7 uA by 10.8%. The 20th base unit raised code 31 by 2% and code 0 by 5% and left the step alone: code 0 still lies 23.9% or more below I_crit at every corner and crossing (29.1% or more over the mismatch samples), and the largest step is 3.13% of nominal.

We ran the tank bench once outside CI on the extracted netlist at the crossings that the ranges allow (`tclsh benches/crossings.tcl`, commit 88b9810, on the netlist of `signoff extract signoff/sro_core.toml sro_core`). IREF does not exist yet, so its crossing is left out.

| Crossing | Distance from 403.5 MHz (MHz) | Code | Range (MHz) | Largest step touching the band (MHz) | Tank conductance (uS) |
|---|---|---|---|---|---|
| ss, 0.70 V, 0 C, high passives | 0.252 | 17 | 329.7 to 419.6 | 0.96 | 787 |
| ff, 0.70 V, 70 C, low passives | 0.284 | 69 | 370.4 to 456.4 | 0.67 | 934 |
| ss, 0.70 V, 70 C, low passives | 0.298 | 67 | 370.4 to 452.4 | 0.64 | 1014 |
| ff, 0.80 V, 0 C, high passives | 0.285 | 20 | 329.6 to 424.1 | 0.97 | 686 |

The row holds at every crossing. The tank conductance at the tuned code is highest with slow transistors and low passives, where the bank tunes to a high code through its most resistive switches. It reads 1014 uS there against 811 uS at the sign-off ss corner (high passives, code 16), with the same transistors and the same bench bias, so the bank's switches add some 200 uS at this crossing and I_crit will be correspondingly higher. The DAC issue must cover it.

## Open

Everything not met or not built stands in `signoff/pending`. For this block:

- the start-up, supply and model rows, until the ramp and its benches exist
- the DAC row on the schematic at ff, 0.80 V, 0 C, and the rest of the table on the schematic (section Critical-current DAC)
- gmin stepping in the extracted core's DC sweeps (section Simulation cost, DC convergence)
- the oscillating time point of the extracted core, 0.109 CPU-s against the 0.06 budget, set by the supply nets' resistor mesh (section Simulation cost); the pair's 4 um fingers are the next structure to take, with a floorplan that keeps the C_G pre-charge's pocket
- the tank's layout loss, 353 uS beyond the coil at the tuned code at tt against the bank's 71 uS budget (section Tuning bank); its place in the layout has not been found
- the bank's switches, still 0.15 um long, keep only about 50 mV of overdrive at ss, 0.70 V, 0 C against the 100 mV rule for switches (design review, finding 4); the tank bench's crossing at that corner holds its row
- the bank's loss at its worst code and at slow transistors with low passives, which raises I_crit to 250.6 uA there (section Crossings); the DAC's code 31 now clears it by 18.3%, but the loss itself still costs average current
- the area stretch row, now 80,803 um2
- the CI time: `.ci/run` took 2,787 s of wall time and 164 CPU-minutes at commit 8873dda on a clean clone, with a second sign-off run on the same machine for about 20 minutes of it, against 1,628 s and 116 CPU-minutes at commit a8dc75e; the `cg_open` fault adds about 700 s of wall time (a fresh extraction and the settle bench at four corners), and the gmin stepping of section DC convergence lengthened the dac and settle runs. `make cost` prices a run with the planned quench bench at 103 CPU-minutes, over the 100 CPU-minutes that finding 8 allows
