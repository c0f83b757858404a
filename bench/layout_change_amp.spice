* Change amplifier alone: closed-loop gain for a small step on vsf after one release
.include $ROOT/bench/bias.inc
.include $ROOT/bench/block_rig.inc
.include $ROOT/cells/bias_switch.spice

* follower output seen through its own impedance, 3 mV up at 40 us
* 3 mV moves vdiff by about 24 mV, inside the comparators' window.
Vsf_src sf_src 0 pwl(0 0.48 40u 0.48 40.1u 0.483)
Rsf sf_src vsf 100k
Csf vsf 0 20f

* reset held high until 10 us, released with the refractory node's slow falling edge
Vrst_src rst_src 0 pwl(0 {vdd} 10u {vdd} 11u 0)
Rrst rst_src rst 10k

Xamp vdd 0 vsf vdiff rst vb_diff change_amp

* the two comparator inputs' gates (6/2 and 2/12) and the reset switch's
* discharge gate on vdiff, weak inversion
Cload vdiff 0 40f

.tran 20n 70u
.control
save v(vdiff) v(vsf)
run
meas tran vdiff_before find v(vdiff) at=39u
meas tran vdiff_after find v(vdiff) at=70u
meas tran vsf_before find v(vsf) at=39u
meas tran vsf_after find v(vsf) at=70u
let gain = -(vdiff_after - vdiff_before)/(vsf_after - vsf_before)
echo "gain = $&gain"
.endc
.end
