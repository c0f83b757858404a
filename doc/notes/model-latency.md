# Model latency against the transistors

The model bench (`bench/model.tcl`) takes the model's parameters from three block decks at the corner and compares the model's latency for a twofold step at 1 nA with the latency deck on the extracted pixel. The figures below are from `signoff sim signoff/bhinna_pixel.toml model --corner tt` (blocks and pixel extracted) unless a row names more corners.

**Attempt 1.** One amplifier gain and time constant from a 3 mV step of vpr, the time constant as the first moment of vdiff's response less that of vsf, and the comparator delays measured on a vdiff that bends toward a twofold step's swing with a 1 us time constant. At tt the model gave 1.97 us (ON) and 4.49 us (OFF) against 2.16 us and 5.26 us, errors of 8.7% and 14.6%. The OFF comparator's delay came out at 2.2 us, where the pixel takes about 3.2 us from vdiff crossing the trip level to req_off. The 1 us bend gave the comparator more overdrive than the pixel does, and the OFF output falls on its 10.5 nA sink at a rate set by that overdrive.

**Attempt 2.** The chain deck stepped vpr by a twofold step's swing each way (22 mV at tt), with a gain and time constant for each direction, and the comparator's vdiff bent toward the swing with the whole chain's time constant (the light's edge, the photoreceptor's 2 zeta tau, the follower and the amplifier). OFF improved to 3.5%, but ON went to 14.5% (2.47 us). vdiff's ON response has a kink at about -66 mV, where the ON comparator trips in the chain deck and its output kicks back through the PMOS's gate-drain capacitance. The first moment counts that slow tail, so the amplifier's ON time constant read 1.85 us where the early part of the response, which sets the latency, matches about 1.5 us.

**Attempt 3 (taken).** Each stage's time constant is now the lag of a first-order stage driven by the measured input that reaches a given level at the measured time (`fit::lag`): half the swing for the follower, a fifth of it for the amplifier, short of either comparator's trip. At tt the model gives 2.20 us and 4.81 us, errors of 2.0% (ON) and 8.5% (OFF). At ss_cold, ss_hot, ff_cold and ff_hot the errors are 0.9 to 3.5% (ON) and 8.1 to 9.9% (OFF) against the 20% allowed (`signoff sim signoff/bhinna_pixel.toml model --corner ss_cold,ss_hot,ff_cold,ff_hot`).

**What stays.** The model's OFF latency is short by about 9% at every corner. The comparator's delay is taken once, on the approach of a twofold step, and the chain deck's larger OFF swing (162 mV, where the pixel's vdiff has reached only 130 mV when the request comes) speeds it a little. The model's own thresholds on a 1 ms ramp read 23.0% ON and 20.6% OFF at tt, against 22.0% and 23.7% on the transistors: a trip level with a fixed delay does not carry the comparator's longer delay on a slow ramp (see the note on the ramp error), which matters most for the OFF comparator.

**Tool trap.** In an ngspice B source, `{dir}*{dir > 0 ? a : b}*(...)` dropped the first factor, so the source gave the swing in the DC sweep whatever dir was. The deck now computes the swing in a `.param` and writes `{dir*swing}`.
