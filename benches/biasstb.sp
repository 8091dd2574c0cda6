biasstb: loop gain of the reference loop in tp_bias with its loads, Tian probe

* supply through 1 ohm, enabled
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1
ven en 0 {vdd}

* bias with the common-mode buffer on VREF and PB, and the wire estimates of the top level
xbias en nb pb vref ref reffb vdd 0 tp_bias
xvcm vref vcm pb en vcm vdd 0 tp_vcmbuf
cwnb nb 0 40f
cwpb pb 0 40f
cwvref vref 0 10f
cwvcm vcm 0 60f

* Tian probe in the loop wire: vprobe from ref (driver) to reffb (input), iprobe into reffb
vprobe reffb ref dc 0 ac 1
iprobe 0 reffb dc 0 ac 0

.control
set num_threads=1
save v(ref) v(reffb) i(vprobe)
ac dec 40 1 10g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 10g

* Middlebrook: voltage ratio from the first run, current ratio from the second
let tv = -ac1.v(ref) / ac1.v(reffb)
let forward = -ac2.i(vprobe)
let ti = -forward / (forward + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac dc_gain_db find loop_db at=10
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_phase when loop_db=0 fall=1
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_ugf
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
