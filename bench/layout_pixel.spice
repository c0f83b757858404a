* Pixel core alone: armed at 1 nA, then a step of ratio with a 1 us edge
.param ratio=2
.include $ROOT/cells/bias_switch.spice
.include $ROOT/bench/bias.inc
.include $ROOT/bench/block_rig.inc
.include $ROOT/bench/ack.inc

* hold from its level shifter, released at 20 us
Vhold_src hold_src 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
Rhold hold_src hold 10k

* acknowledge and column wires
Vack_en ack_en 0 {vdd}
Xack req_on req_off ack_en ack 0 bench_ack vack={vdd}
Cwire_on req_on 0 50f
Cwire_off req_off 0 50f

* photodiode, step at 60 us
Vph_meter pd ph 0
Iph ph 0 pwl(0 1n 60u 1n 61u {ratio*1n})
Cpd pd 0 30f

Xpix vdd 0 pd vb_pr vb_cas vb_sf vb_diff vb_on vb_off vb_refr hold ack req_on req_off pixel

.control
tran 50n 130u
set wr_singlescale
set wr_vecnames
let iph = i(Vph_meter)
let req_on = v(req_on)
let req_off = v(req_off)
wrdata latency.txt iph req_on req_off
.endc
.end
