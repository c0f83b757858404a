* bhinna-pixel IP: pixel core, bias switch and the two level shifters
.subckt bhinna_pixel vdd vddp vddl vss pd ib_pr ib_cas ib_sf ib_diff ib_on ib_off ib_refr
+ bias_en hold_n ack req_on req_off

* logic to the 3.3 V rail
* hold is taken from the complement output, so a shifter that powers up with
* out low leaves the change amplifier held.
Xen_shift vddp vddl vss bias_en en en_b level_shifter
Xhold_shift vddp vddl vss hold_n hold_n_hv hold level_shifter

* bias generation
Xbias vddp vss en en_b ib_pr ib_cas ib_sf ib_diff ib_on ib_off ib_refr
+ vb_pr vb_cas vb_sf vb_diff vb_on vb_off vb_refr bias_switch

* pixel core
Xpix vdd vss pd vb_pr vb_cas vb_sf vb_diff vb_on vb_off vb_refr hold ack req_on req_off pixel
.ends bhinna_pixel
