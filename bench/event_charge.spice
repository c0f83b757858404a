* bhinna_pixel charge per event: one twofold step up and one back down at 1 nA
* Each step raises its request, which the bench acknowledges. The post script
* takes the charge drawn from vdd (the pixel's own rail; the shifters and
* biases are on vddp) in a fixed window of 30 us from each step, long enough
* for the request, the handshake, the refractory time and the release, less
* the idle current over the same 30 us, read over the 20 us before the step.
.include $ROOT/cells/pixel.spice
.include $ROOT/cells/bhinna_pixel.spice
.include $ROOT/bench/bias.inc
.include $ROOT/bench/ack.inc
.include $ROOT/bench/rig.inc
.include $ROOT/bench/arm.inc

* photodiode: armed from about 26 us, up twofold at 60 us and back at 120 us,
* each with a 1 us edge
Vph_meter pd ph 0
Iph ph 0 pwl(0 1n 60u 1n 61u 2n 120u 2n 121u 1n)
Cpd pd 0 30f

* 100 ns steps: with 50 ns the schematic stopped at the OFF request at tt
* (timestep too small), and the extraction's figures moved by under 1%.
.control
save v(req_on) v(req_off) i(Vph_meter) i(Vdd)
tran 100n 155u
set wr_singlescale
set wr_vecnames
let iph = i(Vph_meter)
let ivdd = -i(Vdd)
let req_on = v(req_on)
let req_off = v(req_off)
wrdata event_charge.txt iph ivdd req_on req_off
.endc
.end
