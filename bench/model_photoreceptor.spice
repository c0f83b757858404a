* Photoreceptor for the pixel model: 20% steps at 100 pA, 1 nA and 10 nA
* The step's 10 ns edge is faster than the loop at every level, so the
* response is the loop's own.
.param ilevel=1n
.include $ROOT/bench/bias.inc
.include $ROOT/bench/block_rig.inc
.include $ROOT/cells/bias_switch.spice

Iph pd 0 pwl(0 {ilevel} 20u {ilevel} 20.01u {1.2*ilevel})
Cpd pd 0 30f

* the follower, loaded by the change amplifier in reset, is the photoreceptor's load
Xpr vdd 0 pd vpr vb_pr vb_cas photoreceptor
Xsf vdd 0 vpr vsf vb_sf source_follower
Vrst rst 0 {vdd}
Xamp vdd 0 vsf vdiff rst vb_diff change_amp
XCw_vsf vsf 0 cparasitic c=1f

.control
set wr_singlescale
set wr_vecnames
save v(vpr)

* 100 pA settles in about 30 us
alterparam ilevel=100p
reset
tran 10n 80u
let vpr = v(vpr)
wrdata photoreceptor_100p.txt vpr

alterparam ilevel=1n
reset
tran 5n 40u
let vpr = v(vpr)
wrdata photoreceptor_1n.txt vpr

alterparam ilevel=10n
reset
tran 2n 30u
let vpr = v(vpr)
wrdata photoreceptor_10n.txt vpr
.endc
.end
