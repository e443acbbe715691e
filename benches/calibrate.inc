* BANK DRIVE
* Each source holds one bit of the bank parameter at the supply level. benches/bank.ngs moves them
* with alter, because a reset reparses the whole deck, several seconds on the extracted core.
.param bank=0
vbank0 BANK0 0 {vdd*(floor(bank/1) - 2*floor(bank/2))}
vbank1 BANK1 0 {vdd*(floor(bank/2) - 2*floor(bank/4))}
vbank2 BANK2 0 {vdd*(floor(bank/4) - 2*floor(bank/8))}
vbank3 BANK3 0 {vdd*(floor(bank/8) - 2*floor(bank/16))}
vbank4 BANK4 0 {vdd*(floor(bank/16) - 2*floor(bank/32))}
vbank5 BANK5 0 {vdd*(floor(bank/32) - 2*floor(bank/64))}
vbank6 BANK6 0 {vdd*(floor(bank/64) - 2*floor(bank/128))}
vbank_high bank_high 0 {vdd}

* DIFFERENTIAL PROBE
* Note that the probe's ac 1 drives the tank in every AC analysis of the bench.
iprobe TANKN TANKP dc 0 ac 1

* KLU is several times faster than the sparse solver on the extracted core.
.option klu

.control
* SHARED VECTORS
* Created in the const plot before any analysis, so every later plot reads and updates them.
setplot const
let bank_high = @vbank_high[dc]
let bank_code = 0
let res_guess = 0
let res_mhz = 0
let res_g = 0
let cal_target_mhz = 403.5
let cal_codes = 128
let cal_predicted = vector(128) * 0
let cal_table = vector(128) * 0 - 1

* BIT SWEEPS
* Every analysis of the extracted core costs several seconds whatever its points, so the codes
* are not swept one by one. Each bit is a branch of its own across the tank, so the admittance of
* a code is that of code 0 plus what each of its bits adds alone. Code 0 and the seven one-bit
* codes are swept once from 300 to 520 MHz, and every other code is added up from them.
let bank_code = 0
source benches/bank.ngs
ac lin 89 300e6 520e6
let cal_y = 1 / (v(TANKP) - v(TANKN))
set cal_sweep = $curplot
setplot const
let cal_freq = real({$cal_sweep}.frequency)
let cal_base = {$cal_sweep}.cal_y
destroy $cal_sweep

let cal_bit = 0
while cal_bit < 7
  let bank_code = 2 ^ cal_bit
  source benches/bank.ngs
  ac lin 89 300e6 520e6
  let cal_y = 1 / (v(TANKP) - v(TANKN)) - cal_base
  set cal_sweep = $curplot
  setplot const
  let cal_bit$&cal_bit = {$cal_sweep}.cal_y
  destroy $cal_sweep
  let cal_bit = cal_bit + 1
end

* PREDICTED RESONANCES
* f Im(Y) is a straight line in f squared for a tank of fixed L and C, so the crossing is placed on
* that line. A code whose admittance never crosses zero in the range keeps 0.
let cal_square = cal_freq * cal_freq
let cal_index = 0
while cal_index < cal_codes
  let cal_sum = cal_base
  let cal_rest = cal_index
  let cal_bit = 0
  while cal_bit < 7
    if cal_rest - 2 * floor(cal_rest / 2) > 0
      let cal_sum = cal_sum + cal_bit$&cal_bit
    end
    let cal_rest = floor(cal_rest / 2)
    let cal_bit = cal_bit + 1
  end
  let cal_line = cal_freq * imag(cal_sum)
  let cal_below = cal_line lt 0
  let cal_k = mean(cal_below) * length(cal_below)
  if cal_k > 0
    if cal_k < length(cal_line)
      let cal_j = cal_k - 1
      let cal_frac = cal_line[cal_j] / (cal_line[cal_j] - cal_line[cal_k])
      let cal_predicted[cal_index] = sqrt(cal_square[cal_j] + cal_frac * (cal_square[cal_k] - cal_square[cal_j])) / 1e6
    end
  end
  let cal_index = cal_index + 1
end

* NEAREST CODE
* The predicted nearest code and its neighbours are measured directly, and the best of them is
* taken, so the row never rests on the sum alone.
let cal_guess = -1
let cal_distance = 1e9
let cal_index = 0
while cal_index < cal_codes
  if cal_predicted[cal_index] > 0
    if abs(cal_predicted[cal_index] - cal_target_mhz) < cal_distance
      let cal_guess = cal_index
      let cal_distance = abs(cal_predicted[cal_index] - cal_target_mhz)
    end
  end
  let cal_index = cal_index + 1
end

let cal_code = 0
let cal_mhz = 0
let cal_g = 0
let cal_offset_mhz = 1e9
let cal_candidate = cal_guess - 1
if cal_candidate < 0
  let cal_candidate = 0
end
let cal_last = cal_guess + 1
if cal_last > cal_codes - 1
  let cal_last = cal_codes - 1
end
while cal_candidate <= cal_last
  let bank_code = cal_candidate
  source benches/bank.ngs
  let res_guess = cal_predicted[cal_candidate] * 1e6
  source benches/resonance.ngs
  let cal_table[cal_candidate] = res_mhz
  if abs(res_mhz - cal_target_mhz) < cal_offset_mhz
    let cal_code = cal_candidate
    let cal_mhz = res_mhz
    let cal_g = res_g
    let cal_offset_mhz = abs(res_mhz - cal_target_mhz)
  end
  let cal_candidate = cal_candidate + 1
end

let bank_code = cal_code
source benches/bank.ngs
.endc
