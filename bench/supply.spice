* bhinna_pixel supply and ground: rail steps, rail ripple and vss steps, armed at 1 nA
* One transient, each move 60 us after the last so that the pixel settles:
*   60 us   vdd and vddp 50 mV up, 1 us edge      (window rail_up)
*   120 us  and back down                          (window rail_down)
*   180 us  50 mV peak to peak of 100 kHz ripple on vdd and vddp for 200 us
*                                                  (window ripple, to 440 us)
*   440 us  the IP's vss 20 mV up against the bench's ground, 1 us edge
*                                                  (window vss_up)
*   500 us  and back down                          (window vss_down, to 560 us)
* A request is answered by the bench's acknowledge, and the post script
* counts the rising edges of req_on and req_off in each window.
.param rail_step=50m ripple=50m vss_step=20m
.include $ROOT/cells/pixel.spice
.include $ROOT/cells/bhinna_pixel.spice
.include $ROOT/bench/bias.inc
.include $ROOT/bench/ack.inc
.include $ROOT/bench/arm.inc

* supplies up in the first 0.5 us as in the rig; vdd and vddp share one ripple
Vdd vdd rail_ripple pwl(0 0 0.5u {vdd} 60u {vdd} 61u {vdd+rail_step} 120u {vdd+rail_step} 121u {vdd})
Vddp vddp rail_ripple pwl(0 0 0.5u {vdd} 60u {vdd} 61u {vdd+rail_step} 120u {vdd+rail_step} 121u {vdd})
Bripple rail_ripple 0 v = {ripple/2}*sin(2*pi*100k*(time-180u))*u(time-180u)*u(380u-time)
Vddl vddl 0 pwl(0 0 0.5u {vdd_logic})
Vss vss 0 pwl(0 0 440u 0 441u {vss_step} 500u {vss_step} 501u 0)
.include $ROOT/bench/vss_rig.inc

* the windows, numbered from 1 at each move, and 6 at the end
Vwindow window 0 pwl(0 0 60u 0 60.001u 1 120u 1 120.001u 2 180u 2 180.001u 3
+ 440u 3 440.001u 4 500u 4 500.001u 5 560u 5 560.001u 6)

.control
save v(window) v(req_on) v(req_off)
tran 100n 561u
set wr_singlescale
set wr_vecnames
let window = v(window)
let req_on = v(req_on)
let req_off = v(req_off)
wrdata supply.txt window req_on req_off
.endc
.end
