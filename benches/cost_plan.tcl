# Analyses of one sign-off run of sro_core, bench by bench, read by benches/cost.tcl. Every count
# but runs is per run. Runs are corners times samples, after the locked limits with four corners:
# a row without a corners list runs at all four. No [[fault]] is entered yet, so no row re-runs.

# TANK
# Eight 89-point bank sweeps, the three codes around the predicted one and the all-on code, each
# one 6-point AC when its narrow window holds the crossing (three when it does not).
row tank runs 3 setups 1 dc 0 ac 12 tran 0 quiet 0 oscillating 0 \
    note "AC count assumes every resonance search finds its crossing in the narrow window"

# DAC
# The 32-point tap-current sweep, two bank sweeps (cal_fast), the codes around the predicted
# one and the conductance at five or six ICRIT codes: eight AC analyses in the sign-off run of
# commit 077bcfb. A false sweep point adds a reset and a sweep or an operating point.
row dac runs 3 setups 1 dc 32 ac 8 tran 0 quiet 0 oscillating 0 \
    note "no reset assumed; the last run's markers show how many there were"

# Mismatch samples take the tt bank code and I_crit, so only the sweep runs.
row dac_mismatch bench dac runs 30 setups 1 dc 32 ac 0 tran 0 quiet 0 oscillating 0 \
    note "30 samples at tt; no reset assumed"

# POWERDOWN
row powerdown runs 1 setups 1 dc 1 ac 0 tran 0 quiet 0 oscillating 0

# SETTLE
# Calibrated as the dac bench, then 2,420 ns of transient with steps of at most 1 ns: 2,576 to
# 2,638 points and eight or nine AC analyses in the sign-off run of commit 077bcfb. The tank
# does not grow below I_crit, so every point is quiet.
row settle runs 4 setups 1 dc 32 ac 9 tran 1 quiet 2640 oscillating 0

# QUENCH
# Planned. Calibrated as settle, then a 20 ns quenched pre-roll, one 1 us period with the tank
# held and the 550 ns rest of the last quench, at the 1.1 points a nanosecond that settle takes.
# The 400 ns active window and about 50 ns of decay after its quench edge oscillate: 182 cycles
# of the 403.5 MHz carrier at about 40 points a cycle.
row quench runs 3 setups 1 dc 32 ac 9 tran 1 quiet 1800 cycles 182 points_per_cycle 40 \
    note "planned bench; quiet points and 40 points a carrier cycle are estimates"
