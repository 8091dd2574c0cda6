jitter: trigger-to-pulse jitter of the pulse path, an estimate from .noise
.include benches/include/loads.spice

* ngspice has no periodic noise analysis and its devices are silent in transient, so this figure
* is an estimate from .noise. Each stage is held at its switching point, its output noise is
* integrated from 1/(2 pi t) to 10 GHz, where t is the 10% to 90% time of the same node in a
* transient, and divided by the slope of that node at the switching level. Noise slower than one
* edge never meets the full static gain of the stage, which is why the band starts there. The
* stages are summed in quadrature, which counts the bias noise shared by PU and PD twice.
* The shaper stages are held at their switching points on tp_shaper's schematic, because the
* drawn core cannot be held there through its filter capacitors; their slopes come from a pulse
* of the drawn core.
* KLU breaks .noise, so the default solver is used.
.option sparse

* every tp_trigen runs at width code 3 (W0 and W1 high)
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1
ven en 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* input buffer, TRIG held at the threshold through its 50 ohm source
xbiasa en nba pba vrefa refa refa vdd 0 tp_bias
vtriga triga_src 0 dc 0 ac 1 pwl(0 0 200n {vdd})
rtriga triga_src triga 50
xa triga high high low en nba pba ta edgea vdd 0 tp_trigen
evcma vcma 0 vdd 0 0.3333
xsa ta low high en nba pba vcma pua pda vdd 0 tp_shaper

* reset detector, T held at the threshold of the latch reset
xbiasb en nbb pbb vrefb refb refb vdd 0 tp_bias
vtb tb 0 dc 0 ac 1 pwl(0 0 200n {vdd})
xb low high high low en nbb pbb tb edgeb vdd 0 tp_trigen

* starved charge of T, latch set and T held near mid ramp through a noiseless 10 ohm
xbiasc en nbc pbc vrefc refc refc vdd 0 tp_bias
vtc tc_src 0 dc 0.5 ac 1
rtc tc tc_src 10 noisy=0
xc low high high low en nbc pbc tc edgec vdd 0 tp_trigen
.nodeset v(xc.q)={vdd} v(xc.q_b)=0 v(xc.q_n)=0

* shaper outputs into noiseless 1.37k loads to their rest level, which stand for the filter
* resistors above the pulse rate
xbiasd en nbd pbd vrefd refd refd vdd 0 tp_bias
evcmd vcmd 0 vdd 0 0.3333
vtd td 0 dc 0 ac 1 pwl(0 0 200n {vdd})
xd td low high en nbd pbd vcmd pud pdd vdd 0 tp_shaper
rpud pud vcmd 1.37k noisy=0
rpdd pdd vcmd 1.37k noisy=0

* dc block on its resting shaper, clamps and reset pair open
xbiase en nbe pbe vrefe refe refe vdd 0 tp_bias
xvcme vrefe vcme pbe en vcme vdd 0 tp_vcmbuf
xe low low high low high en nbe pbe vcme outpe outne vdd 0 tp_core
xloade outpe outne vdd 0 mixquad

* one pulse for the slopes, clamps and reset pair open
xbiasf en nbf pbf vreff reff reff vdd 0 tp_bias
xvcmf vreff vcmf pbf en vcmf vdd 0 tp_vcmbuf
vtrigf trigf_src 0 pulse(0 {vdd} 2n 100p 100p 4n 20n)
rtrigf trigf_src trigf 50
xf trigf high high low en nbf pbf tf edgef vdd 0 tp_trigen
xcf tf low high low high en nbf pbf vcmf outpf outnf vdd 0 tp_core
xloadf outpf outnf vdd 0 mixquad

* poly noise check, one filter resistor on 1 pF against a plain resistor on 1 pF (kT/C both)
xrcheck check_top 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.74 mult=1
ccheck check_top 0 1p
rreference reference_top 0 1.37k
creference reference_top 0 1p

.control
set num_threads=1
op
let supply = v(high)
let half_supply = supply / 2
let rest = v(vcmd)
set rest = $&rest
set supply = $&supply
set half_supply = $&half_supply

* switching points from slow ramps of the held sources, which are cheaper than dc sweeps of
* the whole deck
tran 100p 200n 0 200p
meas tran trig_threshold find v(triga) when v(xa.trig_b)=$half_supply rise=1
meas tran reset_threshold find v(tb) when v(xb.reset_n)=$half_supply fall=1
meas tran pd_low min v(pdd)
meas tran pu_high max v(pud)
let pd_half = ($rest + pd_low) / 2
let pu_half = ($rest + pu_high) / 2
meas tran pd_threshold find v(td) when v(pdd)=$&pd_half fall=1
meas tran pu_threshold find v(td) when v(pud)=$&pu_half rise=1
set trig_threshold = $&trig_threshold
set reset_threshold = $&reset_threshold
set pd_threshold = $&pd_threshold
set pu_threshold = $&pu_threshold

* slopes at the same levels
tran 2p 8n 0 5p
let vdiff = v(outpf) - v(outnf)
let rate_buffer = deriv(v(xf.trig_b))
let rate_reset = deriv(v(xf.reset_n))
let rate_pu = deriv(v(xcf.pu))
let rate_pd = deriv(v(xcf.pd))
let rate_diff = deriv(vdiff)
meas tran slope_buffer find rate_buffer when v(xf.trig_b)=$half_supply rise=1
meas tran slope_reset find rate_reset when v(xf.reset_n)=$half_supply fall=1
meas tran set_time when v(xf.q_n)=$half_supply fall=1
meas tran reset_time when v(tf)=$reset_threshold rise=1
meas tran pu_base find v(xcf.pu) at=1.9n
meas tran pd_base find v(xcf.pd) at=1.9n
meas tran pu_peak max v(xcf.pu) from=2n to=6n
meas tran pd_dip min v(xcf.pd) from=2n to=6n
let pu_mid = (pu_base + pu_peak) / 2
let pd_mid = (pd_base + pd_dip) / 2
meas tran slope_pu find rate_pu when v(xcf.pu)=$&pu_mid rise=1
meas tran slope_pd find rate_pd when v(xcf.pd)=$&pd_mid fall=1
meas tran diff_base find vdiff at=1.9n
meas tran diff_peak max vdiff from=2n to=6n
let diff_mid = (diff_base + diff_peak) / 2
meas tran slope_diff find rate_diff when vdiff=$&diff_mid rise=1
let ramp_time = reset_time - set_time
let low_buffer = $supply * 0.1
let high_buffer = $supply * 0.9
meas tran buffer_start when v(xf.trig_b)=$&low_buffer rise=1
meas tran buffer_stop when v(xf.trig_b)=$&high_buffer rise=1
* the latch reset is ratioed and need not reach 10% of the supply, so its own swing sets the band
meas tran reset_high max v(xf.reset_n) from=0 to=1.9n
meas tran reset_floor min v(xf.reset_n) from=2n to=8n
let reset_top = reset_high - (reset_high - reset_floor) * 0.1
let reset_bottom = reset_floor + (reset_high - reset_floor) * 0.1
meas tran reset_start when v(xf.reset_n)=$&reset_top fall=1
meas tran reset_stop when v(xf.reset_n)=$&reset_bottom fall=1
let pu_low = pu_base + (pu_peak - pu_base) * 0.1
let pu_top = pu_base + (pu_peak - pu_base) * 0.9
meas tran pu_start when v(xcf.pu)=$&pu_low rise=1
meas tran pu_stop when v(xcf.pu)=$&pu_top rise=1
let pd_top = pd_base - (pd_base - pd_dip) * 0.1
let pd_low = pd_base - (pd_base - pd_dip) * 0.9
meas tran pd_start when v(xcf.pd)=$&pd_top fall=1
meas tran pd_stop when v(xcf.pd)=$&pd_low fall=1
let diff_low = diff_base + (diff_peak - diff_base) * 0.1
let diff_top = diff_base + (diff_peak - diff_base) * 0.9
meas tran diff_start when vdiff=$&diff_low rise=1
meas tran diff_stop when vdiff=$&diff_top rise=1
let band_buffer = 1 / (2 * pi * (buffer_stop - buffer_start))
let band_reset = 1 / (2 * pi * (reset_stop - reset_start))
let band_pu = 1 / (2 * pi * (pu_stop - pu_start))
let band_pd = 1 / (2 * pi * (pd_stop - pd_start))
let band_diff = 1 / (2 * pi * (diff_stop - diff_start))
let band_ramp = 1 / (2 * pi * ramp_time)
set band_buffer = $&band_buffer
set band_reset = $&band_reset
set band_pu = $&band_pu
set band_pd = $&band_pd
set band_diff = $&band_diff
set band_ramp = $&band_ramp
set slope_buffer = $&slope_buffer
set slope_reset = $&slope_reset
set ramp_time = $&ramp_time
set slope_pu = $&slope_pu
set slope_pd = $&slope_pd
set slope_diff = $&slope_diff

* stage noise
alter vtriga dc = $trig_threshold
alter vtb dc = $reset_threshold
alter vtd dc = $pd_threshold
noise v(xa.trig_b) vtriga dec 20 $band_buffer 10g
set noise_buffer = $&onoise_total
noise v(xb.reset_n) vtb dec 20 $band_reset 10g
set noise_reset = $&onoise_total
noise v(pdd) vtd dec 20 $band_pd 10g
set noise_pd = $&onoise_total
noise v(outpe, outne) vtd dec 20 $band_diff 10g
set noise_dcblock = $&onoise_total
noise v(check_top) vtd dec 20 1meg 10g
set poly_noise = $&onoise_total
noise v(reference_top) vtd dec 20 1meg 10g
set reference_noise = $&onoise_total
alter vtd dc = $pu_threshold
noise v(pud) vtd dec 20 $band_pu 10g
set noise_pu = $&onoise_total

* The charge current is taken as white over the ramp, so its charge error grows with the root
* of the ramp time. Its mean density above 1/(2 pi t) of the ramp is read through the 10 ohm hold.
op
let charge_current = abs(i(vtc))
set charge_current = $&charge_current
noise v(tc) vtc dec 20 $band_ramp 10g
let current_density = onoise_total^2 / (100 * (1e10 - $band_ramp))
set current_density = $&current_density

let jitter_buffer_ps = $noise_buffer / abs($slope_buffer) * 1e12
let jitter_latch_ps = $noise_reset / abs($slope_reset) * 1e12
let jitter_ramp_ps = sqrt($current_density * $ramp_time / 2) / $charge_current * 1e12
let jitter_pu_ps = $noise_pu / abs($slope_pu) * 1e12
let jitter_pd_ps = $noise_pd / abs($slope_pd) * 1e12
let jitter_dcblock_ps = $noise_dcblock / abs($slope_diff) * 1e12
let jitter_ps = sqrt(jitter_buffer_ps^2 + jitter_latch_ps^2 + jitter_ramp_ps^2 + jitter_pu_ps^2 + jitter_pd_ps^2 + jitter_dcblock_ps^2)
let poly_noise_ratio = $poly_noise / $reference_noise
echo "jitter_buffer_ps = $&jitter_buffer_ps"
echo "jitter_latch_ps = $&jitter_latch_ps"
echo "jitter_ramp_ps = $&jitter_ramp_ps"
echo "jitter_pu_ps = $&jitter_pu_ps"
echo "jitter_pd_ps = $&jitter_pd_ps"
echo "jitter_dcblock_ps = $&jitter_dcblock_ps"
echo "jitter_ps = $&jitter_ps"
echo "poly_noise_ratio = $&poly_noise_ratio"

.endc
.end
