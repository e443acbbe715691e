# bayquench

bayquench is the quench-biased super-regenerative oscillator core (`sro_core`) of a near-threshold MICS receiver (402 to 405 MHz) on SKY130 at 0.75 V, and the Magic Tcl library of layout primitives it is drawn with. The receiver follows *A Near-Threshold, 0.16 nJ/b OOK-Transmitter With 0.18 nJ/b Noise-Cancelling Super-Regenerative Receiver for the Medical Implant Communications Service*.

The core is a cross-coupled `nfet_01v8_lvt` pair on an off-chip coil (18.5 nH, Q of 30 at 403 MHz, centre tap on VDD), a tail device, a fixed tank of `cap_mim_m3_1` capacitors, a 7-bit switched MiM tuning bank and the quench bias generator without its ramp: a 5-bit critical-current DAC fed from IREF that sets the tail through a replica of the pair and the tail, and the pre-charged gate capacitor C_G, which lands the tail's gate at each falling edge of QUENCH. The ramp follows in a later issue.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 0.75 V core supply for the bias generator, the logic and the bank's bias (the coil's centre tap feeds the drains) |
| VSS | supply | ground and substrate |
| TANKP, TANKN | analog | tank nodes, to the off-chip coil |
| IREF | analog input | reference current sunk by the block, 1.0 uA nominal; held at VSS when EN is 0 |
| EN | digital input | 0 powers everything down |
| QUENCH | digital input | 1 quenches: the tail gate is clamped to VSS and the DAC charges C_G; at the falling edge C_G lands the tail gate near its calibrated voltage |
| CG[1:0] | digital input | C_G size code, 3 nominal; CG[1] adds two thirds of C_G, CG[0] one third; 0 disables C_G |
| ICRIT[4:0] | digital input | critical-current DAC code; the tail current rises with the code |
| BANK[6:0] | digital input | tuning bank code; a higher code adds capacitance and lowers the resonance |

Digital inputs swing from VSS to VDD. A reference left on while EN is 0 sinks its current through the block's IREF clamp. After EN rises, or after power-up, the reference charges the IREF line from VSS, so the tail takes several microseconds to come up, and quench edges meet the settling row only after that.

## Set-up on a fresh machine

```
make          # builds every layout, netlist and view from source into build/
make test     # unit tests, signoff run on every configuration, then the checks that read its report
```

`make test` needs `HOME/.xschem` to exist (`.ci/run` makes it). `make lock` copies the locked specification from `../shared/lock` and is run by developers only. `tclsh sizing/hand_sizing.tcl` prints the hand numbers and budgets for the sizes in `layout/sizes.tcl`, and `doc/sro_core.md` records the design and its figures.

## Sign-off

Sign-off is the `signoff` command installed on the machine, configured by `signoff/sro_core.toml` and `signoff/primitives.toml`. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of what is not met or not built yet.

## Benches

Every bench that needs the operating point includes `benches/calibrate.inc` after its circuit, and names its coil's tap source `vtap`. The include drives the BANK nets from seven sources set by one `bank` parameter, the ICRIT nets from one code voltage decoded into bits, IREF from an ideal 1.0 uA source on a supply of its own, EN, QUENCH and CG (at 3), places the differential AC probe across the tank and selects the KLU solver. Its control block runs ahead of the bench's own. It sweeps the tap current over the 32 ICRIT codes, finds the bank code nearest 403.5 MHz at ICRIT code 16, then finds I_crit, and leaves the core at both calibrated codes.

Every analysis of the extracted core costs a few seconds, whatever its number of points, so the include does not sweep the codes one by one. The bank's bits are separate branches across the tank, so the tank admittance of a code is that of code 0 plus what each of its bits adds alone. The include sweeps code 0 and the seven one-bit codes once from 300 to 520 MHz, adds up the resonance of every code from them, and then measures the predicted nearest code and its two neighbours directly. The tank bench measures code 127 as well and prints how far its sum strays (`sum_error_khz`).

| Vector | Contents |
|---|---|
| `cal_code` | the code nearest 403.5 MHz, also when none lies in the band |
| `cal_mhz` | its resonance, 0 when no sweep held a crossing |
| `cal_offset_mhz` | distance of `cal_mhz` from 403.5 MHz |
| `cal_predicted` | the added-up resonance of every code, 0 where it finds no crossing |
| `cal_table` | resonance of every code measured directly, -1 for the others |
| `cal_g` | tank conductance at `cal_code` (S) |
| `cal_itap` | tap current at each ICRIT code (A), from one DC sweep in Gray order |
| `cal_remeasured` | codes of that sweep measured again: where the sources to ground missed Kirchhoff's current law by more than 0.5 uA or VG lay below -0.1 V, by a second sweep run downwards after a reset and then by an operating point of their own; and both codes of any step that differs from the mean step by more than the mean step, by an operating point after a reset |
| `cal_gcode` | tank conductance at resonance at each ICRIT code measured, 1e9 at the others (S) |
| `cal_icrit` | I_crit, the tap current at which that conductance crosses zero (A) |
| `cal_icrit_code` | the highest ICRIT code whose tap current lies below I_crit |

I_crit is found from the conductance at resonance at a few ICRIT codes: the two codes around a guessed current when the bench gives one, otherwise or then both end codes, after which the bracket around the sign change is narrowed on the tap current, and I_crit is read off the line through the two codes around it. Where the conductance keeps one sign over all codes, that line is taken through the two codes at the end where it is least and extrapolated, so the DAC's span figures go negative. A bench may set variables in a control block ahead of the include:

| Variable | Effect |
|---|---|
| `cal_no_icrit` | skips the tap-current sweep and the critical current (the tank bench) |
| `cal_fast` | places the bank from code 0 and code 127 alone, sharing the difference among the bits by weight |
| `cal_bank`, `cal_bank_mhz` | runs at that bank code, with that resonance as the guess, without a bank search |
| `cal_icrit_guess` | starts the critical-current search at that tap current (uA) |

The dac bench uses all but the first: a bank code or two off moves I_crit by far less than a DAC step, its search starts at the nominal I_crit, and a mismatch sample (the kit's `mc_mm_switch` is 1) runs at the bank code of the tt run. Every analysis after the first repeats the device set-up, about 2 s on the extracted core of commit d5cc15b (`make cost`), so these save most of a sample's time.

The step row of the dac bench divides by the nominal I_crit, the tt figure of the extracted netlist, kept in `benches/icrit_nominal.inc` with the bank code and resonance of the same run. `tclsh benches/icrit_nominal.tcl` writes it from the tt run of the last `signoff run`, and the check in `tests/after_signoff` fails when I_crit differs by more than 2% or the bank code differs.

The transient benches read the active window T_on (400 ns of the 1 us period) from `benches/operating.inc`. The settle bench starts quenched and gives three quench edges a period apart: C_G at code 3 for the first two, and CG = 0 from the middle of the second quench. `t_settle_ns` (the row) is judged after the second edge, so C_G has recharged in the 600 ns that operation gives it, and `t_settle_nocg_ns` after the third. Both come from `benches/settle.ngs`: the tap current is averaged over the 5 ns before each point of a 0.1 ns grid, and the figure is the last time after the edge at which that average lies outside 10% of I_crit, or the window's length when the band does not hold at the window's end. A bench sets `settle_ua` (the tap current in uA, in the transient's plot) and `settle_edge`, `settle_end` and `settle_ref_ua` (in the const plot) before sourcing it. Input it cannot judge stops the run with an ngspice error and leaves no figure.

`benches/quench.ngs` computes the figures of the quench bench, which does not exist yet: from the differential tank voltage `quench_vdiff` and the block's supply current `quench_isupply` (VDD pin and coil tap) of a transient, and `quench_edge`, `quench_on` and `quench_period` in the const plot, it leaves `t_swing_ns` (the first time the swing reaches 200 mV after the edge, interpolated, or 1200 when it does not before the next edge), `swing_mv` (the largest swing inside T_on), `i_avg_ua` (the mean current from the edge to the next edge) and `residual_uv` (the largest swing in the 5 ns before the next edge). It stops with an ngspice error on input it cannot judge; `tests/bench_quench.test` runs it on piecewise-linear stand-ins.

A bench moves to another code by setting `bank_code` and sourcing `benches/bank.ngs`. It measures the resonance at the present code by setting `res_guess` (in Hz, 0 for the wide sweep) and sourcing `benches/resonance.ngs`, which leaves `res_mhz` and the tank conductance `res_g` (in S). The scripts are found through ngspice's sourcepath, which signoff sets to the project root, and the tests set it the same way. Note that the codes are stepped with `alter`, so a core must read its code from the BANK nets, and the `bank` parameter only follows at the next reset.

## Simulation cost

Every figure comes from ngspice on the flat extracted netlist, so its cost is a budget of its own: at most 1,600 kit devices in the core, 60 CPU-s to set a run up, 0.06 CPU-s an oscillating time point at tt, and 100 CPU-minutes for CI. `make cost` reads `build/extracted/sro_core.spice` and writes `build/cost/report.md`:

- the kit devices by name, the resistors (all, on a VSS net, on a VDD net) and the capacitors, with the instance count against the cap;
- one fixed deck at tt in `build/cost/tt/`: an operating point, a 6-point AC analysis and 20 ns of oscillation from a kick at ICRIT code 31, with ngspice's own counters and the process CPU from `/usr/bin/time`;
- the sign-off run priced from those costs, bench by bench, after the plan in `benches/cost_plan.tcl`, which we keep up to date as the benches change;
- the runs and resets of the last `signoff run`, read from `build/signoff/sro_core/spec`.

The deck takes a few CPU-minutes, so `make test` does not run it. CPU times move with the load on a shared machine, while the counts of equations, points and iterations do not. `calibrate.inc` echoes a line starting with `calibrate.inc: reset` before each reset, which is how the report counts them.

`make stepping` reads the ngspice logs of the last `signoff run` of `sro_core` and writes `build/stepping/report.md`: for each bench, the analyses that finished, those whose operating point needed gmin or source stepping (each such episode costs many extra solves of the extracted core), and each run's wall time from its deck to the end of its log. `.ci/run` runs both after `make test`.

## Tools

| Tool | Used for |
|---|---|
| Magic 8.3 with the kit's magicrc | layout generators, DRC and extraction (through `signoff`) |
| netgen | LVS (through `signoff`) |
| KLayout | DRC with the kit's deck (through `signoff`) |
| xschem | schematic and symbol of `sro_core` |
| ngspice | testbenches |
| OpenVAF | the Verilog-A model (a later issue) |
| tclsh 8.6 with tcllib | hand sizing, netlist procedures, own checks and the test runner |
| signoff | the project's sign-off |

The kit is sky130A under `PDK_ROOT` (default `/opt/pdk`).

## Layout

| Folder | Contents |
|---|---|
| lib/bayquench | the primitive library (`package require bayquench` in Magic) |
| layout | one script per cell, and `sizes.tcl`, the only place where sizes are set |
| xschem | schematic and symbol of `sro_core`, the project's xschemrc, the netlist wrapper |
| sizing | hand-sizing script |
| benches | ngspice testbenches, the calibration include and its scripts |
| signoff | configurations, locked limits, pending list |
| tests | runner, cases, fixtures, fault patches |
| doc | design notes and the design review table |
