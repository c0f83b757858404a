* Change amplifier drift: vdiff over 1 ms after one release, vsf held
* Positive is vdiff rising, toward OFF. The floating node's junction leakage
* into the n-well moves it the other way, toward ON.
.include $ROOT/bench/bias.inc
.include $ROOT/bench/block_rig.inc

* steady photoreceptor output from a 100 kohm source
Vpr_src pr_src 0 1.105
Rpr pr_src vpr 100k
Cpr vpr 0 20f

* follower, amplifier, comparators and the reset switch, hold released at 10 us
Xsf vdd 0 vpr vsf vb_sf source_follower
Xamp vdd 0 vsf vdiff rst_b vb_diff change_amp
Xon vdd 0 vdiff on vb_on comparator
Xoff vdd 0 vdiff off_b vb_off comparator
Vhold_src hold_src 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
Rhold hold_src hold 10k
Vack_src ack_src 0 0
Rack ack_src ack 10k
Xrs vdd 0 on off_b ack hold vb_refr req_on req_off rst_b reset_switch
Cwire_on req_on 0 50f
Cwire_off req_off 0 50f

* wire loads as in the pixel
XCw_vsf vsf 0 cparasitic c=1f
XCw_vdiff vdiff 0 cparasitic c=1.5f

* The reset switch is open again about 2 us after the release; 30 us leaves the
* amplifier settled before the first sample.
.tran 1u 1.04m
.control
save v(vdiff) v(vsf)
run
meas tran vdiff_start find v(vdiff) at=40u
meas tran vdiff_end find v(vdiff) at=1.04m
meas tran vsf_start find v(vsf) at=40u
meas tran vsf_end find v(vsf) at=1.04m
let drift = (vdiff_end - vdiff_start)*1e3
let vsf_move = (vsf_end - vsf_start)*1e6
echo "drift_mv_per_ms = $&drift"
echo "vsf_move_uv = $&vsf_move"
.endc
.end
