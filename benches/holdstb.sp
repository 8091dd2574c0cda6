holdstb: loop gain of the peak-hold detector while it charges, differential Tian probe
.include benches/include/loads.spice

* supply through 1 ohm, enabled, test mode on the straight pair
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1
ven en 0 {vdd}
vtest test 0 {vdd}
vsel1 sel1 0 dc 0
vsel0 sel0 0 dc 0
vphclr phclr 0 dc 0

xbias en nb pb vref ref ref vdd 0 tp_bias
xvcm vref vcm pb en vcm vdd 0 tp_vcmbuf
cwvcm vcm 0 60f

* a 250 mV differential input held at its peak
eoutp outp 0 vol='v(vcm) + 0.125'
eoutn outn 0 vol='v(vcm) - 0.125'

xmux outp outn vcm test sel1 sel0 pt dp dn gp gn atp atn vdd 0 tp_tmux
xhold dp dn test phclr sel1 sel0 nb pt vcm holdp holdn vdd 0 tp_peakhold
cwdp dp 0 10f
cwdn dn 0 10f
cwholdp holdp 0 10f
cwholdn holdn 0 10f
cwpt pt 0 20f
xloadatp atp 0 testload
xloadatn atn 0 testload

* the detector arms on its first large step; here the operating point starts it armed
.nodeset v(xhold.armed)={vdd} v(xhold.armedb)=0

* The hold nodes integrate, so the loop has no operating point of its own. Bleed resistors
* to VCM set one where the steering carries the bleed current; two values put it near
* the middle and near the top of the steering current, where the loop gain is highest.
rbleedp holdp vcm 20k
rbleedn holdn vcm 20k

* probes in the wires from the hold nodes to the replica gates, driven in antiphase
vprobep gp holdp dc 0 ac 0.5
vproben gn holdn dc 0 ac 0.5 180
iprobep 0 gp dc 0 ac 0
iproben 0 gn dc 0 ac 0

.control
set num_threads=1

* bleed 20k, then 50k; each takes a voltage run and a current run
ac dec 40 1e5 2e10
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = 0.5
alter @iproben[acphase] = 180
ac dec 40 1e5 2e10
alter rbleedp = 50k
alter rbleedn = 50k
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = 0.5
ac dec 40 1e5 2e10
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = 0.5
ac dec 40 1e5 2e10

* Middlebrook on the differential mode: voltage ratio from the first run of each pair,
* current ratio from the second
let tv1 = -(ac1.v(holdp) - ac1.v(holdn)) / (ac1.v(gp) - ac1.v(gn))
let fw1 = -(ac2.i(vprobep) - ac2.i(vproben))
let ti1 = -fw1 / (fw1 + 1)
let loop1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let tv2 = -(ac3.v(holdp) - ac3.v(holdn)) / (ac3.v(gp) - ac3.v(gn))
let fw2 = -(ac4.i(vprobep) - ac4.i(vproben))
let ti2 = -fw2 / (fw2 + 1)
let loop2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let db1 = db(loop1)
let ph1 = cph(loop1) * 180 / pi
let db2 = db(loop2)
let ph2 = cph(loop2) * 180 / pi
meas ac ugf1 when db1=0 fall=1
meas ac phu1 find ph1 when db1=0 fall=1
meas ac ugf2 when db2=0 fall=1
meas ac phu2 find ph2 when db2=0 fall=1
let pm1 = 180 + phu1
let pm2 = 180 + phu2
let pm_deg = min(pm1, pm2)
let ugf_mhz = max(ugf1, ugf2) / 1e6
echo "pm_20k_deg = $&pm1"
echo "pm_50k_deg = $&pm2"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
