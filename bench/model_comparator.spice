* Comparators and reset switch for the pixel model: trip levels, delays, refractory time
* The driver sets the armed level of vdiff, and its swing and time constant
* after a twofold step at 1 nA each way, from the other block decks at this corner.
.param armed=2.67
.param swing_on=0.15
.param swing_off=0.15
.param tau_on=3u
.param tau_off=3u
.param dir=0
.csparam armed_level={armed}
.csparam half={vdd/2}
.csparam open_level=1.2
.include $ROOT/bench/bias.inc
.include $ROOT/bench/block_rig.inc
.include $ROOT/cells/bias_switch.spice

* vdiff from the amplifier's output through 100 kohm
* From 5 us it bends toward the swing's end with the time constant of the whole
* chain, which gives the comparator the overdrive that it sees in the pixel.
* Vsweep carries the level for the DC sweeps, which run with dir 0.
.param swing={dir > 0 ? swing_off : swing_on}
.param tau={dir > 0 ? tau_off : tau_on}
Bstep diff_step 0 V = {dir*swing}*(time > 5u ? 1 - exp(-(time - 5u)/{tau}) : 0)
Vsweep diff_src diff_step {armed}
Rdiff diff_src vdiff 100k
Xon vdd 0 vdiff hold on vb_on comparator_on
Xoff vdd 0 vdiff hold off_b vb_off comparator_off

* hold low, one ack pulse at 20 us for the refractory time
Vhold_src hold_src 0 0
Rhold hold_src hold 10k
Vack_src ack_src 0 pwl(0 0 20u 0 20.005u {vdd} 21u {vdd} 21.005u 0)
Rack ack_src ack 10k
Xrs vdd 0 vdiff on off_b ack hold vb_refr req_on req_off rst reset_switch
Cwire_on req_on 0 50f
Cwire_off req_off 0 50f

* change amplifier's switch gate and the wire between the blocks
Crst rst 0 2f
XCw_vdiff vdiff 0 cparasitic c=1.5f

.control
save v(vdiff) v(req_on) v(req_off) v(rst) v(ack)

* trip levels, each request against a slow sweep of vdiff in its own direction
let low = armed_level - 0.3
let high = armed_level + 0.3
dc Vsweep $&armed_level $&low -0.5m
meas dc on_trip_v when v(req_on)=$&half rise=1
set on_level = "$&on_trip_v"
echo "on_trip_v = $on_level"
dc Vsweep $&armed_level $&high 0.5m
meas dc off_trip_v when v(req_off)=$&half rise=1
set off_level = "$&off_trip_v"
echo "off_trip_v = $off_level"

* ON delay, vdiff falling
alterparam dir=-1
reset
tran 5n 25u
meas tran t_cross when v(vdiff)=$on_level fall=1
meas tran t_request when v(req_on)=$&half rise=1
let on_delay_us = (t_request - t_cross)*1e6
echo "on_delay_us = $&on_delay_us"

* OFF delay, vdiff rising
alterparam dir=1
reset
tran 5n 25u
meas tran t_cross when v(vdiff)=$off_level rise=1
meas tran t_request when v(req_off)=$&half rise=1
let off_delay_us = (t_request - t_cross)*1e6
echo "off_delay_us = $&off_delay_us"

* refractory time: ack falling to rst through 1.2 V, where the amplifier's switch opens
alterparam dir=0
reset
tran 5n 35u
meas tran t_ack when v(ack)=$&half fall=1
meas tran t_open when v(rst)=$&open_level fall=1 td=21u
let refractory_us = (t_open - t_ack)*1e6
echo "refractory_us = $&refractory_us"
.endc
.end
