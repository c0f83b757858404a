* Reset switch alone: one ON handshake, refractory time after ack falls
.include $ROOT/cells/bias_switch.spice
.include $ROOT/bench/bias.inc
.include $ROOT/bench/block_rig.inc

* comparator outputs, ON tripping at 1 us and falling once rst has reset the amplifier
Von_src on_src 0 pwl(0 0 1u 0 1.02u {vdd} 1.5u {vdd} 1.52u 0)
Ron on_src on 100k
Voffb_src offb_src 0 {vdd}
Roffb offb_src off_b 100k

* hold low from its level shifter, ack 200 ns after req_on rises, dropped after req_on falls
Vhold_src hold_src 0 0
Rhold hold_src hold 10k
Vack_src ack_src 0 pwl(0 0 1.22u 0 1.225u {vdd} 1.8u {vdd} 1.805u 0)
Rack ack_src ack 10k

* change amplifier output at its reset level: a copy of the amplifier NMOS
* held as a diode at I_diff, so that the level follows the corner as in the pixel
Idiff vdd vdiff 20n
XMcopy vdiff vdiff 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

Xrs vdd 0 vdiff on off_b ack hold vb_refr req_on req_off rst reset_switch
Cwire_on req_on 0 50f
Cwire_off req_off 0 50f

* the amplifier's switch gate and the wire between the blocks
Crst rst 0 3f

.tran 2n 60u
.control
save v(vdd) v(ack) v(rst) v(req_on)
run
* The change amplifier's switch opens as rst falls through 1.2 V.
let half = v(vdd)[0]/2
meas tran t_ack when v(ack)=$&half fall=1
meas tran t_open when v(rst)=1.2 fall=1 td=1.8u
let refractory_us = (t_open - t_ack)*1e6
echo "refractory_us = $&refractory_us"
.endc
.end
