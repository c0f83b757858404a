# bhinna-pixel datasheet

bhinna-pixel is one temporal-contrast pixel of a dynamic vision sensor on IHP SG13G2. It raises ON when the light on its photodiode has risen by about 22% since its last event, and OFF when it has fallen by about 21%. Both thresholds are set by bias-current ratios alone. The core runs on sg13_hv devices from a 3.0 to 3.6 V rail. A wake-up sequencer at 1.2 V and two level shifters bring it out of power-down.

Every figure on this page is from the schematic, simulated in ngspice by the project's benches through `signoff run signoff/bhinna_pixel.toml` (the run named under Performance). The pixel core has not been drawn yet, so no figure comes from an extracted layout, and the real-number model that will give the flicker and contrast-response curves has not been written.

## Operating conditions

| Quantity | Range |
|---|---|
| Pixel rail (vdd, vddp) | 3.0 to 3.6 V |
| Logic supply (vddl) | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Photocurrent | 10 pA to 10 nA (held to limits at 1 nA) |
| Photodiode capacitance | 30 fF |
| Sequencer clock | 1 MHz |
| Request line load | 50 fF each |

## Pins of bhinna_pixel

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.3 V | pixel core alone, so its current can be read apart |
| vddp | supply | 3.3 V | level shifters' high side and the bias switch; one rail with vdd in the chip |
| vddl | supply | 1.2 V | level shifters' input inverters |
| vss | supply | 0 V | ground |
| pd | analog | about 0.5 V | photodiode cathode |
| ib_pr, ib_refr | bias in | current drawn out | PMOS biases (photoreceptor load, refractory recharge) |
| ib_cas, ib_sf, ib_diff, ib_on, ib_off | bias in | current fed in | NMOS biases (cascode gate, follower, amplifier, ON and OFF comparators) |
| bias_en | input | vddl | biases on while high |
| hold_n | input | vddl | change amplifier held in reset and requests blocked while low |
| ack | input | vdd | acknowledge of either request, active high |
| req_on, req_off | output | vdd | ON and OFF requests, active high |

## Bias currents

The bench currents below set every figure on this page. The thresholds follow the ratios of ib_on and ib_off to ib_diff, which hold at every corner with no trim.

| Bias | Current | Sets |
|---|---|---|
| ib_pr | 50 nA | photoreceptor gain stage |
| ib_cas | 50 nA | cascode gate, about 0.85 V at tt (scratch operating point of the bias switch, schematic) |
| ib_sf | 20 nA | follower into C1 |
| ib_diff | 20 nA | change amplifier |
| ib_on | 60 nA | ON threshold, I_on/I_diff = 3.0 |
| ib_off | 7 nA | OFF threshold, I_off/I_diff = 0.35 |
| ib_refr | 4 nA | refractory time, about 1 us by estimate (4 nA into the few fF of rst_b) |

## Operation

**Wake-up.** The chip holds the sequencer's rst_n low until both supplies are valid. Both level shifters power up with their outputs low, so en stays low and hold, taken from the complement output of the hold_n shifter, stays high. A wake request passes the sequencer's two-flop synchroniser, bias_en rises, and hold_cycles cycles later hold_n rises. With the default count of 32 the pixel is armed 35.5 us after the wake request at every corner. A sampled low on wake returns the sequencer to reset at once.

**Events.** A request is a four-phase handshake. The comparator trips, its request rises, and the array answers with ack. ack pulls the refractory node low, which closes the reset switch. vdiff returns to the reset level, the comparator falls and the request falls with it. ack must then fall. The refractory node recovers on ib_refr and reopens the switch with a slow edge about 1 us later. hold pulls the same node, so the release after a wake-up has the same offset as the release after an event.

**Acknowledge rule.** A request may fall before its ack arrives. This happens when hold rises (a power-down) or when the light turns back just past the threshold. The array's acknowledge must therefore return low whenever both requests are low, not only on a falling edge of the request it answered. An ack left high keeps the reset switch closed and the pixel blind. The benches' acknowledge rises 200 ns after either request and falls as soon as both are low.

## Sequencer

| Port | Width | Direction | Function |
|---|---|---|---|
| clk | 1 | input | 1 MHz |
| rst_n | 1 | input | asynchronous reset, active low |
| wake | 1 | input | asynchronous wake request, synchronised by two flip-flops |
| hold_cycles | 8 | input | hold count, read when the count loads, raised to 8 when smaller |
| bias_en | 1 | output | registered, to the en shifter |
| hold_n | 1 | output | registered, to the hold shifter |

## Performance

The figures below are from `signoff run signoff/bhinna_pixel.toml` on the schematic. Least and greatest are over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and the row's own conditions.

| Figure | Limit | tt | Least | Greatest |
|---|---|---|---|---|
| ON threshold at 1 nA | 15 to 30% | 21.9% | 21.1% | 23.1% |
| OFF threshold at 1 nA | 15 to 30% | 20.9% | 20.3% | 21.6% |
| ON threshold mismatch, sigma of 30 samples (tt, ss_cold) | at most 4.5% | 2.4% | 2.4% | 2.5% |
| OFF threshold mismatch, sigma of 30 samples (tt, ss_cold) | at most 4.5% | 1.5% | 1.5% | 1.8% |
| Latency of a twofold rise at 1 nA | at most 20 us | 1.67 us | 1.53 us | 1.88 us |
| Latency of a twofold fall at 1 nA | at most 20 us | 3.60 us | 3.42 us | 3.83 us |
| Requests of the wrong polarity in the 50 us after the first | 0 | 0 | 0 | 0 |
| Requests of the right polarity per twofold step | recorded | 1 | 1 | 1 |
| Photoreceptor overshoot, 1 and 10 nA | at most 15% | 1.6% | 0.0% | 1.9% |
| Photoreceptor overshoot, 10 pA, 100 pA and 30 nA | recorded | 1.8% (30 nA) | 0.0% | 2.3% |
| Change amplifier overshoot, feedback closed | at most 15% | 0.9% | 0.0% | 3.0% |
| Release step of vdiff when the reset switch opens | spread at most 5 mV | -10.7 mV | -11.2 mV | -8.9 mV |
| Start-up glitches, both supply orders, vdd 3.0 and 3.6 V, vddl 1.08 and 1.32 V | 0 | 0 | 0 | 0 |
| Wake request to armed, steady 1 nA, default count | at most 100 us | 35.5 us | 35.5 us | 35.5 us |
| Requests in the 50 us after arming | 0 | 0 | 0 | 0 |
| Active power at 1 nA, from vdd | at most 1.5 uW (tt) | 0.415 uW | | |
| Power-down current at 70 C, dark (tt, ss_hot, ff_hot) | at most 5 nA | 0.037 nA | 0.020 nA | 0.158 nA |
| Function bench errors | 0 | 0 | 0 | 0 |

The function bench runs the whole circuit with the sequencer co-simulated in Icarus. It wakes the pixel, steps the light up and down by two, drops wake for 0.4 us across a clock edge, powers the pixel down while an ON request waits for its acknowledge, wakes it again for an OFF event and powers it down. `doc/plots/function.png` shows the tt run, and `doc/plots/threshold.png` shows the two threshold ramps at tt. Both are made by `make plots` with `doc/plots/plots.gp`.

## Not measured yet

- The photoreceptor's noise. It will be an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient.
- The real-number model, its latency agreement with the transistors, and the 100 Hz flicker and contrast-response curves.
- The drawn and extracted core, and every figure on an extracted netlist.
- The least count that meets the wake-up rows at each corner, the 300-sample mismatch run, the threshold bench at a second ramp rate and the photoreceptor's phase margin at 20 nA from `.ac`.
