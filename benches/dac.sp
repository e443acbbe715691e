sro_core critical-current DAC

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0

* COIL
vtap VDD tap 0
lp tap coilp 9.25n
rp coilp TANKP 0.78
ln tap coiln 9.25n
rn coiln TANKN 0.78

* DEVICE UNDER TEST
xdut VDD VSS TANKP TANKN IREF EN QUENCH CG1 CG0 ICRIT4 ICRIT3 ICRIT2 ICRIT1 ICRIT0 BANK6 BANK5 BANK4 BANK3 BANK2 BANK1 BANK0 sro_core

* NOMINAL CRITICAL CURRENT
* The step row is judged against the tt figure of the extracted netlist, which no other corner can
* measure, so it comes from the committed include, with the bank code and resonance of that run.
.include benches/icrit_nominal.inc
vnominal icrit_nominal 0 {icrit_nominal_ua}
vnominal_bank bank_nominal 0 {bank_nominal}
vnominal_mhz bank_nominal_mhz 0 {bank_nominal_mhz}
vmismatch mismatch 0 {mc_mm_switch}

* CALIBRATION
* A code or two off the nearest bank code moves I_crit far less than a DAC step, so the bank is
* placed from two sweeps. The search for I_crit starts at the nominal figure. A mismatch sample,
* which runs at tt, takes the tt run's bank code and I_crit: mismatch moves I_crit by about 0.01%
* (sigma over 30 samples), against the 30% or more by which code 0 and code 31 clear it.
.control
set cal_fast
let dac_guess = @vnominal[dc]
set cal_icrit_guess = "$&dac_guess"
if @vmismatch[dc] > 0
  let dac_bank = @vnominal_bank[dc]
  let dac_mhz = @vnominal_mhz[dc]
  set cal_bank = "$&dac_bank"
  set cal_bank_mhz = "$&dac_mhz"
  set cal_icrit_taken = "$&dac_guess"
end
.endc
.include benches/calibrate.inc

.control
set num_threads=1

* FIGURES
setplot const
let icrit_ua = cal_icrit * 1e6
let below_icrit_pct = (cal_icrit - cal_itap[0]) / cal_icrit * 100
let above_icrit_pct = (cal_itap[cal_dac_codes - 1] - cal_icrit) / cal_icrit * 100
let dac_step = 0
let dac_index = 1
while dac_index < cal_dac_codes
  if abs(cal_itap[dac_index] - cal_itap[dac_index - 1]) > dac_step
    let dac_step = abs(cal_itap[dac_index] - cal_itap[dac_index - 1])
  end
  let dac_index = dac_index + 1
end
let step_pct = dac_step * 1e6 / @vnominal[dc] * 100
let step_own_pct = dac_step / cal_icrit * 100
let code = cal_icrit_code
let code0_ua = cal_itap[0] * 1e6
let code31_ua = cal_itap[cal_dac_codes - 1] * 1e6
let bank_code = cal_code
let bank_mhz = cal_mhz
let conductances = mean(cal_gcode lt 1e8) * length(cal_gcode)
let mismatch = @vmismatch[dc]
let remeasured = cal_remeasured
print below_icrit_pct above_icrit_pct step_pct step_own_pct icrit_ua code code0_ua code31_ua
print bank_code bank_mhz conductances mismatch remeasured
.endc

.end
