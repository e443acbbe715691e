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

* DAC DRIVE
* One index voltage, decoded into the five bits, so that a single DC sweep visits every code. The
* index is Gray coded, so a step of the sweep switches one DAC group: a step that switched several
* at once now and then threw the Newton iteration off. The quarter keeps floor() clear of its
* steps. benches/icrit.ngs sets a code by its index. Index 31 drives code 16, the mid code, at
* which the bank is placed.
vicrit icrit_index 0 31.25
bicrit0 ICRIT0 0 V = vdd * abs(floor(v(icrit_index)) - 2*floor(v(icrit_index)/2) - floor(v(icrit_index)/2) + 2*floor(v(icrit_index)/4))
bicrit1 ICRIT1 0 V = vdd * abs(floor(v(icrit_index)/2) - 2*floor(v(icrit_index)/4) - floor(v(icrit_index)/4) + 2*floor(v(icrit_index)/8))
bicrit2 ICRIT2 0 V = vdd * abs(floor(v(icrit_index)/4) - 2*floor(v(icrit_index)/8) - floor(v(icrit_index)/8) + 2*floor(v(icrit_index)/16))
bicrit3 ICRIT3 0 V = vdd * abs(floor(v(icrit_index)/8) - 2*floor(v(icrit_index)/16) - floor(v(icrit_index)/16) + 2*floor(v(icrit_index)/32))
bicrit4 ICRIT4 0 V = vdd * (floor(v(icrit_index)/16) - 2*floor(v(icrit_index)/32))

* REFERENCE AND CONTROL
* IREF comes from a supply of its own, so that its current is never counted as the block's.
* C_G is at its nominal code, 3.
vref_supply iref_supply 0 {vdd}
iref iref_supply IREF 1u
ven EN 0 {vdd}
vquench QUENCH 0 0
vcg1 CG1 0 {vdd}
vcg0 CG0 0 {vdd}

* DIFFERENTIAL PROBE
* Note that the probe's ac 1 drives the tank in every AC analysis of the bench.
iprobe TANKN TANKP dc 0 ac 1

* KLU is several times faster than the sparse solver on the extracted core. Its pivots fail now and
* then on a node of the bank's bias-resistor chains, and the DC sweep then diverges, so every node
* gets 100 Gohm to ground, which moves the tap current by 0.02%.
.option klu rshunt=1e11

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
let cal_dac_codes = 32
let cal_itap = vector(32) * 0
let cal_gcode = vector(32) * 0 + 1e9
let cal_icrit = 0
let cal_icrit_code = 0
let cal_remeasured = 0
let crit_code = 0

* TAP CURRENTS
* The first analysis of a run skips the device set-up that every later one repeats (several
* seconds on the extracted core), so the 32-point sweep goes first. The tap current is the tail's.
* A source switch that opens leaves its node nearly floating, and at the default reltol the sweep
* takes a point before that node has settled, half a step off. The sweep alone runs tighter, and
* with gmin at 1e-10: at 1e-12 a Newton step now and then throws a node of the extracted VDD mesh,
* whose resistors reach 1e15 ohm, far enough to overflow the kit's poly resistor model, and ngspice
* reports an error although the sweep recovers. The larger gmin moves code 0 by under 0.1%. A bench
* that needs no critical current skips the sweep.
if $?cal_no_icrit
else
  let cal_kcl_limit = 0.5e-6
  let cal_vg_floor = -0.1
  option reltol=1e-5 gmin=1e-10
  dc vicrit 0.25 31.25 1
  option reltol=1e-3 gmin=1e-12
  source benches/balance.ngs
  let cal_sweep_itap = i(vtap)
  set cal_sweep = $curplot
  setplot const
  let cal_swept = {$cal_sweep}.cal_sweep_itap
  let cal_swept_kcl = {$cal_sweep}.balance_a
  let cal_swept_vg = {$cal_sweep}.balance_vg
  destroy $cal_sweep

* FALSE SOLUTIONS
* Now and then ngspice stops a sweep point on a state that breaks Kirchhoff's current law: the
* sources to ground deliver milliamperes that go nowhere. At tt, dac mismatch sample 30 ran from
* code 12 into VG, T and the divider near -0.9 V with the tail off, while 2.96 mA came out of
* VSS (signoff's spice set-up, commit 1fee9cf). Which points do so differs from run to run. On
* a true solution the sources add up to what rshunt takes to ground, 0.11 uA on the extracted
* core, so a point whose sources miss by more than cal_kcl_limit (0.5 uA) is measured again: first
* by a sweep run downwards from code 31, then by an operating point of its own. A point that is
* still off after both stops the run with an ngspice error. A real fault, a dead DAC group, keeps
* the law and its value, and fails its row. An analysis starts from the solution that the one
* before it left, so a reset (which keeps a mismatch sample's draw) comes before each of them.
* A false state can also keep the law: on dac mismatch sample 10 at tt (CI at commit f3e1e24)
* the sweep's cold first point, and an operating point alone, held VG at -0.79 V with the tail
* off. VG below cal_vg_floor (-0.1 V) marks a point false as well; the downward sweep, which
* reaches code 0 from code 1, put that point right.
  let cal_false = ((abs(cal_swept_kcl) gt cal_kcl_limit) + (cal_swept_vg lt cal_vg_floor)) gt 0
  if vecmax(cal_false) gt 0
    echo calibrate.inc: reset before the downward sweep
    reset
    option reltol=1e-5 gmin=1e-10
    dc vicrit 31.25 0.25 -1
    option reltol=1e-3 gmin=1e-12
    source benches/balance.ngs
    let cal_sweep_back = i(vtap)
    set cal_sweep = $curplot
    setplot const
    let cal_swept_back = {$cal_sweep}.cal_sweep_back
    let cal_swept_back_kcl = {$cal_sweep}.balance_a
    let cal_swept_back_vg = {$cal_sweep}.balance_vg
    destroy $cal_sweep
    let crit_index = 0
    while crit_index < cal_dac_codes
      let crit_back = cal_dac_codes - 1 - crit_index
      if cal_false[crit_index] and (abs(cal_swept_back_kcl[crit_back]) le cal_kcl_limit) and (cal_swept_back_vg[crit_back] ge cal_vg_floor)
        let cal_swept[crit_index] = cal_swept_back[crit_back]
        let cal_false[crit_index] = 0
        let cal_remeasured = cal_remeasured + 1
      end
      let crit_index = crit_index + 1
    end
  end
  let crit_index = 0
  while crit_index < cal_dac_codes
    if cal_false[crit_index]
      let crit_level = crit_index + 0.25
      echo calibrate.inc: reset before sweep index $&crit_index alone
      reset
      alter vicrit dc = $&crit_level
      option gmin=1e-10
      op
      option gmin=1e-12
      source benches/balance.ngs
      let crit_current = i(vtap)
      set crit_plot = $curplot
      setplot const
      let crit_kcl = {$crit_plot}.balance_a
      let crit_vg = {$crit_plot}.balance_vg
      if (abs(crit_kcl) le cal_kcl_limit) and (crit_vg ge cal_vg_floor)
        let cal_swept[crit_index] = {$crit_plot}.crit_current
        let cal_false[crit_index] = 0
        let cal_remeasured = cal_remeasured + 1
      else
        echo calibrate.inc: sweep index $&crit_index is a false state in both sweeps and alone
      end
      destroy $crit_plot
    end
    let crit_index = crit_index + 1
  end
  if vecmax(cal_false) gt 0
    let cal_stopped = cal_false_solution_remains
  end
  alter vicrit dc = 31.25
  let crit_index = 0
  while crit_index < cal_dac_codes
    let crit_gray = 0
    let crit_bit = 0
    while crit_bit < 5
      let crit_here = floor(crit_index / 2 ^ crit_bit) - 2 * floor(crit_index / 2 ^ (crit_bit + 1))
      let crit_next = floor(crit_index / 2 ^ (crit_bit + 1)) - 2 * floor(crit_index / 2 ^ (crit_bit + 2))
      let crit_gray = crit_gray + abs(crit_here - crit_next) * 2 ^ crit_bit
      let crit_bit = crit_bit + 1
    end
    let cal_itap[crit_gray] = cal_swept[crit_index]
    let crit_index = crit_index + 1
  end

* OUTLYING STEPS
* A false state can also keep the current law to within a microampere: on the same sample, in
* another run, sweep indices 24 to 28 read 25% low with the sources 1.4 uA off. Both codes of
* every step that differs from the mean step by more than the mean step are measured again by an
* operating point of their own after a reset, and the passes repeat while they find a code not
* yet measured so, at most four times. A real fault keeps its value there and fails its row.
  let cal_alone = vector(32) * 0
  let crit_pass = 0
  let crit_found = 1
  while crit_found gt 0
    let crit_found = 0
    let crit_mean = (cal_itap[cal_dac_codes - 1] - cal_itap[0]) / (cal_dac_codes - 1)
    let crit_code = 0
    while crit_code < cal_dac_codes
      let crit_out = 0
      if crit_code > 0
        let crit_out = abs(cal_itap[crit_code] - cal_itap[crit_code - 1] - crit_mean) gt abs(crit_mean)
      end
      if crit_code < cal_dac_codes - 1
        let crit_out = crit_out + (abs(cal_itap[crit_code + 1] - cal_itap[crit_code] - crit_mean) gt abs(crit_mean))
      end
      if (crit_out gt 0) and (cal_alone[crit_code] eq 0)
        echo calibrate.inc: reset before code $&crit_code alone
        reset
        source benches/icrit.ngs
        option gmin=1e-10
        op
        option gmin=1e-12
        source benches/balance.ngs
        let crit_current = i(vtap)
        set crit_plot = $curplot
        setplot const
        let cal_itap[crit_code] = {$crit_plot}.crit_current
        let crit_kcl = {$crit_plot}.balance_a
        let crit_vg = {$crit_plot}.balance_vg
        if (abs(crit_kcl) gt cal_kcl_limit) or (crit_vg lt cal_vg_floor)
          echo calibrate.inc: code $&crit_code, measured again alone, is a false state
          let cal_stopped = cal_false_solution_remains
        end
        destroy $crit_plot
        let cal_alone[crit_code] = 1
        let crit_found = 1
        let cal_remeasured = cal_remeasured + 1
      end
      let crit_code = crit_code + 1
    end
    let crit_pass = crit_pass + 1
    if crit_pass ge 4
      let crit_found = 0
    end
  end
  if cal_remeasured > 0
    let crit_code = 16
    source benches/icrit.ngs
  end
end

* BANK
* A bench that sets cal_bank (and cal_bank_mhz) runs at that code without a search.
if $?cal_bank
  let cal_code = $cal_bank
  let cal_mhz = $cal_bank_mhz
  let cal_g = 0
  let cal_offset_mhz = abs(cal_mhz - cal_target_mhz)
else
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

* A bench that sets cal_fast sweeps the all-on code only and shares its admittance among the bits
* by weight. Its nearest code may then be a code or two off, which moves a critical current by far
* less than one DAC step.
  if $?cal_fast
    let bank_code = cal_codes - 1
    source benches/bank.ngs
    ac lin 89 300e6 520e6
    let cal_y = 1 / (v(TANKP) - v(TANKN)) - cal_base
    set cal_sweep = $curplot
    setplot const
    let cal_all = {$cal_sweep}.cal_y
    destroy $cal_sweep
    let cal_bit = 0
    while cal_bit < 7
      let cal_bit$&cal_bit = cal_all * 2 ^ cal_bit / (cal_codes - 1)
      let cal_bit = cal_bit + 1
    end
  else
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
  if $?cal_fast
    if cal_guess >= 0
      let cal_code = cal_guess
      let cal_mhz = cal_predicted[cal_guess]
      let cal_offset_mhz = cal_distance
    end
  else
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
  end
end

let bank_code = cal_code
source benches/bank.ngs

* CRITICAL CURRENT
* G = Re(1/Z) at resonance falls through zero as the tail current rises. A bench that sets
* cal_icrit_guess (uA) has the two codes around that current measured first; otherwise, or when
* they do not bracket the crossing, both end codes are. A bracket is then narrowed on the tap
* current: the line through its ends names a code, which is measured with its neighbour towards
* the crossing, and a bracket that shrinks by less than half is halved next time. I_crit lies on
* the line through the two codes around the sign change. When G keeps its sign over the whole DAC,
* that line is taken through the two codes at the end where |G| is least and extrapolated, so a
* DAC that misses I_crit still gives a figure, and a negative span. A bench that sets cal_no_icrit
* skips this, and one that sets cal_icrit_taken (uA) takes that figure as I_crit.
if $?cal_no_icrit
else
  if $?cal_icrit_taken
    let cal_icrit = $cal_icrit_taken * 1e-6
  else
    if $?cal_icrit_guess
      let crit_aim = $cal_icrit_guess * 1e-6
      let crit_code = 0
      let crit_index = 0
      while crit_index < cal_dac_codes - 1
        if cal_itap[crit_index] <= crit_aim
          let crit_code = crit_index
        end
        let crit_index = crit_index + 1
      end
      source benches/conductance.ngs
      let crit_code = crit_code + 1
      source benches/conductance.ngs
      source benches/bracket.ngs
    else
      let crit_low = -1
    end
    if crit_low < 0
      let crit_code = 0
      source benches/conductance.ngs
      let crit_code = cal_dac_codes - 1
      source benches/conductance.ngs
      source benches/bracket.ngs
    end
    if crit_low < 0
      if abs(cal_gcode[0]) < abs(cal_gcode[cal_dac_codes - 1])
        let crit_low = 0
      else
        let crit_low = cal_dac_codes - 2
      end
      let crit_high = crit_low + 1
      let crit_code = crit_low
      source benches/conductance.ngs
      let crit_code = crit_high
      source benches/conductance.ngs
    end

    let crit_halve = 0
    let crit_passes = 0
    while crit_high - crit_low > 1 and crit_passes < 10
      let crit_width = crit_high - crit_low
      if crit_halve
        let crit_code = floor((crit_low + crit_high) / 2)
      else
        let crit_g1 = cal_gcode[crit_low]
        let crit_g2 = cal_gcode[crit_high]
        let crit_aim = cal_itap[crit_low] + (cal_itap[crit_high] - cal_itap[crit_low]) * crit_g1 / (crit_g1 - crit_g2)
        let crit_code = crit_low + 1
        let crit_index = crit_low + 1
        while crit_index < crit_high
          if cal_itap[crit_index] <= crit_aim
            let crit_code = crit_index
          end
          let crit_index = crit_index + 1
        end
      end
      source benches/conductance.ngs
      if (cal_gcode[crit_code] > 0) eq (cal_gcode[crit_low] > 0)
        if crit_code + 1 < crit_high
          let crit_code = crit_code + 1
          source benches/conductance.ngs
        end
      else
        if crit_code - 1 > crit_low
          let crit_code = crit_code - 1
          source benches/conductance.ngs
        end
      end
      let crit_outer_low = crit_low
      let crit_outer_high = crit_high
      source benches/bracket.ngs
      if crit_low < crit_outer_low or crit_high > crit_outer_high or crit_low < 0
        let crit_low = crit_outer_low
        let crit_high = crit_outer_high
        let crit_passes = 10
      end
      let crit_halve = (crit_high - crit_low) gt (crit_width / 2)
      let crit_passes = crit_passes + 1
    end

    let crit_g1 = cal_gcode[crit_low]
    let crit_g2 = cal_gcode[crit_high]
    let crit_i1 = cal_itap[crit_low]
    let crit_i2 = cal_itap[crit_high]
    if crit_g1 = crit_g2
      if crit_g1 > 0
        let cal_icrit = 1
      else
        let cal_icrit = 1e-12
      end
    else
      let cal_icrit = crit_i1 + (crit_i2 - crit_i1) * crit_g1 / (crit_g1 - crit_g2)
    end

  end

* CALIBRATED CODE
* The highest code whose tap current lies below I_crit, or code 0 when none does.
  let cal_icrit_code = 0
  let crit_index = 0
  while crit_index < cal_dac_codes
    if cal_itap[crit_index] < cal_icrit
      let cal_icrit_code = crit_index
    end
    let crit_index = crit_index + 1
  end
  let crit_code = cal_icrit_code
  source benches/icrit.ngs
end
.endc
