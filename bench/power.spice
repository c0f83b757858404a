* bhinna_pixel active power: armed and idle at 1 nA
.include $ROOT/cells/pixel.spice
.include $ROOT/cells/bhinna_pixel.spice
.include $ROOT/bench/bias.inc
.include $ROOT/bench/ack.inc
.include $ROOT/bench/rig.inc
.include $ROOT/bench/arm.inc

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
