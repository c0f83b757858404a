* bhinna_pixel supply sensitivity: a move of dv on the 3.3 V rail, armed at 1 nA
* edge of 1 us for a step, 1 ms for a slow ramp. A request shows as its peak near vdd.
.param dv=-5m edge=1u t_move=60u
.include $ROOT/cells/pixel.spice
.include $ROOT/cells/bhinna_pixel.spice
.include $ROOT/bench/bias.inc
.include $ROOT/bench/ack.inc
.include $ROOT/bench/arm.inc

* supplies up in the first 0.5 us as in the rig, then the move on vdd and vddp together
Vdd vdd 0 pwl(0 0 0.5u {vdd} {t_move} {vdd} {t_move+edge} {vdd+dv})
Vddp vddp 0 pwl(0 0 0.5u {vdd} {t_move} {vdd} {t_move+edge} {vdd+dv})
Vddl vddl 0 pwl(0 0 0.5u {vdd_logic})
.include $ROOT/bench/pixel_rig.inc

Iph pd 0 1n
Cpd pd 0 30f

.tran 200n {t_move+edge+60u}
.control
save v(req_on) v(req_off)
run
meas tran on_peak max v(req_on) from=40u
meas tran off_peak max v(req_off) from=40u
.endc
.end
