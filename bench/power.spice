* bhinna_pixel active power: armed and idle at 1 nA
.include $ROOT/cells/pixel.spice
.include $ROOT/cells/bhinna_pixel.spice
.include $ROOT/bench/bias.inc
.include $ROOT/bench/ack.inc
.include $ROOT/bench/rig.inc

* sequencer outputs: biases on at 1 us, hold released at 20 us
Ven_src en_src 0 pwl(0 0 1u 0 1.005u {vdd_logic})
Ren en_src en_in 10k
Xen_drv bias_en en_in vddl 0 sg13g2_buf_1
Vhold_src hold_src 0 pwl(0 0 20u 0 20.005u {vdd_logic})
Rhold hold_src hold_in 10k
Xhold_drv hold_n hold_in vddl 0 sg13g2_buf_1
Vack_en ack_en 0 {vdd}

Iph pd 0 1n
Cpd pd 0 30f

.control
tran 100n 70u
let pvdd = -i(Vdd)*v(vdd)
meas tran pavg avg pvdd from=40u to=70u
let active_uw = pavg*1e6
echo "active_uw = $&active_uw"
.endc
.end
