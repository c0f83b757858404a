* bhinna_pixel supply sweep: one move of the rail or of vss, armed at 1 nA
* At 60 us, vdd and vddp move together by dv, or the IP's vss moves by dvss
* against the bench's ground, over an edge of edge (1 us for a step, 1 ms for
* a slow ramp). The post script counts the requests from the start of the
* move to 60 us after its end. make review-supply sweeps dv and dvss each way
* over a fixed list up to 200 mV, and names the smallest move that raises a
* request.
.param dv=0 dvss=0 edge=1u t_move=60u
.include $ROOT/cells/pixel.spice
.include $ROOT/cells/bhinna_pixel.spice
.include $ROOT/bench/bias.inc
.include $ROOT/bench/ack.inc
.include $ROOT/bench/arm.inc

* supplies up in the first 0.5 us as in the rig, then the move
Vdd vdd 0 pwl(0 0 0.5u {vdd} {t_move} {vdd} {t_move+edge} {vdd+dv})
Vddp vddp 0 pwl(0 0 0.5u {vdd} {t_move} {vdd} {t_move+edge} {vdd+dv})
Vddl vddl 0 pwl(0 0 0.5u {vdd_logic})
Vss vss 0 pwl(0 0 {t_move} 0 {t_move+edge} {dvss})
.include $ROOT/bench/vss_rig.inc

* the one window, from the move to 60 us after its end
Vwindow window 0 pwl(0 0 {t_move} 0 {t_move+1n} 1 {t_move+edge+60u} 1 {t_move+edge+60u+1n} 2)

* the step is at most a thousandth of the edge, and 100 ns on a step
.tran {max(100n, edge/1000)} {t_move+edge+61u}
.control
save v(window) v(req_on) v(req_off)
run
set wr_singlescale
set wr_vecnames
let window = v(window)
let req_on = v(req_on)
let req_off = v(req_off)
wrdata supply_sweep.txt window req_on req_off
.endc
.end
