* bhinna_pixel power-down current: biases off and hold asserted, dark
.include $ROOT/cells/pixel.spice
.include $ROOT/cells/bhinna_pixel.spice
.include $ROOT/bench/bias.inc
.include $ROOT/bench/ack.inc
.include $ROOT/bench/rig.inc

* sequencer outputs held at their reset levels
Ven_src en_src 0 0
Ren en_src en_in 10k
Xen_drv bias_en en_in vddl 0 sg13g2_buf_1
Vhold_src hold_src 0 0
Rhold hold_src hold_in 10k
Xhold_drv hold_n hold_in vddl 0 sg13g2_buf_1
Vack_en ack_en 0 {vdd}

Iph pd 0 10p
Cpd pd 0 30f

.control
tran 500n 100u
meas tran iavg avg i(Vdd) from=50u to=100u
let current_na = -iavg*1e9
echo "current_na = $&current_na"
.endc
.end
