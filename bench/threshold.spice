* bhinna_pixel contrast thresholds: slow exponential ramps up and down from 1 nA
* tau of 1 ms keeps the ramp error under 0.2% contrast at 4 us of OFF latency.
.param dir=1 tau=1m t_ramp=40u
* runs to 45% above and 45% below 1 nA
.csparam t_up={t_ramp + tau*ln(1.45)}
.csparam t_down={t_ramp + tau*ln(1/0.55)}
.include $ROOT/cells/pixel.spice
.include $ROOT/cells/bhinna_pixel.spice
.include $ROOT/bench/bias.inc
.include $ROOT/bench/ack.inc
.include $ROOT/bench/rig.inc
.include $ROOT/bench/arm.inc

* photodiode, 1 nA then an exponential ramp
Vph_meter pd ph 0
Bph ph 0 I = 1n*exp({dir}*max(time - {t_ramp}, 0)/{tau})
Cpd pd 0 30f

.control
set wr_singlescale
set wr_vecnames

* up to 45% above 1 nA
tran 100n $&t_up
let iph = i(Vph_meter)
let req_on = v(req_on)
let req_off = v(req_off)
wrdata threshold_up.txt iph req_on req_off

* down to 45% below 1 nA
alterparam dir=-1
reset
tran 100n $&t_down
let iph = i(Vph_meter)
let req_on = v(req_on)
let req_off = v(req_off)
wrdata threshold_down.txt iph req_on req_off
.endc
.end
