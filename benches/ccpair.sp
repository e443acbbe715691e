Cross-coupled pair transconductance at the critical and end-of-ramp currents
* Both drains sit at VDD and the sources on an ideal tail current, held at AC ground,
* so the AC current in VP is device A's transconductance alone.

.param itail=142u
xdut P N S VSS ccpair_large
vss VSS 0 0
vp P 0 {vdd}
vn N 0 dc {vdd} ac 1
itail S 0 {itail}
cs S 0 1

.control
set num_threads=1

* CRITICAL CURRENT, 142 uA OF TAIL
op
let id_a = -i(vp)
ac lin 1 1k 1k
let gm_id = mag(i(vp)) / op1.id_a
let gm_ms = mag(i(vp)) * 1e3
echo "gm_id = $&gm_id"
echo "gm_ms = $&gm_ms"

* END OF THE RAMP, 335 uA OF TAIL
alter itail dc = 335u
op
let id_end = -i(vp)
ac lin 1 1k 1k
let gm_id_end = mag(i(vp)) / op2.id_end
echo "gm_id_end = $&gm_id_end"
.endc
.end
