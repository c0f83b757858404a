* Drift of the stored level on the drawn pixel: vdiff over 1 ms after one release
* The pixel subcircuit stands for the drawn core (signoff swaps in its flat
* extraction), biased by the block rig, under 1 nA of steady light. Positive
* is vdiff rising, toward OFF.
.include $ROOT/cells/pixel.spice
.include $ROOT/bench/bias.inc
.include $ROOT/bench/block_rig.inc

* photodiode, returned to the pixel's vss
Iph pd 0 1n
Cpd pd 0 30f

* hold high, released at 10 us; ack held low
Vhold_src hold_src 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
Rhold hold_src hold 10k
Vack_src ack_src 0 0
Rack ack_src ack 10k
Cwire_on req_on 0 50f
Cwire_off req_off 0 50f

Xdut vdd 0 pd vb_pr vb_cas vb_sf vb_diff vb_on vb_off vb_refr hold ack req_on req_off pixel

* vdiff is the pixel's own net, between the change amplifier and the
* comparators, so v(xdut.vdiff) names it on the schematic and on the
* extraction alike. A run where it is missing stops on the save.
* The switch is open again a few us after the release; 30 us leaves the
* amplifier settled before the first sample, and the drift is read over
* the next 1 ms.
* Steps of at most 0.5 us: with 1 us ones ss_cold stopped at the release
* with "timestep too small".
.tran 1u 1.04m 0 0.5u
.control
save v(xdut.vdiff) v(xdut.vsf)
run
meas tran vdiff_start find v(xdut.vdiff) at=40u
meas tran vdiff_end find v(xdut.vdiff) at=1.04m
meas tran vsf_start find v(xdut.vsf) at=40u
meas tran vsf_end find v(xdut.vsf) at=1.04m
let drift = (vdiff_end - vdiff_start)*1e3
let vsf_move = (vsf_end - vsf_start)*1e6
echo "drift_mv_per_ms = $&drift"
echo "vsf_move_uv = $&vsf_move"
.endc
.end
