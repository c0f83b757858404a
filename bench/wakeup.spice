* bhinna_pixel wake-up with the sequencer in the run, steady 1 nA
.param count=32
.include $ROOT/cells/pixel.spice
.include $ROOT/cells/bhinna_pixel.spice
.include $ROOT/bench/bias.inc
.include $ROOT/bench/ack.inc
.include $ROOT/bench/sequencer.inc
.include $ROOT/bench/rig.inc
.include $ROOT/bench/sequenced.inc

* wake at 5 us, between clock edges
Vwake wake_src 0 pwl(0 0 5u 0 5.005u {vdd_logic})
Rwake wake_src wake 10k
Vack_en ack_en 0 {vdd}

Iph pd 0 1n
Cpd pd 0 30f

.control
tran 50n 110u
set wr_singlescale
set wr_vecnames
let wake = v(wake)
let hold = v(xdut.hold)
let req_on = v(req_on)
let req_off = v(req_off)
wrdata wakeup.txt wake hold req_on req_off

* comparators and requests 64 us after arming
meas tran on_v find v(xdut.xpix.on) at=100u
meas tran off_b_v find v(xdut.xpix.off_b) at=100u
meas tran req_on_v find v(req_on) at=100u
meas tran req_off_v find v(req_off) at=100u
echo "on_v = $&on_v"
echo "off_b_v = $&off_b_v"
echo "req_on_v = $&req_on_v"
echo "req_off_v = $&req_off_v"
.endc
.end
