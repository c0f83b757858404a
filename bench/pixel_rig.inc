* Bench rig around bhinna_pixel without its supplies: bias currents, acknowledge,
* column wires. The deck supplies vdd, vddp and vddl, the photodiode on pd, the
* logic drives on bias_en and hold_n, and the acknowledge enable on ack_en.

Xbias vddp 0 ib_pr ib_cas ib_sf ib_diff ib_on ib_off ib_refr bias_currents

* handshake and column wires
Xack req_on req_off ack_en ack 0 bench_ack vack={vdd}
Cwire_on req_on 0 50f
Cwire_off req_off 0 50f

Xdut vdd vddp vddl 0 pd ib_pr ib_cas ib_sf ib_diff ib_on ib_off ib_refr
+ bias_en hold_n ack req_on req_off bhinna_pixel
