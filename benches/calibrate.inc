* BANK DRIVE
* Each source holds one bit of the bank parameter at the supply level. benches/bank.ngs moves them
* with alter, because a reset reparses the whole deck, about 0.5 s on the extracted core.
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

* The sparse solver spends about 0.5 s on each AC operating point of the extracted core, KLU 0.1 s.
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
let cal_table = vector(128) * 0 - 1

* BINARY SEARCH
* The resonance falls as the code rises. A code without a crossing reads 0 MHz, so the search
* moves towards lower codes.
let cal_low = 0
let cal_high = 127
while cal_high - cal_low > 1
  let bank_code = floor((cal_low + cal_high) / 2)
  source benches/bank.ngs
  let res_guess = 0
  source benches/resonance.ngs
  let cal_table[bank_code] = res_mhz
  if res_mhz > cal_target_mhz
    let cal_low = bank_code
  else
    let cal_high = bank_code
  end
end

* NEAREST CODE
* The neighbours of the final bracket are measured as well, to catch a bank that is not monotonic.
let cal_code = cal_low
let cal_mhz = 0
let cal_offset_mhz = 1e9
let cal_candidate = cal_low - 1
if cal_candidate < 0
  let cal_candidate = 0
end
let cal_last = cal_high + 1
if cal_last > 127
  let cal_last = 127
end
while cal_candidate <= cal_last
  if cal_table[cal_candidate] < 0
    let bank_code = cal_candidate
    source benches/bank.ngs
    let res_guess = 0
    source benches/resonance.ngs
    let cal_table[cal_candidate] = res_mhz
  end
  let cal_distance = abs(cal_table[cal_candidate] - cal_target_mhz)
  if cal_distance < cal_offset_mhz
    let cal_code = cal_candidate
    let cal_mhz = cal_table[cal_candidate]
    let cal_offset_mhz = cal_distance
  end
  let cal_candidate = cal_candidate + 1
end

let bank_code = cal_code
source benches/bank.ngs
.endc
