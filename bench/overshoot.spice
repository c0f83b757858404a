* Photoreceptor step response: twofold rise and fall at iph, follower loaded by the change amplifier
.param iph=1n
* the loop slows as 1/iph below 1 nA, so each segment stretches with it
.param seg={40u*max(1, 1n/iph)}
.include $ROOT/bench/bias.inc
.include $ROOT/bench/block_rig.inc

* photodiode: rise at one segment, fall at two, 1 us edges
Vph_meter pd ph 0
Iph ph 0 pwl(0 {iph} {seg} {iph} {seg+1u} {2*iph} {2*seg} {2*iph} {2*seg+1u} {iph})
Cpd pd 0 30f

* photoreceptor and follower, loaded by the change amplifier held in reset and its comparators
Xpr vdd 0 pd vpr vb_pr vb_cas photoreceptor
Xsf vdd 0 vpr vsf vb_sf source_follower
Vrst rst_src 0 {vdd}
Rrst rst_src rst 100k
Xamp vdd 0 vsf vdiff rst vb_diff change_amp
Xon vdd 0 vdiff hold on vb_on comparator_on
Xoff vdd 0 vdiff hold off_b vb_off comparator_off
Vhold hold 0 {vdd}

* wire loads as in the pixel
XCw_pd pd 0 cparasitic c=2f
XCw_vpr vpr 0 cparasitic c=1f
XCw_vsf vsf 0 cparasitic c=1f
XCw_vdiff vdiff 0 cparasitic c=1.5f

.tran {seg/400} {3*seg}
.control
run
set wr_singlescale
set wr_vecnames
let iph = i(Vph_meter)
let vpr = v(vpr)
wrdata overshoot.txt iph vpr
.endc
.end
