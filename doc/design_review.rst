Design review
=============

The plan in the bayquench architecture note was reviewed before any design work started, and twice more as it was amended (findings 21 to 28, below). In the first round the three reviewers had no part in the plan and were given only the bayquench statement of work and the architecture note. One looked for faults in normal operation, one at limits, errors and mode changes, and one recomputed the budgets. Each finding is a concrete case worked by hand from the PDK model files, and no simulation was run for the review. The findings were checked against the plan and the PDK, and the plan was then fixed as given in the Fix column. No requirement of the statement of work was eased (bayquench statement of work, section Design review).

The last column names the test or run that covers each finding. So far the following exist:

- the hand-sizing script ``sizing/hand_sizing.tcl`` with its tests in ``tests/hand_sizing.test``, which prints the ramp, average-current, bank-range, bank-step and bank-loss budgets, the last three from the lvt switch figures of ``sizing/lvt_dc.tcl`` at tt, at ss, 0.70 V, 70 C, at ss, 0.70 V, 0 C and at ff, 0.80 V, 0 C
- the calibration include ``benches/calibrate.inc`` and the tank bench ``benches/tank.sp`` over the 128 codes of the 7-bit bank, with their tests in ``tests/bench_tank.test`` and ``tests/tank_capacitance.test``
- the critical-current calibration in the same include, the dac bench ``benches/dac.sp`` and the powerdown bench ``benches/powerdown.sp``, with the stand-in tests in ``tests/bench_dac.test`` and the forced-tail transient in ``tests/icrit_transient.test``
- the C_G characterisation ``sizing/precharge_op.tcl`` with its test, and the C_G section of the hand sizing
- the settle bench ``benches/settle.sp`` with its measurement ``benches/settle.ngs`` and the tests in ``tests/bench_settle.test``
- DRC, LVS, extraction, the tank row, the six DAC rows, the power-down row and the settling row at four corners by ``signoff run`` in CI on ``signoff/sro_core.toml`` and ``signoff/primitives.toml``
- the simulation-cost report ``make cost`` (``benches/cost.tcl``, its plan ``benches/cost_plan.tcl`` and ``tests/cost.test``), which ``.ci/run`` prints at each landing
- the CI wall and CPU time that ``.ci/run`` prints at each landing

Everything else in that column is planned, and is named with the part of the work it lands with.

Findings
--------

Findings 1 to 20 come from the first review of the plan. Findings 21 and 22 were raised later against the same plan, from reading the plan and the specification, and both held. Findings 23 to 28 come from a third round, worked by hand against the plan as amended once the tank, the DAC and C_G had landed.

.. list-table::
   :header-rows: 1
   :widths: 4 8 32 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - **Ramp, window and average current do not close at the slow corner.** At ss, 0.70 V, 70 C a ramp from I_crit (142 uA for the coil alone, about 160 uA with bank and pair loss) to 1.15 x 224 uA over T_on = 650 ns averages 130 to 156 uA in the tail alone, before any bias branch, against the 150 uA row. At tt a ramp to 2 I_crit (210 uA) never reaches 200 mV, because the current-limited swing is (2/pi) R_p I times 0.92 for weak-inversion switching.
     - The ramp ends at an absolute current of 1.15 x 200 mV / ((2/pi) R_p,eff 0.92), about 300 to 335 uA. Start-up is held to 400 ns and T_on to 450 ns. The average, (T_on/T)(I_crit + I_end)/2 plus all bias branches, is budgeted at 125 uA or less at ss (architecture note, section Budgets).
     - The hand-sizing script exists and prints these budgets. The startup and supply benches at the three sign-off corners and at ss, 0.70 V, 0 C are planned with ramp and start-up.
   * - 2
     - serious
     - **A measure that finds nothing voids the run.** Under ``ramp_grounded`` the tail stays one code below I_crit, the 1 mV kick decays and ``t_swing_ns`` is never measured. Under ``cg_open`` the tail settles close to the end of the 400 ns window, where the settling measure can find no crossing. With I_crit interpolated between the bracketing codes, the span figures are non-negative by construction, so a DAC that misses I_crit prints nothing. A voided run catches no fault.
     - Each figure prints a number in all cases. Start-up is one edge with a 1.2 us window and prints 1200 when 200 mV is not reached. Settling is judged over the whole active window and prints the window length when the band is never held. Where G keeps one sign over the DAC range, the I_crit line is extrapolated, so a DAC that misses I_crit gives a negative span (architecture note, sections Calibration and Figures).
     - For the tank: ``tests/bench_tank.test`` feeds the calibration and the tank bench a tank below and above the sweeps, a code whose resonance leaves the sweep, a core without capacitance and a bank wholly outside the band. Each prints a number, and the row then reads the whole 403.5 MHz or the nearest code's offset. For the DAC: ``tests/bench_dac.test`` feeds the calibration a stand-in core whose conductance keeps one sign over all 32 codes, damped and growing. I_crit is then extrapolated from the two codes at the near end, and the above or below figure is negative by the amount that the extrapolation gives. A conductance that no code moves reads as an I_crit of 1 A, so the above figure fails. For settling: ``tests/bench_settle.test`` feeds ``benches/settle.ngs`` waveforms that never enter the band, leave it at the window's end or settle 10.2% low, and each prints the 400 ns window. A missing, garbled or too short waveform, a reference that is not positive and a window outside the waveform stop the run with an ngspice error and no figure. The ``cg_open`` patch exists, but the settling row does not catch it (finding 6), so it stands on the pending list with its figures. The ``ramp_grounded`` fault and the start-up measurement are planned with ramp and start-up.
   * - 3
     - serious
     - **The half-width pair is caught by no row.** Halving the pair width doubles its inversion coefficient and raises I_crit by about 5% at tt and 14% at ss. The bank search re-tunes the 1.7 MHz shift, code 31 at 1.5 x nominal still spans the faulted ss I_crit of about 1.32 x nominal, and start-up moves by 7%.
     - The fault entry names the row expected to catch it, with the hand margin showing that the shift exceeds the margin of that row. If no row catches it, the fault stays pending with its analysis. The design is not weakened to catch it.
     - The ``pair_half_width`` fault in ``signoff/sro_core.toml``, planned with the cross-coupled pair of the primitive library.
   * - 4
     - serious
     - **The C_G switch cannot finish charge sharing at 0.70 to 0.75 V.** At VG = V_crit (about 0.37 V at tt) an lvt nfet pass device has Vgs = 0.38 V against a threshold of about 0.43 V plus body effect, and a pfet has Vsg = 0.37 V against 0.47 V. A transmission gate therefore has a dead band around V_crit. VG lands 75 to 120 mV short at tt and about 0.25 V short at ss, 0.70 V, 0 C, and settling is left to the diode.
     - Each switch on the C_G, VG and bank paths has Vgs - Vth of 100 mV or more at its final node voltage at ss, 0.70 V, 0 C. Two styles are accepted, bootstrapped switch gates or C_G switched by its far plate from rail-referenced drivers.
     - S2 is an lvt nfet whose gate is bootstrapped to 1.32 to 1.47 V. ``sizing/precharge_op.tcl`` lists every switch on the C_G and VG paths at the four corners (hand-sizing notes). At ss, 0.70 V, 0 C the nfet switches kept only 18 to 69 mV at the minimum length, because the lvt threshold there is 0.65 V; at 0.5 um it is 0.56 V, and every switch now keeps 133 mV or more. The settle bench runs at the three corners in CI and at ss, 0.70 V, 0 C as a crossing (sro_core design note). The bank's switches are still 0.15 um long and keep about 50 mV there; the tank bench's crossing at that corner holds its row.
   * - 5
     - serious
     - **The worst case for V_pre and tail headroom is cold.** The lvt threshold at ss, 0 C is about 60 mV above ss, 70 C, so V_crit is about 18% higher. A pre-charge ratio sized at ss, 70 C puts V_pre near 0.73 V, above the 0.70 V supply, and leaves about 0.09 V of tail headroom, under 4 kT/q.
     - All budgets are set at ss, 0.70 V, 0 C as well as at the three sign-off corners. C_G / C_VG is about 2 or more.
     - C_G is about seven times C_VG, so V_pre is at most 1.15 V_d. The hand sizing judges V_pre's margin below VDD at ss, 0.70 V, 0 C, 71 mV against the 70 mV that keeps the generator's PMOS in saturation. The settle bench's crossing at ss, 0.70 V, 0 C runs on the schematic and the extracted netlist (sro_core design note).
   * - 6
     - serious
     - **VG lands too far from V_crit for the diode to finish in 100 ns.** With a resistive ratio, C_G (MiM, -11.6% at low caps) and C_VG (MOS gate) drift apart over corners. At C_G / C_VG = 3, VG lands 13 mV low at ff (-34% current) and takes about 2 residual time constants, 180 to 215 ns, to settle.
     - The landing ratio is taken against a MOS replica of the tail gate and a copy of any VG filter capacitor. VG lands within -5 mV and +10 mV of V_crit, and (C_G + C_VG)/g_m,diode is at most 45 ns. A short boost of DAC and diode at equal current density is allowed. Without C_G settling is expected near 130 to 150 ns.
     - C_G is 24 fingers of the tail's own device, so the ratio follows the gate oxide, and V_pre comes from a replica of the diode at its current density through a divider (sro_core design note, section C_G pre-charge). No VG filter capacitor is drawn. The hand sizing gives a landing of -0.2 to +3.1 mV and a residual time constant of 31 to 37 ns. The settle bench prints the settling with CG = 3 (the row) and with CG = 0 at every corner. Without C_G the diode now settles in 88 to 97 ns on the extracted netlist rather than the 130 to 150 ns expected, because the DAC keeps running while quenched (finding 18), so the row does not catch the ``cg_open`` patch (sro_core design note).
   * - 7
     - serious
     - **The bank range leaves out the MiM edge term and the switch off-capacitance.** The PDK moves each MiM edge by 95 nm besides the 11.5% area term, so a 6 um unit moves by +15% and -14%. The off-state capacitance of lvt switches sized for the loss budget is 15 to 25% of each unit. 2.2 pF of on-capacitance then gives only 1.7 to 1.9 pF of range, and all bits on at ff with low caps land near 406.8 MHz.
     - The on-minus-off range covers 0.80 to 1.20 of the MiM nominal (about 3 pF of on-capacitance, 6 bits, about 1.1 MHz per step). The hand-sizing script derives it from the PDK area and edge terms at the drawn unit size, the junction corners and the off-state residual. Switches are lvt, and bottom-plate bias resistors of 1 Mohm or more are counted in the loss at each code.
     - The hand-sizing script prints the range, step and loss budgets of the drawn 7-bit bank (7.2 um units, 95 um of switch per unit) from the kit's area and edge terms and the switch's measured off capacitance. The window passes (6.88 pF of on-capacitance against 6.69 pF needed, all-off end at 411 MHz). The tank bench passes ``tank_in_band`` at the three corners on the extracted netlist, 0.02 to 0.43 MHz from 403.5 MHz, and on the schematic. The loss budget is missed at the worst code at tt and at both slow corners, because the lvt switch at 0.70 V cannot be both wide enough for that and small enough in off capacitance (sro_core design note). The tank bench holds the row at the four crossings outside CI, ss and ff each with high and low passives (``benches/crossings.tcl``).
   * - 8
     - serious
     - **CI does not fit 60 minutes on a 2-core machine.** Start-up, supply, model, select and settle transients of about 30 to 50 us in all at 40 points per carrier period, with each fault simulated again, need far more than the roughly 100 CPU-minutes that 60 minutes on 2 cores allow.
     - A CI run is held to 100 CPU-minutes and timed at each landing. Transients are a quenched pre-roll plus one period, the Verilog-A model runs beside the netlist in the same deck, informative variants stay out of the CI short form, and each fault uses its cheapest catching row.
     - The CI wall and CPU time printed by ``.ci/run`` at each landing, which exists.
   * - 9
     - minor
     - **Power-down with the reference on.** A clamp on IREF would sink 1 uA, five times the 200 nA row, and the figure left it out.
     - The IREF source is off in power-down, and all bench sources are counted.
     - The powerdown bench, which exists: EN = 0, the IREF source at 0 A, QUENCH and every code at VDD, and the magnitudes of the currents of all bench sources (VDD, coil tap, IREF supply and each digital driver) summed. EN = 0 also clamps IREF to VSS inside the block.
   * - 10
     - minor
     - **Kick below the charge tolerance.** The 8.4 fC kick is under the 10 fC default of ngspice, so step control misses the early growth.
     - Transient benches set a maximum step of 25 ps and a smaller ``chgtol``.
     - The kick check (core off, first ring peak within 5% of 1 mV), planned with ramp and start-up.
   * - 11
     - minor
     - **Equation (11) with length quantization.** The statement of work allows for width quantization only (bayquench statement of work, use case 2).
     - The whole triode array uses one gate length.
     - The equation (11) test, planned with the primitive library.
   * - 12
     - minor
     - **Residual row against the locked pending list.** A row added by the project could not be listed as pending while unmet.
     - The residual row (``quench_residual``) is in the locked specification, with its pending row.
     - The supply bench, planned with ramp and start-up.
   * - 13
     - minor
     - **Average current in a period without a kick.** Such a period leaves out a received bit, which is the worst case.
     - The supply bench kicks at each edge.
     - The supply bench, planned with ramp and start-up.
   * - 14
     - minor
     - **Common-mode ringing on the tap current.** Ringing of the coil halves shows on the tap current that the settling band is tested against.
     - The tap current is averaged over 5 ns before the band test, and this is confirmed once on the extracted netlist.
     - ``benches/settle.ngs`` averages the tap current over the 5 ns before each point on the transient's 0.1 ns grid, and the band is tested on that average. The settle bench runs it on the extracted netlist in CI.
   * - 15
     - minor
     - **DAC carry under mismatch.** The step from code 15 to 16 adds the errors of 31 units.
     - Each unit has a threshold sigma near 1.2 mV (about 7 um2 of nfet gate), or the top bits are segmented. We drew each unit as an ``nfet_01v8_lvt`` of 2 x 16 um, 32 um2 and 0.96 mV at the PDK's 5.46 mV um, because the ``nfet_01v8`` does not carry the unit current at 0.70 V with IREF below the supply. Every unit is its own device in the schematic, so a mismatch run draws one threshold per unit.
     - The ``dac_step_mc`` row of the dac bench over 30 samples, which exists.
   * - 16
     - minor
     - **Guard-ring check passing on an empty reading.** A check that reads nothing finds no open ring.
     - The check fails when it finds no device diffusion or cannot read a subcell.
     - ``checks/guard_ring.tcl`` with tests on an empty cell and an unreadable subcell, and the ``ring_side_deleted`` fault, planned with the primitive library.
   * - 17
     - minor
     - **Ramp state carried across the quench.** A slow path left charged starts the next edge above I_crit.
     - The slow path is reset at each quench entry.
     - The second edge of the supply bench, planned with ramp and start-up.
   * - 18
     - minor
     - **DAC current into the VG clamp while quenched.** With VG held at VSS the DAC current flows into the clamp for the whole quenched time.
     - The DAC and diode branch are gated off during quench, and what remains is budgeted.
     - The DAC keeps running while quenched, because it feeds the C_G generator at the diode's current density, and the PMOS output is opened at its source, so nothing flows into the clamp. ``tests/icrit_transient.test`` checks on the schematic that with QUENCH at 1 and the DAC at code 31 the tap carries under 10 nA, VG sits under 1 mV and the VDD pin carries the DAC and the generator, 13.0 uA within 15%. The supply bench, planned with ramp and start-up, will measure it in operation.
   * - 19
     - minor
     - **Area without a breakdown.** The 40,000 um2 stretch row had no breakdown behind it.
     - The plan now budgets about 30,000 um2. The fixed tank MiM takes about 3,000, the bank about 6,000, C_G and the VG filter about 4,000 and the devices about 4,000, with routing and rings in the rest.
     - The ``area`` stretch row, planned once the block is laid out.
   * - 20
     - minor
     - **Own checks reading report.json before it is written.** A check run ahead of ``signoff run`` reads a missing or stale report.
     - ``make test`` runs these checks after ``signoff run``.
     - The order of ``make test`` as called by ``.ci/run``, planned with the first check that reads report.json (the nominal I_crit test of the critical-current DAC).
   * - 21
     - serious
     - **Start-up and supply rows saw different active windows.** At ss, 0.70 V, 70 C take a tail ramping from 141 uA to 270 uA over 800 ns. It passes the 243 uA that a 200 mV swing needs near 630 ns, so the startup bench, with QUENCH low for 1.2 us, meets its 1000 ns row. The supply bench quenches at T_on = 450 ns with the tail at 214 uA, so the swing never reaches 200 mV, and both its average (about 80 uA plus bias) and its residual pass. A T_on long enough for the swing (750 ns) averages about 151 uA before any bias branch.
     - T_on and the RAMP code are committed once, in the bench parameter include, and every transient bench reads them. The supply bench prints ``swing_mv``, the peak swing inside its measured active window, which the locked row ``operating_swing`` holds to 200 mV or more.
     - The ``operating_swing`` row of the supply bench at the three corners, planned with ramp and start-up. The row stands in ``signoff/pending`` until then.
   * - 22
     - serious
     - **Only the first quench edge was measured.** Every transient bench started from a quenched operating point, where C_G is fully pre-charged. In operation C_G has about 550 ns to recharge. With V_crit = 0.35 V, C_G = 2 C_VG and a V_pre generator of 500 ns time constant, C_G rises from about 0.38 V toward 0.525 V and ends 48 mV short. VG then lands 32 mV low, the tail starts near 45% of I_crit and needs about 110 ns to come within 10%, yet every row passes. A ramp path that does not reset in time is hidden the same way.
     - Each transient bench runs one full operating period with the ramp on, quenches for 1 us minus T_on and measures from the second edge. The settle bench sets RAMP to 0 during that quench. C_G, V_pre and the ramp path must be back within 1 mV of their quenched state inside the shortest quench.
     - The settle bench runs a whole period with C_G on, quenches for 600 ns and judges the second edge; the ramp does not exist yet, so RAMP is absent throughout. Since the settling issue the VG clamp lets go together with S2 (sro_core design note, section C_G pre-charge), and the ``tail_settle`` row passes at the four corners of the locked limits on the extracted core, ss, 0.70 V, 0 C included; the ``cg_open`` fault shows that the row fails without C_G at that corner. The startup and supply benches, planned with ramp and start-up, follow the same sequence, and the pending rows of ``startup_swing`` and ``supply_average`` name this rule.
   * - 23
     - serious
     - **The average-current budget left out the ramp's shape and the standing branches.** Take ss, 0.70 V, 70 C with T_on = 450 ns, I_crit = 155 uA and I_end = 335 uA. The budget's formula, (T_on/T)(I_crit + I_end)/2, gives 110 uA. A linear ramp held flat after 350 ns averages 119 uA, and a low-pass ramp that reaches 2.1 I_crit at 350 ns averages 130 uA. The 18 uA of standing branches in the first cut bring the last to 148 uA, against the 150 uA row. On the extracted core I_crit is 220 uA at that corner, which leaves even less margin.
     - The budget integrates the tail current over the committed ramp shape and adds every standing branch. The DAC and the V_pre generator may be gated off for the part of the quench that the C_G recharge does not need (architecture note, section Budgets).
     - Nothing covers it yet. The average-current line of the hand-sizing script, held within 10% of the quench bench's ``i_avg_ua`` at tt, is planned with the ramp and quench bench.
   * - 24
     - serious
     - **The CI budget counted time points but not the set-up of each run.** Each of the 30 mismatch samples pays the set-up of the extracted core, which took 262 CPU-s on the core of commit 7cd71da, and a search that resets the deck pays it again at every step. At about 13 search steps a sample, the mismatch runs alone would take tens of CPU-hours. The mismatch rows also named no corners, so with a fourth corner added they would run at all four.
     - The mismatch rows name tt in the locked limits. A search steps codes with ``alter`` and resets the deck only to measure again a point that broke the current law. The sum over every bench of runs times set-up, plus time points times the cost of a point, is kept against the CI line (architecture note, section Simulation cost).
     - ``make cost`` (``benches/cost.tcl`` with its plan table ``benches/cost_plan.tcl``, tested in ``tests/cost.test``), which exists. It prices every bench of a sign-off run as runs times set-up plus time points times the cost of a point, against the CI line of 100 CPU-minutes. It also counts the resets of the last sign-off run from a marker that ``benches/calibrate.inc`` echoes before each reset. ``make stepping`` (``benches/stepping.tcl``, tested in ``tests/stepping.test``) counts the analyses of the last sign-off run whose operating point needed gmin or source stepping, which multiplies the cost of a DC point, and gives each run's wall time. The mismatch rows name tt in the locked limits, and the searches step codes with ``alter``. The CI time is printed by ``.ci/run`` at every landing.
   * - 25
     - serious
     - **The unkicked first period oscillated anyway.** An unmatched 0.1 fF on a net that swings at the edge puts 75 aC on one tank node, which is 4.5 uV across the tank. At 2.3 I_crit the ramp grows this by 9 nepers or more in one active window, to about 36 mV, and the simulator then follows every carrier cycle of the first period. That costs 20,000 oscillating time points a corner, or 53 CPU-minutes at the measured cost per point. Once the ramp exists, the settle bench pays the same.
     - Both transient benches hold the tank with a bench-only switch of a few ohms (across TANKP and TANKN) through the pre-roll and the first active window, and open it in the quench before the second edge. The tail, C_G and the ramp still run their whole first period (architecture note, section Simulation cost).
     - The bench-only switch across the tank in the quench and settle benches, and their time-point counts in ``make cost``, are planned with the ramp and quench bench. Nothing covers it yet.
   * - 26
     - serious
     - **The DAC range budget named the corner with the lowest I_crit.** Code 31 sized to clear I_crit at ss, 0.70 V, 0 C (114 uA in the feasibility probe) plus three sigma comes to about 132 uA, which is 15% under the 155 uA of ss, 0.70 V, 70 C. The drawn DAC passes its rows, but at the crossing with slow transistors, 70 C and low passives I_crit is 263 uA. Code 31 clears it there by 11%, less than three sigma of the measured 4% gain spread.
     - Code 31 must clear the highest I_crit of the four corners and of the crossing runs, plus three sigma of the measured gain spread (architecture note, section Budgets).
     - The DAC's base went from 19 to 20 units, so code 31 rose by 2% with the step unchanged. The dac bench's crossing runs (``tclsh benches/crossings.tcl -bench dac``, outside CI) were run again on the new layout: the highest I_crit of the four corners and the crossings is now 250.6 uA, with slow transistors, 70 C and low passives, and code 31 clears it by 18.3%, against 13.3% for three sigma of the gain spread that the 30 mismatch samples of the CI run at commit 8873dda gave at code 31 (sro_core design note, section Crossings). This is a hand comparison of bench figures; no check in CI judges it.
   * - 27
     - minor
     - **The instance cap could not be met by the cut that the plan named.** With every finger of the bank's switches deleted, 1,256 instances remain, over the cap of 1,200 before any switch is drawn back. Set-up costs about 95 ms for each switch finger and 26 ms for any other instance. Most of the cost of a time point goes into factoring the VSS resistor network, which the cap does not limit.
     - The cap is 1,600 kit-device instances. The set-up and the cost of a time point that ``make cost`` prints are budgeted as well (architecture note, sections Budgets and Simulation cost).
     - ``make cost``, which exists, counts the instances by device and prints the set-up and the cost of a time point. The bank's switches are now drawn as one upright finger of 95 um per unit (four of 23.75 um for bit 0), and the extracted core has 1,379 instances. The oscillating time point is still over its budget. The figures and the commit they were taken at are in the sro_core design note, section Simulation cost.
   * - 28
     - minor
     - **The behavioural model had no standing current.** At ss, 0.70 V, 70 C the bias branches draw 18 of the 137 uA (13%), and a model of the tail alone leaves them out. That uses two thirds of the 20% allowed for the model's current.
     - The model's supply current includes the standing branches, taken from a DC characterisation of the extracted netlist.
     - The ``model_supply_current`` row of the quench bench, planned with the hand-over.

