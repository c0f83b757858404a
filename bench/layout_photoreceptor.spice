* Photoreceptor alone: vpr per e-fold of light around 1 nA
.include $ROOT/bench/bias.inc
.include $ROOT/bench/block_rig.inc
.include $ROOT/cells/bias_switch.spice

* photodiode: 1 nA, then e times that from 40 us, 1 us edge
Iph pd 0 pwl(0 1n 40u 1n 41u 2.718282n)
Cpd pd 0 30f

Xpr vdd 0 pd vpr vb_pr vb_cas photoreceptor
* gate of the source follower
Cfol vpr 0 3f

* The loop settles in about 1 us at 1 nA; each level is read over its last 5 us.
.tran 50n 80u
.control
save v(vpr)
run
meas tran vpr_low avg v(vpr) from=35u to=40u
meas tran vpr_high avg v(vpr) from=75u to=80u
let mv_per_efold = (vpr_high - vpr_low)*1e3
echo "mv_per_efold = $&mv_per_efold"
.endc
.end
