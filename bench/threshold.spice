* bhinna_pixel contrast thresholds: slow exponential ramps up and down from 1 nA
* On a 1 ms ramp the comparators' delay reads about 2% high (see the note on the ramp error).
.param dir=1 tau=1m t_ramp=40u
* runs to 45% above and 45% below 1 nA
.csparam t_up={t_ramp + tau*ln(1.45)}
.csparam t_down={t_ramp + tau*ln(1/0.55)}
.csparam stop_level={0.75*vdd}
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

* Each ramp stops once its first request is up, which is all the figure needs.
* Run on through the handshakes, about one sample in a hundred stopped with
* "timestep too small" at some later request.
.control
set wr_singlescale
set wr_vecnames

* up to 45% above 1 nA
stop when v(req_on) > $&stop_level
tran 100n $&t_up
let iph = i(Vph_meter)
let req_on = v(req_on)
let req_off = v(req_off)
wrdata threshold_up.txt iph req_on req_off

* down to 45% below 1 nA
delete all
alterparam dir=-1
reset
stop when v(req_off) > $&stop_level
tran 100n $&t_down
let iph = i(Vph_meter)
let req_on = v(req_on)
let req_off = v(req_off)
wrdata threshold_down.txt iph req_on req_off
.endc
.end
