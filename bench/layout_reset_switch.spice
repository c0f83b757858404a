* Reset switch alone: one ON handshake, refractory time after ack falls
.include $ROOT/cells/bias_switch.spice
.include $ROOT/bench/bias.inc
.include $ROOT/bench/block_rig.inc

* comparator outputs, ON tripping at 1 us and falling once rst_b has reset the amplifier
Von_src on_src 0 pwl(0 0 1u 0 1.02u {vdd} 1.5u {vdd} 1.52u 0)
Ron on_src on 100k
Voffb_src offb_src 0 {vdd}
Roffb offb_src off_b 100k

* hold low from its level shifter, ack 200 ns after req_on rises, dropped after req_on falls
Vhold_src hold_src 0 0
Rhold hold_src hold 10k
Vack_src ack_src 0 pwl(0 0 1.22u 0 1.225u {vdd} 1.8u {vdd} 1.805u 0)
Rack ack_src ack 10k

Xrs vdd 0 on off_b ack hold vb_refr req_on req_off rst_b reset_switch
Cwire_on req_on 0 50f
Cwire_off req_off 0 50f

* change amplifier's rst_b gates (switch, and the dummy's inverter with its 3 um pull-down)
* These take about 20 fC from 0 V to vdd - 1.2 V at tt, Miller charge included,
* so the load is 9 fF, plus 0.5 fF of wire between the blocks.
Crst rst_b 0 9.5f

.tran 2n 20u
.control
save v(vdd) v(ack) v(rst_b) v(req_on)
run
* The change amplifier's reset switch opens as rst_b passes vdd - 1.2 V. An
* edge faster than 3 us lets the release step spread past its budget, and 12 us
* is twice the design value, where a doubled load or a halved bias shows.
let half = v(vdd)[0]/2
let open = v(vdd)[0] - 1.2
meas tran t_ack when v(ack)=$&half fall=1
meas tran t_open when v(rst_b)=$&open rise=1 td=1.8u
let refractory_us = (t_open - t_ack)*1e6
echo "refractory_us = $&refractory_us"
.endc
.end
