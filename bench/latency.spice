* bhinna_pixel latency: twofold step at 1 nA
.param ratio=2
.include $ROOT/cells/pixel.spice
.include $ROOT/cells/bhinna_pixel.spice
.include $ROOT/bench/bias.inc
.include $ROOT/bench/ack.inc
.include $ROOT/bench/rig.inc
.include $ROOT/bench/arm.inc

* photodiode, step of ratio at 60 us with a 1 us edge
Vph_meter pd ph 0
Iph ph 0 pwl(0 1n 60u 1n 61u {ratio*1n})
Cpd pd 0 30f

.control
tran 50n 180u
set wr_singlescale
set wr_vecnames
let iph = i(Vph_meter)
let req_on = v(req_on)
let req_off = v(req_off)
wrdata latency.txt iph req_on req_off
.endc
.end
