vcmstb: loop gain of the common-mode buffer with its load, Tian probe
.include benches/include/loads.spice

* supply through 1 ohm, enabled
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1
ven en 0 {vdd}
vtrig t 0 dc 0
vclamp clamp 0 {vdd}
vclampb clampb 0 dc 0
vrs rs 0 dc 0
vrsb rsb 0 {vdd}
vtest test 0 dc 0

* bias, buffer and the loads on VCM: both filter sides on their clamped shaper outputs,
* the mixer gates and the test mux gates
xbias en nb pb vref ref ref vdd 0 tp_bias
xvcm vref fb pb en vcm vdd 0 tp_vcmbuf
xcore t clamp clampb rs rsb en nb pb vcm outp outn vdd 0 tp_core
xmux outp outn vcm test 0 0 vdd dp dn holdp holdn atp atn vdd 0 tp_tmux
xload outp outn vdd 0 mixquad
cwvcm vcm 0 60f

* Tian probe in the feedback wire: vprobe from vcm (driver) to fb (input), iprobe into fb
vprobe fb vcm dc 0 ac 1
iprobe 0 fb dc 0 ac 0

.control
set num_threads=1
save v(vcm) v(fb) i(vprobe)
ac dec 40 1 10g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 10g

* Middlebrook: voltage ratio from the first run, current ratio from the second
let tv = -ac1.v(vcm) / ac1.v(fb)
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
