sro_core quench-edge settling

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0

* COIL
vtap VDD tap 0
lp tap coilp 9.25n
rp coilp TANKP 0.78
ln tap coiln 9.25n
rn coiln TANKN 0.78

* QUENCH AND C_G SEQUENCE
* Quenched from t = 0, then three edges a period apart. C_G is at its nominal code for the first
* two, and the row is judged at the second, after a whole period and the shortest quench. CG goes
* to 0 during the second quench, and the third edge gives the settling without C_G. The core has
* no ramp yet. The calibration runs with QUENCH at 0, because quench_on holds the waveform off
* until the transient.
.include benches/operating.inc
.param edge_ns = 20
.param cg_off_ns = {edge_ns + period_ns + t_on_ns + 200}
vquench_on quench_on 0 0
vwave quench_wave 0 pwl(0 {vdd} {edge_ns*1n} {vdd} {edge_ns*1n + 0.2n} 0
+ {(edge_ns + t_on_ns)*1n} 0 {(edge_ns + t_on_ns)*1n + 0.2n} {vdd}
+ {(edge_ns + period_ns)*1n} {vdd} {(edge_ns + period_ns)*1n + 0.2n} 0
+ {(edge_ns + period_ns + t_on_ns)*1n} 0 {(edge_ns + period_ns + t_on_ns)*1n + 0.2n} {vdd}
+ {(edge_ns + 2*period_ns)*1n} {vdd} {(edge_ns + 2*period_ns)*1n + 0.2n} 0)
bquench QUENCH_RUN 0 V = v(quench_wave) * v(quench_on)
vcg_run1 CG1_RUN 0 pwl(0 {vdd} {cg_off_ns*1n} {vdd} {cg_off_ns*1n + 5n} 0)
vcg_run0 CG0_RUN 0 pwl(0 {vdd} {cg_off_ns*1n} {vdd} {cg_off_ns*1n + 5n} 0)

* DEVICE UNDER TEST
xdut VDD VSS TANKP TANKN IREF EN QUENCH_RUN CG1_RUN CG0_RUN ICRIT4 ICRIT3 ICRIT2 ICRIT1 ICRIT0 BANK6 BANK5 BANK4 BANK3 BANK2 BANK1 BANK0 sro_core
vedge edge 0 {edge_ns}
vperiod period 0 {period_ns}
vton t_on 0 {t_on_ns}

* CALIBRATION
* Bank code and I_crit of this corner, and the DAC left at the calibrated code. As in the dac
* bench, the bank is placed from two sweeps and the search for I_crit starts at the nominal figure.
.include benches/icrit_nominal.inc
vnominal icrit_nominal 0 {icrit_nominal_ua}
.control
set cal_fast
let settle_guess = @vnominal[dc]
set cal_icrit_guess = "$&settle_guess"
.endc
.include benches/calibrate.inc

.control
set num_threads=1

* TRANSIENT
* The 0.1 ns step sets the grid on which the 5 ns average is taken. Steps of up to 1 ns follow
* the tail, which moves over nanoseconds; the extracted core costs about 0.17 s a step. At the
* default gmin of 1e-12 the schematic stopped with a time step too small where CG falls.
setplot const
let settle_ref_ua = cal_icrit * 1e6
let settle_edge = (@vedge[dc] + @vperiod[dc]) * 1e-9
let settle_end = settle_edge + @vton[dc] * 1e-9
let settle_stop = (@vedge[dc] + 2 * @vperiod[dc] + @vton[dc]) * 1e-9
alter vquench_on dc = 1
option gmin=1e-10
tran 0.1n $&settle_stop 0 1n
set settle_tran = $curplot
let settle_ua = i(vtap) * 1e6

* SECOND EDGE, C_G AT ITS CODE
source benches/settle.ngs
setplot const
let t_settle_ns = settle_ns

* THIRD EDGE, CG = 0
setplot $settle_tran
let const.settle_edge = const.settle_edge + @vperiod[dc] * 1e-9
let const.settle_end = const.settle_end + @vperiod[dc] * 1e-9
source benches/settle.ngs
setplot const
let t_settle_nocg_ns = settle_ns
let icrit_ua = cal_icrit * 1e6
let code = cal_icrit_code
let bank_code = cal_code
print t_settle_ns t_settle_nocg_ns settle_window_ns icrit_ua code bank_code
.endc

.end
