sro_core tank resonance
.param bank=0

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
xdut VDD VSS TANKP TANKN VG sro_core

* DIFFERENTIAL PROBE
iprobe TANKN TANKP dc 0 ac 1

.control
set num_threads=1

* Results are made before the first analysis, so they live in the const plot and outlast every sweep.
let target = 403.5
let codes = 1
let code = 0
let best_offset_mhz = 1e3
let best_code = 0
let f_min_mhz = 1e6
let f_max_mhz = 0
let max_step_mhz = 0
let previous_mhz = 0
let g_best_us = 0

op
let i_tail_ua = i(vtap) * 1e6
print i_tail_ua

while code < codes
  alterparam bank = $&code
  reset
* coarse sweep in 2 MHz steps, then a fine one across the step where Im(Z) falls through zero
  ac lin 151 300meg 600meg
  let zi = imag(v(TANKP) - v(TANKN))
  let freq = real(frequency)
  let points = length(zi)
  let f_lo = 0
  let f_hi = 0
  let k = 1
  while k < points
    if zi[k - 1] > 0 and zi[k] <= 0
      let f_lo = freq[k - 1]
      let f_hi = freq[k]
      break
    end
    let k = k + 1
  end
  if f_lo > 0
    ac lin 101 $&f_lo $&f_hi
  else
    ac lin 151 300meg 600meg
  end
  let z = v(TANKP) - v(TANKN)
  let zi = imag(z)
  let yr = real(1 / z)
  let freq = real(frequency)
  let points = length(zi)

* first fall of Im(Z) through zero, interpolated
  let f0 = 0
  let g0 = 0
  let k = 1
  while k < points
    if zi[k - 1] > 0 and zi[k] <= 0
      let frac = zi[k - 1] / (zi[k - 1] - zi[k])
      let f0 = freq[k - 1] + frac * (freq[k] - freq[k - 1])
      let g0 = yr[k - 1] + frac * (yr[k] - yr[k - 1])
      break
    end
    let k = k + 1
  end

* No crossing in the sweep leaves f0 at 0, so the offset prints as 403.5 MHz and fails its row.
  if f0 = 0
    let peak = vecmax(mag(z))
    let k = 0
    while mag(z[k]) < peak
      let k = k + 1
    end
    let g0 = yr[k]
  end

* code bookkeeping
  let f_mhz = f0 / 1e6
  let offset = abs(f_mhz - target)
  if offset < best_offset_mhz
    let best_offset_mhz = offset
    let best_code = code
    let g_best_us = g0 * 1e6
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

* FIGURES
let code = best_code
let g_tank_us = g_best_us
print best_offset_mhz f_min_mhz f_max_mhz max_step_mhz code g_tank_us
.endc

.end
