* Photoreceptor noise at 1 nA, referred to contrast: an estimate from .noise
.param iph=1n
.include $ROOT/bench/bias.inc
.include $ROOT/bench/block_rig.inc

* photodiode with its shot noise
* ngspice's current sources are silent. The 1 kohm resistor's thermal noise,
* 4kTR, drives a transconductance sized so that its output is 2qI at 27 C.
Vph_meter pd ph 0
Iph ph 0 dc {iph} ac 1
Cpd pd 0 30f
Rshot shot 0 1k
Gshot pd 0 shot 0 {sqrt(2*1.602e-19*iph/(4*1.381e-23*300.15*1k))}

* photoreceptor, follower and the change amplifier held in reset, as in the pixel
Xpr vdd 0 pd vpr vb_pr vb_cas photoreceptor
Xsf vdd 0 vpr vsf vb_sf source_follower
Vrst rst_src 0 {vdd}
Rrst rst_src rst 100k
Xamp vdd 0 vsf vdiff rst vb_diff change_amp
Xon vdd 0 vdiff hold on vb_on comparator_on
Xoff vdd 0 vdiff hold off_b vb_off comparator_off
Vhold hold 0 {vdd}

.csparam iph_amps={iph}
.control
noise v(vpr) Iph dec 20 1 100meg
setplot noise1
* low-frequency transfer from the photocurrent, as volts per e-fold
let gain_per_efold = (onoise_spectrum[0]/inoise_spectrum[0])*iph_amps
setplot noise2
let vpr_rms = sqrt(onoise_total^2)
let contrast_ln = vpr_rms/noise1.gain_per_efold
let noise_uv = vpr_rms*1e6
let mv_per_efold = noise1.gain_per_efold*1e3
let noise_pct = 100*(exp(contrast_ln) - 1)
echo "vpr_noise_uv = $&noise_uv"
echo "mv_per_efold = $&mv_per_efold"
echo "contrast_noise_pct = $&noise_pct"
.endc
.end
