sro_core power-down current

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0

* COIL
vtap VDD tap 0
lp tap coilp 9.25n
rp coilp TANKP 0.78
ln tap coiln 9.25n
rn coiln TANKN 0.78

* CONTROL
* The chip's reference is powered down with the block, so the IREF source is off. Every bench source
* is counted, the digital drivers too. The codes are all ones, the state with most gates high.
vref_supply iref_supply 0 {vdd}
iref iref_supply IREF 0
ven EN 0 0
vquench QUENCH 0 {vdd}
vcg1 CG1 0 {vdd}
vcg0 CG0 0 {vdd}
vicrit4 ICRIT4 0 {vdd}
vicrit3 ICRIT3 0 {vdd}
vicrit2 ICRIT2 0 {vdd}
vicrit1 ICRIT1 0 {vdd}
vicrit0 ICRIT0 0 {vdd}
vbank6 BANK6 0 {vdd}
vbank5 BANK5 0 {vdd}
vbank4 BANK4 0 {vdd}
vbank3 BANK3 0 {vdd}
vbank2 BANK2 0 {vdd}
vbank1 BANK1 0 {vdd}
vbank0 BANK0 0 {vdd}

* DEVICE UNDER TEST
xdut VDD VSS TANKP TANKN IREF EN QUENCH CG1 CG0 ICRIT4 ICRIT3 ICRIT2 ICRIT1 ICRIT0 BANK6 BANK5 BANK4 BANK3 BANK2 BANK1 BANK0 sro_core

.option klu
.control
set num_threads=1
op
* Each source's delivered current, so that a source sinking current never cancels another's.
let i_na = (abs(i(vdd)) + abs(i(vtap)) + abs(i(vref_supply)) + abs(i(ven)) + abs(i(vquench)) + abs(i(vcg1)) + abs(i(vcg0)) + abs(i(vicrit4)) + abs(i(vicrit3)) + abs(i(vicrit2)) + abs(i(vicrit1)) + abs(i(vicrit0)) + abs(i(vbank6)) + abs(i(vbank5)) + abs(i(vbank4)) + abs(i(vbank3)) + abs(i(vbank2)) + abs(i(vbank1)) + abs(i(vbank0))) * 1e9
let vdd_na = abs(i(vdd)) * 1e9
let tap_na = abs(i(vtap)) * 1e9
print i_na vdd_na tap_na
.endc

.end
