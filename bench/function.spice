* bhinna_pixel function: wake, arm, ON and OFF events, wake drop, power-down before ack, re-wake
.param count=32
.include $ROOT/cells/pixel.spice
.include $ROOT/cells/bhinna_pixel.spice
.include $ROOT/bench/bias.inc
.include $ROOT/bench/ack.inc
.include $ROOT/bench/sequencer.inc
.include $ROOT/bench/rig.inc
.include $ROOT/bench/sequenced.inc

* wake schedule
* 5 us: wake. 300.3 us: a 0.4 us drop across the 300.5 us clock edge.
* 430 us: power-down while an ON request waits for its ack. 445 us: wake again.
* 600 us: power-down.
Vwake wake_src 0 pwl(0 0 5u 0 5.005u {vdd_logic}
+ 300.3u {vdd_logic} 300.305u 0 300.7u 0 300.705u {vdd_logic}
+ 430u {vdd_logic} 430.005u 0 445u 0 445.005u {vdd_logic}
+ 600u {vdd_logic} 600.005u 0)
Rwake wake_src wake 10k

* the ack is held back from 415 us to 440 us
Vack_en ack_en 0 pwl(0 {vdd} 415u {vdd} 415.005u 0 440u 0 440.005u {vdd})

* photodiode steps: up at 100 us, down at 200 us, up at 420 us, down at 540 us
Vph_meter pd ph 0
Iph ph 0 pwl(0 1n 100u 1n 101u 2n 200u 2n 201u 1n 420u 1n 421u 2n 540u 2n 541u 1n)
Cpd pd 0 30f

.control
tran 50n 615u
set wr_singlescale
set wr_vecnames
let wake = v(wake)
let hold = v(xdut.hold)
let ack = v(ack)
let req_on = v(req_on)
let req_off = v(req_off)
let iph = i(Vph_meter)
let ivdd = -i(Vdd)
wrdata function.txt wake hold ack req_on req_off iph ivdd
.endc
.end
