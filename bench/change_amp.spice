* Change amplifier: one release from reset, then a step on vsf below the threshold
.include $ROOT/bench/bias.inc
.include $ROOT/bench/block_rig.inc

* photoreceptor output from a 100 kohm source, 3 mV up at 40 us
* 3 mV at vpr is about 0.1 in ln units, half the ON threshold.
Vpr_src pr_src 0 pwl(0 1.105 40u 1.105 41u 1.108)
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

* wire loads as in the pixel
XCw_vsf vsf 0 cparasitic c=1f
XCw_vdiff vdiff 0 cparasitic c=1.5f

.control
* Steps of at most 10 ns: at ff_hot the release enable's snap stopped the
* extracted blocks with "timestep too small" at longer steps.
tran 20n 80u 0 10n
set wr_singlescale
set wr_vecnames
let vdiff = v(vdiff)
let rst = v(rst)
let vsf = v(vsf)
wrdata change_amp.txt vdiff rst vsf
.endc
.end
