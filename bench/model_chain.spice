* Follower and change amplifier for the pixel model: one release, then a step on vpr
* The driver sets vpr's level at 1 nA and the step of a twofold light change,
* both from the photoreceptor deck at this corner.
.param level=1.105
.param step=22m
.param sign=1
.include $ROOT/bench/bias.inc
.include $ROOT/bench/block_rig.inc
.include $ROOT/cells/bias_switch.spice

* photoreceptor output from a 100 kohm source, stepped at 40 us with a 10 ns edge
Vpr_src pr_src 0 pwl(0 {level} 40u {level} 40.01u {level + sign*step})
Rpr pr_src vpr 100k
Cpr vpr 0 20f

* follower, amplifier, comparators and the reset switch, hold released at 10 us
Xsf vdd 0 vpr vsf vb_sf source_follower
Xamp vdd 0 vsf vdiff rst vb_diff change_amp
Xon vdd 0 vdiff hold on vb_on comparator_on
Xoff vdd 0 vdiff hold off_b vb_off comparator_off
Vhold_src hold_src 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
Rhold hold_src hold 10k
Vack_src ack_src 0 0
Rack ack_src ack 10k
Xrs vdd 0 vdiff on off_b ack hold vb_refr req_on req_off rst reset_switch
Cwire_on req_on 0 50f
Cwire_off req_off 0 50f
XCw_vsf vsf 0 cparasitic c=1f
XCw_vdiff vdiff 0 cparasitic c=1.5f

.control
set wr_singlescale
set wr_vecnames
save v(vpr) v(vsf) v(vdiff)

* ON: vpr up, vdiff down
tran 5n 60u
let vpr = v(vpr)
let vsf = v(vsf)
let vdiff = v(vdiff)
wrdata chain_on.txt vpr vsf vdiff

* OFF: vpr down, vdiff up
alterparam sign=-1
reset
tran 5n 60u
let vpr = v(vpr)
let vsf = v(vsf)
let vdiff = v(vdiff)
wrdata chain_off.txt vpr vsf vdiff
.endc
.end
