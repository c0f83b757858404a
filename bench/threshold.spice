* bhinna_pixel contrast thresholds: slow exponential ramps up and down from 1 nA
* tau of 1 ms keeps the ramp error under 0.2% contrast at 4 us of OFF latency.
.param dir=1 tau=1m t_ramp=40u
.include $ROOT/cells/pixel.spice
.include $ROOT/cells/bhinna_pixel.spice
.include $ROOT/bench/bias.inc
.include $ROOT/bench/ack.inc
.include $ROOT/bench/rig.inc

* sequencer outputs: biases on at 1 us, hold released at 20 us
Ven_src en_src 0 pwl(0 0 1u 0 1.005u {vdd_logic})
Ren en_src en_in 10k
Xen_drv bias_en en_in vddl 0 sg13g2_buf_1
Vhold_src hold_src 0 pwl(0 0 20u 0 20.005u {vdd_logic})
Rhold hold_src hold_in 10k
Xhold_drv hold_n hold_in vddl 0 sg13g2_buf_1
Vack_en ack_en 0 {vdd}

* photodiode, 1 nA then an exponential ramp
Vph_meter pd ph 0
Bph ph 0 I = 1n*exp(dir*max(time - t_ramp, 0)/tau)
Cpd pd 0 30f

.control
set wr_singlescale
set wr_vecnames

* up to 45% above 1 nA
tran 200n 420u
let iph = i(Vph_meter)
let req_on = v(req_on)
let req_off = v(req_off)
wrdata threshold_up.txt iph req_on req_off

* down to 45% below 1 nA
alterparam dir=-1
reset
tran 200n 650u
let iph = i(Vph_meter)
let req_on = v(req_on)
let req_off = v(req_off)
wrdata threshold_down.txt iph req_on req_off
.endc
.end
