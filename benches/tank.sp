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

* TAIL BIAS
* The tail mirrors the diode 48:1 and runs near 60 uA, below I_crit at every corner. Without the bank
* the tank resonates far above the band, where the coil loss is lower, so a tail near 80 uA already
* makes the tank conductance negative at ff.
ibias VDD VG 1.25u
xdiode VG VG VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* DEVICE UNDER TEST
xdut VDD VSS TANKP TANKN VG BANK6 BANK5 BANK4 BANK3 BANK2 BANK1 BANK0 sro_core

* CALIBRATION
.include benches/calibrate.inc

.control
set num_threads=1

* FIGURES
let codes = 128
let code = 0
let best_offset_mhz = 1e3
let best_code = 0
let f_min_mhz = 1e6
let f_max_mhz = 0
let max_step_mhz = 0
let previous_mhz = 0
let g_best_us = 0
let missed = 0

op
let i_tail_ua = i(vtap) * 1e6
print i_tail_ua
setplot const

* EVERY CODE
* Each code is swept just below the resonance of the code before it. The resonance routine falls
* back to the wide sweep when that window holds no crossing.
while code < codes
  let bank_code = code
  source benches/bank.ngs
  let res_guess = previous_mhz * 1e6
  source benches/resonance.ngs
  let f_mhz = res_mhz
  if f_mhz = 0
    let missed = missed + 1
  end

  let offset = abs(f_mhz - cal_target_mhz)
  if offset < best_offset_mhz
    let best_offset_mhz = offset
    let best_code = code
    let g_best_us = res_g * 1e6
  end
  if f_mhz < f_min_mhz
    let f_min_mhz = f_mhz
  end
  if f_mhz > f_max_mhz
    let f_max_mhz = f_mhz
  end
  if code > 0
    let step = abs(f_mhz - previous_mhz)
    if step > max_step_mhz
      let max_step_mhz = step
    end
  end
  let previous_mhz = f_mhz
  let code = code + 1
end

* A code without a crossing may hide the nearest one, so the row then reads the whole 403.5 MHz.
if missed > 0
  let best_offset_mhz = cal_target_mhz
end

let code = best_code
let g_tank_us = g_best_us
print best_offset_mhz f_min_mhz f_max_mhz max_step_mhz code g_tank_us
.endc

.end
