bhinna_pixel start-up through both supply orders, sequencer held in reset
.include $ROOT/cells/bhinna_pixel.spice
.include $ROOT/cells/pixel.spice
.include $ROOT/bench/bias.inc

* supply order: 0 for the 3.3 V rail first, 1 for the logic supply first
.param order=0
.param ramp=3u
.param rail_start={order == 0 ? 1u : 5u}
.param logic_start={order == 0 ? 5u : 1u}

* supplies
* vdd and vddp are one rail and ramp together.
Vrail vdd 0 pwl(0 0 {rail_start} 0 {rail_start + ramp} {vdd})
Vlogic vddl 0 pwl(0 0 {logic_start} 0 {logic_start + ramp} {vdd_logic})

* sequencer output drivers, held low through both ramps
* Each edge is 1.5 us from the next, longer than the 1 us that en and hold
* are given to follow.
Vbias_src bias_src 0 pwl(0 0 9u 0 9.005u {vdd_logic} 13.5u {vdd_logic} 13.505u 0)
Rbias_src bias_src bias_in 1k
Xbias_buf bias_en bias_in vddl 0 sg13g2_buf_1
Vhold_src hold_src 0 pwl(0 0 10.5u 0 10.505u {vdd_logic} 12u {vdd_logic} 12.005u 0)
Rhold_src hold_src hold_in 1k
Xhold_buf hold_n hold_in vddl 0 sg13g2_buf_1

* device under test
Xdut vdd vdd vddl 0 pd ib_pr ib_cas ib_sf ib_diff ib_on ib_off ib_refr
+ bias_en hold_n ack req_on req_off bhinna_pixel
* The bench currents flow from the start, before either supply is up,
* which is the harder case for the clamps.
Xcurrents vdd 0 ib_pr ib_cas ib_sf ib_diff ib_on ib_off ib_refr bias_currents

* photodiode
Iph pd 0 1n
Cpd pd 0 30f

* handshake side
Rack ack 0 10k
Creq_on req_on 0 50f
Creq_off req_off 0 50f

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vddl) v(bias_in) v(hold_in) v(xdut.en) v(xdut.hold) v(req_on) v(req_off)

tran 200n 15u
let rail = v(vdd)
let logic = v(vddl)
let en = v(xdut.en)
let hold = v(xdut.hold)
wrdata startup_rail_first.txt rail logic bias_in hold_in en hold req_on req_off

alterparam order=1
reset
tran 200n 15u
let rail = v(vdd)
let logic = v(vddl)
let en = v(xdut.en)
let hold = v(xdut.hold)
wrdata startup_logic_first.txt rail logic bias_in hold_in en hold req_on req_off
.endc
.end
