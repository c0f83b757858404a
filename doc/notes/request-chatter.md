# Chatter on the OFF request

**Seen.** On the extracted pixel, a twofold fall at 1 nA raised 6 OFF requests at tt, 7 at ss_cold, 6 at ss_hot, 3 at ff_cold and 2 at ff_hot, where the schematic had raised one (latency bench in the whole `signoff run signoff/bhinna_pixel.toml`, requests_per_step). In the tt record req_off rang at about 0.8 ns a cycle for 10 ns on its rising edge before it settled high. After the acknowledge reset the pixel, req_off fell, rose again 6 ns later and stayed high for 57 ns with no acknowledge. No row failed, because the first request was on time and of the right polarity, but an array would have seen each pulse as an event.

**Cause.** off_b, the OFF comparator's output, falls on the 10.5 nA sink and rises again on the comparator's PMOS after the reset, so it passes its inverter's trip point slowly on both edges. The extraction couples it to moving nets: 0.167 fF from ack, 0.106 fF from rst_b, 0.063 fF from req_off and 0.051 fF from req_on, mostly where the pixel's wires cross the reset switch's port tracks. From req_off back to off_b the loop through the inverter, the NAND and the driver inverts three times, so 0.063 fF closes a ring of three gates around a node that has almost no restoring current near its trip point. On the falling edge it was ack, which drops as soon as both requests are low, that pulled off_b back under the trip point. In a copy of the tt run, deleting the req_off coupling cleaned the rising edge but not the falling one.

**Fix.** The off_b inverter is a Schmitt trigger, with 0.78 V of hysteresis at tt (it trips at 1.27 V falling and 2.06 V rising, against 1.48 V for the plain inverter, from DC sweeps of the schematic both ways). In the same copy of the tt run, with every extracted coupling kept and only the inverter replaced, req_off rose once at 5.6 us after the step (4.9 us before) and fell once. The ON side keeps its plain NAND input. Its output rises on the comparator's PMOS with a large overdrive, and it raised one request per twofold rise at every corner on the extracted pixel.
