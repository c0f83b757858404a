* bhinna-pixel core: the drawn pixel
.subckt pixel vdd vss pd vb_pr vb_cas vb_sf vb_diff vb_on vb_off vb_refr hold ack req_on req_off

Xpr vdd vss pd vpr vb_pr vb_cas photoreceptor
Xsf vdd vss vpr vsf vb_sf source_follower
Xamp vdd vss vsf vdiff rst vb_diff change_amp
Xon vdd vss vdiff hold on vb_on comparator_on
Xoff vdd vss vdiff hold off_b vb_off comparator_off
Xrs vdd vss vdiff on off_b ack hold vb_refr req_on req_off rst reset_switch

.ends pixel
