* Bench rig around bhinna_pixel with the IP's vss on a node of its own, vss,
* apart from the bench's ground 0: bias currents, photodiode, acknowledge,
* column wires. The deck supplies vdd, vddp and vddl against 0, the IP's vss
* against 0, the logic drives on bias_en and hold_n (on 0), and the
* acknowledge enable on ack_en.
* The photodiode (1 nA and its 30 fF) and the bias currents return to the
* IP's vss, as the substrate does in silicon: a photodiode on the bench's
* ground would turn a move of vss into a light pulse. The acknowledge and the
* column wires belong to the array's logic and stay on 0.

Xbias vddp vss ib_pr ib_cas ib_sf ib_diff ib_on ib_off ib_refr bias_currents
Iph pd vss 1n
Cpd pd vss 30f

* handshake and column wires
Xack req_on req_off ack_en ack 0 bench_ack vack={vdd}
Cwire_on req_on 0 50f
Cwire_off req_off 0 50f

Xdut vdd vddp vddl vss pd ib_pr ib_cas ib_sf ib_diff ib_on ib_off ib_refr
+ bias_en hold_n ack req_on req_off bhinna_pixel
