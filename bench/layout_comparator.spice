* Comparator trip levels: ON bias against the change amplifier's bias
.include $ROOT/bench/bias.inc
.include $ROOT/bench/block_rig.inc
.include $ROOT/cells/bias_switch.spice

* vdiff set as a drop below vdd, shared by both copies
Vsg vdd vdiff_src 0.6
Rdiff vdiff_src vdiff 100k

* one copy on the ON sink's bias, one on the amplifier sink's
* The second trips where the amplifier sits at reset, so the difference of the
* two is the fall of vdiff that raises ON: n_p UT ln(i_on/i_diff).
Xon vdd 0 vdiff out_on vb_on comparator
Xref vdd 0 vdiff out_ref vb_diff comparator

.dc Vsg 0.2 1.4 0.2m
.control
save v(out_on) v(out_ref) v(vdd)
run
let half = v(vdd)[0]/2
meas dc vsg_on when v(out_on)=$&half rise=1
meas dc vsg_ref when v(out_ref)=$&half rise=1
let trip_mv = (vsg_on - vsg_ref)*1e3
echo "trip_mv = $&trip_mv"
.endc
.end
