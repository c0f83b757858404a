# Photoreceptor wake-up from an undefined power-down state

**Seen.** After the power-down start was given a defined vdiff (see the note on the power-down operating point), the threshold bench at ff_cold in the whole `signoff run` (schematic) raised an ON request 7 us after hold was released, before the ramp began, and printed on_pct = 0.

**Cause.** While the biases are off, vpr is driven by nothing but leakage, and ngspice is free to pick any level for it. This time it picked 2.04 V, which turns the feedback device on and holds pd at 1.33 V. When the biases came on, the input device pulled vpr to 0. pd could then only fall at the 1 nA photocurrent (about 55 fF over 0.8 V), so vpr was still rising at 50 mV/us when hold fell at 20 us, and vdiff followed it down to the ON threshold. The earlier runs had picked vpr = 0.15 V and pd = -0.13 V, from which the loop wakes in a few microseconds. A real pixel can end a power-down in either state, depending on its leakage and history, and at 10 pA the slow case would take about 100 times longer.

**Fix.** A long, narrow PMOS from vpr to ground, gated by vb_cas, gives vpr a defined power-down level. vb_cas is clamped to 0 while the biases are off, so the PMOS holds vpr near one body-raised threshold and pd just under it, close to the working point. In operation its gate sits about 0.25 V below vpr and it is off. With it, the threshold bench at ff_cold gives 21.0% ON and 21.6% OFF, and its operating point converges without the transient fallback. At tt, power (0.415 uW), power-down current (0.037 nA at 70 C), overshoot, wakeup and latency were unchanged (`signoff sim` of each bench, schematic).
