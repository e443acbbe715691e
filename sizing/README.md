# Hand sizing

`hand_sizing.tcl` starts from the coil (18.5 nH, Q of 30 at 403 MHz) and prints the hand numbers and the budgets of the architecture note that can be worked by hand. The MiM terms are read from the PDK's model parameter files on every run, and the lvt device figures and the C_G pre-charge figures are stated inputs, each taken from an ngspice characterisation of its own (below).

```
tclsh sizing/hand_sizing.tcl [-kit DIR] [-sizes FILE] [-set NAME=VALUE ...]
```

The script holds the stated inputs, the kit readers, the report and the command line, and sources one file per subsystem, each adding its procedures to the `sizing` namespace; `sizing::run` calls them in report order, so the report stays one:

| File | Sections of the report |
|---|---|
| `devices.tcl` | the EKV device model that the other parts use |
| `tank_bank.tcl` | hand numbers, loss budget, bank range, fixed tank, bank loss |
| `ramp.tcl` | end of ramp, start-up and average current, pair and tail |
| `dac.tcl` | critical-current DAC |
| `cg_precharge.tcl` | C_G pre-charge, replica ratio K |

`-kit` defaults to `$PDK_ROOT/sky130A/libs.tech/ngspice`. The drawn pair, tail, fixed tank, bank, DAC, C_G and divider sizes are read from `-sizes`, by default `layout/sizes.tcl`, the file the layout and the schematics are built from, so the budgets always speak of what is drawn. Every input in the `defaults` list of the script can be overridden with `-set`, limits included. Each output line has the form `name = value unit`, and a budget line adds the comparison, the limit and `pass` or `miss`. Lines starting with `#` are section headings. The script exits with 0 when it ran, whatever the verdicts, and with 1 and a message on stderr for a missing kit directory or file, a parameter that is missing or not a plain SPICE number, a MiM subcircuit whose capacitance expressions differ from the ones the script computes, a missing stated input, C_G or divider sizes other than those the C_G charges were taken at, or a bad option.

## Models

- **MiM.** A unit of side w is camimc wc^2 + 4 cpmimc wc with wc = w + m3_dw + tol_m3, exactly as in the PDK's `cap_mim_m3_1` subcircuit. camimc and cpmimc come from the `__lin` corner files, tol_m3 from the plain corner files, and m3_dw from the file that those include. The high corner is the larger of `res_high__cap_high` and `res_low__cap_high` at the drawn size, and the low corner the smaller of the two `cap_low` files. Note that the physically consistent pairs (`res_low__cap_high`, `res_high__cap_low`) are the extremes, and they lie outside the sign-off pairs hh and ll.
- **Bank.** A bit of n units is n series pairs of MiM units, so one LSB is half a unit. Every unit has its share of the bit's lvt switch (`switch_width_um`, finger width times fingers per unit). When the bit is off, the switch's drain and source capacitance to ground (including its gate overlap) sits between the two bottom plates, half of it in series, so the off unit is the two MiM units in series with that half. The on resistance and the off capacitance per micron come from the characterisation below, at each of tt, ss 0.70 V 70 C, ss 0.70 V 0 C and ff 0.80 V 0 C, paired with the typical, high, typical and low MiM corner. A bit that is on loses w^2 C^2 R in its switch, a bit that is off loses 1/(2 R_bias) in its two bias resistors. The worst code is judged at 405 MHz with the high-corner LSB, and the code nearest 403.5 MHz at each corner with the extracted parasitic.
- **Bank range.** The needed on-capacitance is the one that still reaches 402 MHz when every MiM in the tank (fixed part and bank) sits at 0.80 of nominal and the parasitic is the schematic's. With every MiM at 1.20, the extracted parasitic and the largest switch capacitance of any corner, the same fixed part must still reach 405 MHz with the bank off. The worst step is taken at 405 MHz, or at the all-off frequency when that is lower, at each corner.
- **Pair and tail.** gm/Id = 2 / (n kT/q (1 + sqrt(1 + 4 IC))), with IC = I_D / (I_spec W/L). The source of a pair device with gate and drain at VDD follows the same interpolation, V_S = V_X - n_s kT/q F(IC), where F is the EKV gate voltage in units of n kT/q taken from IC = 1. The tail saturates at 2 kT/q sqrt(IC + 1/4) + 3 kT/q.
- **DAC.** A unit carries IREF / ref. The step at the tail is that current through the PMOS mirror (output over diode fingers) and the replica (48 tail fingers over the replica's), code 0 is the base units and code 31 adds 31 steps. The unit's threshold sigma is the kit's mismatch coefficient over sqrt(W L), and its current sigma takes the weak-inversion gm/Id of the coldest slow corner, the most a unit can have. The 15 to 16 carry then spreads by sqrt(31) unit sigmas of the step, and the 3-sigma step is compared with the 5% row. The gain errors of the reference, the PMOS mirror and the replica move every code together and are left to the mismatch run.
- **C_G pre-charge.** At the falling QUENCH edge S2 joins C_G, held at V_pre, to VG, held at 0 by the clamp. Each side enters with its effective capacitance, the charge it gives or takes between its start and V_d over that span: C_VG = Q_VG / V_d and C_G = Q_G / (V_pre - V_d). Charge sharing lands VG at V_L = C_G V_pre / (C_G + C_VG), which is V_d + (Q_G - Q_VG) / (C_G + C_VG). The VG diode (XRT, with XRP as its cascode) then removes the rest with (C_G + C_VG) / g_m. The landing and the residual are judged at ss, 0.70 V, 70 C and ff, 0.80 V, 0 C and printed at tt and ss, 0.70 V, 0 C as well; V_pre's margin below VDD is judged at ss, 0.70 V, 0 C. The tap offset is V_pre R2 / (R1 + R2) - V_d, how far the generator's replica sits from the diode. The charges hold only for the C_G fingers and divider they were taken at, so the script stops when `layout/sizes.tcl` draws others.
- **Replica ratio K.** For every K that leaves whole tail fingers in the replica (K of 4 or more dividing the tail's 48), the diode carries I_d = I_crit / K at the nominal I_crit, the DAC I_d times diode over output fingers, and the V_pre generator the DAC's current times generator over diode fingers while quenched. The standing current is IREF, the DAC and the diode while running and IREF, the DAC and the generator while quenched, averaged over T_on and the period. n U_T is the characterised diode current over its g_m, so g_m scales with I_d. VG then obeys C dV/dt = I_d (1 - exp(x)) with x = (V - V_d) / (n U_T), and with tau0 = C / g_m the time from x0 to the 10% band (exp(x) = 0.9 or 1.1) is tau0 (F(x1) - F(x0)), F(x) = x - ln|1 - exp(x)|. Without C_G, C is C_VG and x0 = -V_d / (n U_T); with C_G, C is C_G + C_VG and x0 is the landing error over n U_T. The tests compare the closed form with a step-by-step integration.
- **Start-up.** The amplitude grows at (g_m/2 - G)/(2 C), with g_m per device from the pair model at half the tail current, G the coil and the bank loss budget, and C the tank at 403.5 MHz. The tail ramps linearly from the corner's I_crit to the end-of-ramp current in 300 ns and then holds, inside an active window of 400 ns. The growth is integrated in 50 ps steps until ln(200 mV / 1 mV). Where it is never reached the window length (1200 ns) is printed.

## Stated inputs

| Input | Value | Reason |
|---|---|---|
| `extraction_extra_pf` | 1.5 pF | tank capacitance that extraction adds to the schematic with every bank bit off: 437.4 MHz extracted against 493.4 MHz on the schematic at tt (`signoff run` and `signoff sim --schematic` at commit ab39c22); with every bit on it adds 0.8 pF |
| `icrit_nominal_ua` | read from `benches/icrit_nominal.inc` | the tt I_crit of the extracted netlist, which the DAC's step and code 0 budgets are taken against |
| `dac_avt_mv_um` | 5.456 mV um | the PDK's threshold mismatch coefficient of `nfet_01v8_lvt` (`sw_mm_vth0` in the combined models' `models_global.spice`) |
| `wiring_pf` | 0.10 pF | TANKP and TANKN routing and the fixed MiM bottom plates (0.0126 fF/um2 for metal3 to field), differential |
| `pair_ff_per_um` | 1.1 fF/um | differential tank capacitance of the pair from the operating point below (1.04 to 1.10 fF/um) |
| `precharge_code` | 15 | the DAC code at which `sizing/precharge_op.tcl` characterises the C_G figures, whose diode g_m the replica-ratio table scales; with the 20 base units code 15 carries the current that code 16 carried with 19 |
| `ramp_end_ua` | 340 uA | just above the 338 uA that the end-of-ramp budget asks for at ss, 0.70 V, 0 C once the pair's output conductance is counted |
| `ramp_ns`, `t_on_ns` | 300 ns, 400 ns | the ramp and active window the sizes are worked to; with 350 ns and 450 ns the average with the real ramp shape misses 125 uA at ss, 70 C |
| `bias_branches_ua` | 10 uA | allowance for the DAC, diode, pre-charge replica, C_G recharge and logic, averaged over the period, none of which is sized yet |
| `tail_target_ut` | 4.5 | tail drain voltage the sizes are worked to, in kT/q, above the 4 kT/q budget |
| `ss_*_gds_us` | 67.4, 78.3 uS | differential output conductance of the 100 um pair at 160 uA per device, from the operating point below |
| `*_vd_mv`, `*_vpre_mv`, `*_vg_charge_fc`, `*_cg_charge_fc`, `*_diode_gm_us` | table below | V_d, V_pre, the charges of VG and C_G and the diode's g_m at tt, ss 70 C, ss 0 C and ff 0 C, from `tclsh sizing/precharge_op.tcl` at commit 97a686c |
| `cg_fingers_characterised`, `cg_length_characterised_um`, `divider_*_characterised_um` | 24, 4 um, 43 and 300 um | the C_G (16 + 8 fingers of 10/4 um) and divider that run was made with |
| `*_vdd` | 0.75, 0.70, 0.70, 0.80 V | the corner supplies |
| `limit_vpre_margin_mv` | 70 mV | VDD - V_pre is the drain voltage of the generator's PMOS (XPG) and its switch. 3 kT/q at 0 C (71 mV) keeps XPG, in weak inversion, at 95% of its saturated current, so that V_pre follows the divider rather than the supply |

## Device characterisation

`lvt_dc.tcl` runs ngspice once per corner (single-threaded, in parallel, about 45 s) and prints the figures that are copied into the script's defaults. Each deck sweeps the gate of a 5/0.15 um and a 10/0.35 um `nfet_01v8_lvt` at V_DS = 0.5 V, sweeps the source of a 5/0.15 um device with gate and drain at the corner supply, and takes the operating point of a 100 um pair half (20 x 5/0.15 um, the size first proposed) with gate and drain at the supply and 160 uA pulled from its source. The slope factor comes from the steepest subthreshold slope, I_spec from the current at which gm/Id has fallen to 0.618 of that slope (IC = 1), and V_X from the source voltage at IC = 1.

| Corner | n | I_spec, L 0.15 (uA) | I_spec, L 0.35 (uA) | V_X (mV) | n_s |
|---|---|---|---|---|---|
| ss, 0.70 V, 70 C | 1.546 | 1.645 | 1.176 | -8.9 | 1.273 |
| ss, 0.70 V, 0 C | 1.526 | 1.179 | 0.799 | -13.6 | 1.254 |
| tt, 0.75 V, 27 C | 1.492 | 1.434 | 0.980 | 75.9 | 1.266 |

The operating point of the drawn pair half checks the hand model against BSIM at 160 uA per device:

| Corner | V_S simulated (mV) | V_S hand (mV) | gm/Id simulated | gm/Id hand |
|---|---|---|---|---|
| ss, 0.70 V, 70 C | 90.8 | 86.8 | 18.7 | 19.4 |
| ss, 0.70 V, 0 C | 53.5 | 50.1 | 22.4 | 23.7 |
| tt, 0.75 V, 27 C | 155.4 | 154.0 | 21.5 | 22.6 |

The same decks take a 100 um bank switch (20 fingers of 5 um, junction areas of the multi-finger layout): its on resistance with the gate at the corner supply and both sides at 0 V, and the capacitance of one side at 403.5 MHz with the gate at 0 V and both sides at the supply, as when the bit is off.

| Corner | Switch on resistance (kohm um) | Switch off capacitance (fF/um) |
|---|---|---|
| tt, 0.75 V, 27 C | 5.12 | 0.484 |
| ss, 0.70 V, 70 C | 13.76 | 0.531 |
| ss, 0.70 V, 0 C | 17.96 | 0.524 |
| ff, 0.80 V, 0 C | 2.30 | 0.441 |

The hand model reads the tail headroom 1 to 4 mV low and gm/Id 3 to 6% high. The pair widths that the script asks for at gm/Id of 20 are therefore a lower bound. The coil-only I_crit of that 100 um pair from this model (138 uA at ss, 70 C and 109 uA at ss, 0 C) lies within 3 and 5% of the feasibility probe's 141 and 114 uA.

## C_G pre-charge characterisation

`precharge_op.tcl` drives ngspice on the schematic netlist (`build/xschem/sro_core.spice`, or `-netlist`) at tt, 0.75 V, 27 C, ss, 0.70 V, 70 C and ss, 0.70 V, 0 C with high passives, and ff, 0.80 V, 0 C with low passives, with the DAC at code 15, CG = 3 and the bank at code 0. Every run is single-threaded in a folder of its own under `build/sizing/precharge_op`, and the four corners run side by side (about 10 s). The script exits with 1 when the netlist is missing, ngspice fails, or a figure is missing or not a number.

```
tclsh sizing/precharge_op.tcl [-netlist FILE] [-out DIR]
```

Each corner takes three runs:

- **Operating points and edge.** V_pre is T at the quenched operating point, V_d is VG at the running one, and g_m is the diode's (XRT) there. The transient starts quenched and opens the clamp at 20 ns; S2 is read 400 ns later, at the end of the active window, where its bootstrapped gate has drooped most. XZ1, XZ0, XCLAMP, XPGS and XFOOT are read quenched and XPOS running. The overdrive is the device's Vgs - Vth from its lower diffusion.
- **VG sweep.** A source forces VG from 0 to V_d in 24 steps, running with CG = 0 so that S2 stays open, and the capacitance at each step is the imaginary part of its current at 10 MHz. The trapezoidal sum is Q_VG.
- **C_G sweep.** The same on T from V_d to V_pre in 16 steps, quenched with CG = 3, gives Q_G.

We take the capacitances at 10 MHz, near the 5 to 20 ns that the transfer through S2 takes. At 1 MHz VG takes 3.5% more charge at tt (the tail's drain follows it further) and C_G gives 0.5% less. At 100 MHz C_G gives 27% less at tt and 56% less at ss, 70 C, because the inversion layer of the 4 um channels no longer follows. With the divider in xhigh_po and no clamp junctions, the operating point at ss, 70 C once converged with the tap near 1.5 kV, so the script still gives T and the tap a nodeset near their levels.

As a check, the transient's VG at the moment T last comes within 1 mV of it is printed against V_d (`landing_transient`). At tt and ff it agrees with the hand landing within 0.2 mV; at the slow corners the transfer takes 12 to 19 ns, and the diode and the PMOS output have already moved VG by then.

From `tclsh sizing/precharge_op.tcl` at commit 97a686c (divider 144/940 um of xhigh_po, switches 0.5 um long, S2 10 um wide, bootstrap capacitor 14 um a side):

| Figure | tt, 0.75 V, 27 C | ss, 0.70 V, 70 C | ff, 0.80 V, 0 C | ss, 0.70 V, 0 C |
|---|---|---|---|---|
| V_d (mV) | 504.8 | 503.0 | 496.9 | 553.0 |
| V_pre (mV) | 580.0 | 577.0 | 570.9 | 629.0 |
| Divider tap (mV) | 503.2 | 500.7 | 495.2 | 545.8 |
| Q_VG, 0 to V_d (fC) | 441.1 | 444.2 | 435.9 | 461.5 |
| Q_G, V_pre to V_d (fC) | 462.2 | 442.5 | 457.8 | 474.7 |
| C_VG, effective and at V_d (pF) | 0.874, 1.156 | 0.883, 1.158 | 0.877, 1.165 | 0.835, 1.220 |
| C_G, effective and at V_d (pF) | 6.14, 6.09 | 5.98, 5.91 | 6.19, 6.18 | 6.24, 6.18 |
| Diode g_m (uS) | 206.5 | 183.3 | 224.9 | 217.5 |
| Landing in the transient (mV from V_d) | +3.9 | +2.3 | +3.8 | +2.9 |
| S2 gate at the end of the window (mV) | 1403 | 1324 | 1465 | 1337 |

Switch overdrive, Vgs - Vth in mV, against the rule of at least 100 mV at ss, 0.70 V, 0 C:

| Switch | State | tt | ss, 70 C | ff, 0 C | ss, 0 C |
|---|---|---|---|---|---|
| XS2 | bootstrapped, after landing | 300 | 233 | 372 | 132 |
| XZ1 | quenched | 235 | 199 | 285 | 138 |
| XZ0 | quenched | 235 | 199 | 285 | 138 |
| XCLAMP | quenched | 232 | 195 | 283 | 134 |
| XPGS | quenched | 402 | 332 | 507 | 188 |
| XFOOT | quenched | 235 | 199 | 285 | 138 |
| XPOS | running | 402 | 332 | 507 | 188 |

The first cut had these nfet switches at the minimum length, 0.15 um, where the lvt threshold at ss, 0 C is 0.65 V (0.68 V for a 2 um clamp), so with VDD on the gate they kept only 18 to 69 mV. The kit's lvt device has a reverse short-channel effect: at 0.5 um its threshold there is 0.56 V, and it carries more current than at 0.15 um for the same width. The switches are now 0.5 um long and the clamp 4 um wide. S2's source sits at V_d, which raises its threshold by body effect, so it was made 10 um wide, which loads the bootstrap less, and its gate reaches 1.34 V at ss, 0 C.

### Hand sizing of C_G

With these inputs `tclsh sizing/hand_sizing.tcl` (commit 97a686c and the stated inputs above) gives:

| Figure | tt | ss, 70 C | ff, 0 C | ss, 0 C |
|---|---|---|---|---|
| Landing V_L - V_d (mV; budget -5 to +10 at ss, 70 C and ff, 0 C) | +3.01 | -0.25 | +3.10 | +1.86 |
| Residual (C_G + C_VG) / g_m (ns; budget at most 45) | 34.0 | 37.4 | 31.4 | 32.6 |
| V_pre below VDD (mV; at least 70 at ss, 0 C) | 170.0 | 123.0 | 229.1 | 71.0 |
| Tap offset from V_d (mV) | -1.8 | -2.6 | -1.8 | -7.6 |

Every C_G budget holds. The tap sits under V_d because the divider draws about 0.1 uA of the generator's current and, at ss, 0 C, because the generator's PMOS has only 66 mV of drain voltage left. The transient lands up to 2.6 mV higher than the hand figure, since the diode and the PMOS output add charge during the 5 to 25 ns that the transfer takes. A landing a few millivolts high is the better side, because the calibrated code leaves the tail up to one DAC step below I_crit. R1 is 144 um rather than the 139 um that centres the schematic, because the VG wiring adds about 0.2 pF on the extracted core (`tests/landing_extracted.test`), where 139 um landed 5 mV low at tt.

