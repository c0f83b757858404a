* Bench rig around bhinna_pixel: supplies, bias currents, acknowledge, column wires.
* The deck supplies the photodiode on pd, the logic drives on bias_en and hold_n,
* and the acknowledge enable on ack_en.

* supplies
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vddl vddl 0 {vdd_logic}

Xbias vddp 0 ib_pr ib_cas ib_sf ib_diff ib_on ib_off ib_refr bias_currents

* handshake and column wires
Xack req_on req_off ack_en ack 0 bench_ack vack={vdd}
Cwire_on req_on 0 50f
Cwire_off req_off 0 50f

Xdut vdd vddp vddl 0 pd ib_pr ib_cas ib_sf ib_diff ib_on ib_off ib_refr
+ bias_en hold_n ack req_on req_off bhinna_pixel

* power-down start
* With the amplifier's sink off, vdiff and the floating node are held only by
* leakage through the diode-connected amplifier, and ngspice finds no operating
* point. The node is held at its power-down level for the operating point alone
* and released at t = 0. The cascode node, between two devices that are both
* off, is given its power-down level the same way.
.ic v(xdut.xpix.vdiff)={vdd-0.4} v(xdut.xpix.xpr.ncas)=0
