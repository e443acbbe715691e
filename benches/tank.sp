sro_core tank resonance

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

* CALIBRATION
* The tank bench runs at the mid DAC code and needs no critical current.
.control
set cal_no_icrit
.endc
.include benches/calibrate.inc

.control
set num_threads=1

* FIGURES
* The row is the measured distance of the nearest code. The range and the steps are read from the
* resonances that the calibration adds up bit by bit, and the all-on code is measured once to show
* how far that sum strays. The band step is the largest step that touches 402 to 405 MHz.
setplot const
let f_min_mhz = 1e6
let f_max_mhz = 0
let max_step_mhz = 0
let band_step_mhz = 0
let missed = 0
let index = 0
while index < cal_codes
  let f_mhz = cal_predicted[index]
  if f_mhz = 0
    let missed = missed + 1
  end
  if f_mhz < f_min_mhz
    let f_min_mhz = f_mhz
  end
  if f_mhz > f_max_mhz
    let f_max_mhz = f_mhz
  end
  if index > 0
    let step = abs(f_mhz - cal_predicted[index - 1])
    if step > max_step_mhz
      let max_step_mhz = step
    end
    if max(f_mhz, cal_predicted[index - 1]) >= 402
      if min(f_mhz, cal_predicted[index - 1]) <= 405
        if step > band_step_mhz
          let band_step_mhz = step
        end
      end
    end
  end
  let index = index + 1
end

let bank_code = cal_codes - 1
source benches/bank.ngs
let res_guess = cal_predicted[cal_codes - 1] * 1e6
source benches/resonance.ngs
let sum_error_khz = abs(res_mhz - cal_predicted[cal_codes - 1]) * 1e3

* A code without a crossing may hide the nearest one, so the row then reads the whole 403.5 MHz.
let best_offset_mhz = cal_offset_mhz
if missed > 0
  let best_offset_mhz = cal_target_mhz
end

let code = cal_code
let g_tank_us = cal_g * 1e6
print best_offset_mhz f_min_mhz f_max_mhz max_step_mhz band_step_mhz code g_tank_us sum_error_khz
.endc

.end
