# bhinna-pixel datasheet

bhinna-pixel is one temporal-contrast pixel of a dynamic vision sensor on IHP SG13G2. It raises ON when the light on its photodiode has risen by about 22% since its last event, and OFF when it has fallen by about 24%. Both thresholds are set by bias-current ratios alone. The core runs on sg13_hv devices from a 3.0 to 3.6 V rail. A wake-up sequencer at 1.2 V and two level shifters bring it out of power-down.

The pixel core is drawn in Magic (`layout/`, 29.84 x 29.70 um, 886 um²) and passes the kit's DRC and LVS in `signoff run signoff/pixel_layout.toml`. Every figure under Performance comes from `signoff run signoff/bhinna_pixel.toml`, in which each deck that instantiates the pixel runs its flat extraction (wiring capacitance of the drawn core included), and the block benches run their block's own extraction. The level shifters, the bias switch and the logic buffers around the core are not drawn and stay on their schematics, so signoff's table marks those rows "on the schematic". Figures from other runs name their run. The real-number model, the sequencer's own bench and its flow are not built yet.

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

The bench currents below set every figure on this page. The thresholds follow the ratios of ib_on and ib_off to ib_diff, which hold at every corner with no trim. The ratios were set on the extracted pixel (see the note on the threshold ratios).

| Bias | Current | Sets |
|---|---|---|
| ib_pr | 50 nA | photoreceptor gain stage |
| ib_cas | 50 nA | cascode gate, about 0.85 V at tt (scratch operating point of the bias switch, schematic) |
| ib_sf | 20 nA | follower into C1 |
| ib_diff | 20 nA | change amplifier |
| ib_on | 82 nA | ON threshold, I_on/I_diff = 4.1 |
| ib_off | 10.5 nA | OFF threshold, I_off/I_diff = 0.525 |
| ib_refr | 4 nA | refractory time, 5.8 us at tt (5.0 to 6.6 us over tt, ss_cold and ff_hot, reset switch bench on its extraction) |

## Operation

**Wake-up.** The chip holds the sequencer's rst_n low until both supplies are valid. Both level shifters power up with their outputs low, so en stays low and hold, taken from the complement output of the hold_n shifter, stays high. A wake request passes the sequencer's two-flop synchroniser, bias_en rises, and hold_cycles cycles later hold_n rises. With the default count of 32 the pixel is armed 35.5 us after the wake request at every corner. A sampled low on wake returns the sequencer to reset at once.

**Events.** A request is a four-phase handshake. The comparator trips, its request rises, and the array answers with ack. ack pulls the refractory node low, which closes the reset switch. vdiff returns to the reset level, the comparator falls and the request falls with it. ack must then fall. The refractory node recovers on ib_refr and reopens the switch with a slow edge about 6 us later. The slow edge is what keeps the release step of the floating node the same at every corner (-21.1 to -23.3 mV on the extraction), and it limits one pixel to about one event in 6 us. hold pulls the same node, so the release after a wake-up has the same offset as the release after an event. The OFF comparator's output, which moves slowly on its 10.5 nA sink, enters the request logic through a Schmitt trigger, so a request has one clean edge each way.

**Acknowledge rule.** A request may fall before its ack arrives. This happens when hold rises (a power-down) or when the light turns back just past the threshold. The array's acknowledge must therefore return low whenever both requests are low, not only on a falling edge of the request it answered. An ack left high keeps the reset switch closed and the pixel blind. The benches' acknowledge rises 200 ns after either request and falls as soon as both are low.

**Supply.** The change amplifier's floating node follows vdd while vsf is referred to ground, so a move of the 3.3 V rail between two events reaches the comparators multiplied by about 8.7. The pixel's rail must stay within 3 mV of its level at the last event. A drop of 4 mV (ss_cold) or 5 mV (tt), or a rise of 6 mV, raises a request, whether it comes as a 1 us step or a 1 ms ramp (supply bench below).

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

From `signoff run signoff/bhinna_pixel.toml`, extracted pixel. Least and greatest are over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and the row's own conditions.

| Figure | Limit | tt | Least | Greatest |
|---|---|---|---|---|
| ON threshold at 1 nA | 15 to 30% | 22.0% | 20.3% | 24.7% |
| OFF threshold at 1 nA | 15 to 30% | 23.7% | 22.2% | 25.0% |
| ON threshold mismatch, sigma of 30 samples (tt, ss_cold) | at most 4.5% | 3.16% | 3.16% | 3.35% |
| OFF threshold mismatch, sigma of 30 samples (tt, ss_cold) | at most 4.5% | 1.95% | 1.95% | 2.07% |
| Latency of a twofold rise at 1 nA | at most 20 us | 2.16 us | 1.97 us | 2.48 us |
| Latency of a twofold fall at 1 nA | at most 20 us | 5.26 us | 5.05 us | 5.50 us |
| Requests of the wrong polarity in the 50 us after the first | 0 | 0 | 0 | 0 |
| Requests of the right polarity per twofold step | recorded | 1 | 1 | 1 |
| Photoreceptor overshoot, 1 and 10 nA | at most 15% | 2.1% (10 nA) | 0.0% | 2.3% |
| Photoreceptor overshoot, 10 pA, 100 pA and 30 nA | recorded | 2.2% (30 nA) | 0.0% | 2.5% |
| Change amplifier overshoot, feedback closed | at most 15% | 0.0% | 0.0% | 0.0% |
| Release step of vdiff when the reset switch opens | spread at most 5 mV | -23.3 mV | -23.3 mV | -21.1 mV |
| Drift of vdiff in an armed pixel, positive toward OFF | within 3 mV/ms | -0.04 mV/ms | -2.35 mV/ms | +0.005 mV/ms |
| Start-up glitches, both supply orders, vdd 3.0 and 3.6 V, vddl 1.08 and 1.32 V | 0 | 0 | 0 | 0 |
| Wake request to armed, steady 1 nA, default count | at most 100 us | 35.5 us | 35.5 us | 35.5 us |
| Requests in the 50 us after arming | 0 | 0 | 0 | 0 |
| Active power at 1 nA, from vdd | at most 1.5 uW (tt) | 0.463 uW | | |
| Power-down current at 70 C, dark (tt, ss_hot, ff_hot) | at most 5 nA | 0.079 nA | 0.062 nA | 0.173 nA |
| Function bench errors | 0 | 0 | 0 | 0 |

The drift row is the project's own and holds the leak rate of the stored level. Its sign is toward ON: the reset switch's and the dummy's p+ junctions sit in the n-well at vdd and charge the floating node. At ff_hot and ss_hot an armed pixel under steady light drifts about 2 to 2.4 mV/ms, so with about 235 mV of vdiff per ln unit of light and an ON threshold of 0.2 ln units it raises a background ON event about every 20 ms. Note that the extraction gives the dummy PMOS, whose two ends are one net, 1.2 um² of source junction where the drawing has 0.1 um², so the hot figures read high by up to about 0.7 mV/ms (see the change amplifier's layout note).

The function bench runs the whole circuit with the sequencer co-simulated in Icarus. It wakes the pixel, steps the light up and down by two, drops wake for 0.4 us across a clock edge, powers the pixel down while an ON request waits for its acknowledge, wakes it again for an OFF event and powers it down. `doc/plots/function.png` shows the tt run, and `doc/plots/threshold.png` shows the two threshold ramps at tt. Both are made by `make plots` with `doc/plots/plots.gp`.

## Drawn core

![Pixel core](plots/pixel_layout.png)

The picture is made by `make layout-plot` (`doc/plots/pixel_layout.py`) from `build/layout/pixel.gds`. C1 and C2 sit in one 3 x 5 array of MIM units at the left, C2 at its centre and C1's ten units point-symmetric around it, on one shared Metal5 plate that is the floating node, with a Metal4 shield on vss beneath. The corner units are dummies with both plates on vss. The amplifier PMOS and the two comparator PMOS share one row, and their three sinks another, all in one orientation. The reset switch sits above the comparators, and the follower and the photoreceptor with Cc share the top row.

| Block | Size (um) | Area (um²) |
|---|---|---|
| photoreceptor | 12.1 x 11.15 | 134.9 |
| source_follower | 9.76 x 4.9 | 47.8 |
| change_amp | 12.84 x 26.92 | 345.7 |
| comparator (two) | 8.24 x 9.76 | 80.4 |
| reset_switch | 16.5 x 7.75 | 127.9 |
| pixel | 29.84 x 29.70 | 886.3 |

The extraction gives the floating node 20.6 fF to vss, mostly the shield, and C1/C2 falls from 10 to about 9.35. The change amplifier's closed-loop gain is 9.07 at tt on its extraction against 9.50 on the schematic (`signoff/pixel_layout.toml`).

## Review runs

These runs are too long or too rare for every landing. Each is a make target on `review/review.toml` (or on `signoff/bhinna_pixel.toml` where named), with the drawn blocks on their extractions, and each result below, failures too, is from its last run.

**Crossed corners** (`make crossed`). Each block's shortest bench ran at the crossings of the specification's ranges that the locked corners do not reach: ss at 0 C and 3.6 V, ff at 70 C and 3.0 V, sf and fs at 0 C and 70 C (3.3 V), and the passives against the transistors (ss with bcs, ff with wcs). The startup bench ran each at vdd 3.6 V and vddl 1.08 V, where the shifter's pull-downs are weakest against its PMOS pair. Every row held at every crossing, so none needed a mend or a row of its own in CI.

| Corner | ON | OFF | Rise | Fall | Overshoot, 10 nA | Release | Drift | Start-up | Armed |
|---|---|---|---|---|---|---|---|---|---|
| ss, 0 C, 3.6 V | 20.4% | 25.3% | 2.08 us | 5.56 us | 1.9% | -24.3 mV | 0.01 mV/ms | 0 | 35.5 us |
| ff, 70 C, 3.0 V | 24.5% | 21.8% | 2.33 us | 5.09 us | 2.3% | -21.3 mV | -2.38 mV/ms | 0 | 35.5 us |
| sf, 0 C | 20.8% | 24.4% | 2.02 us | 5.06 us | 2.0% | -23.0 mV | 0.00 mV/ms | 0 | 35.5 us |
| sf, 70 C | 24.7% | 21.8% | 2.45 us | 5.32 us | 2.0% | -21.2 mV | -2.18 mV/ms | 0 | 35.5 us |
| fs, 0 C | 19.8% | 25.4% | 1.97 us | 5.26 us | 2.0% | -24.9 mV | 0.00 mV/ms | 0 | 35.5 us |
| fs, 70 C | 24.0% | 22.7% | 2.40 us | 5.54 us | 2.0% | -23.1 mV | -2.22 mV/ms | 0 | 35.5 us |
| ss, 0 C, 3.0 V, passives bcs | 18.5% | 26.5% | 1.89 us | 5.01 us | 2.0% | -26.6 mV | -0.01 mV/ms | 0 | 35.5 us |
| ff, 70 C, 3.6 V, passives wcs | 25.7% | 21.2% | 2.54 us | 5.63 us | 1.8% | -18.8 mV | -1.97 mV/ms | 0 | 35.5 us |

Every step raised one request of its own polarity and none of the other, and no request came in the 50 us after arming. The passives against the transistors spread the thresholds most, because C2's corner moves the release step.

**Second ramp rate** (`make review-ramp`). The threshold bench on its 1 ms ramp and on one three times slower:

| Corner | ON, 1 ms | ON, 3 ms | OFF, 1 ms | OFF, 3 ms |
|---|---|---|---|---|
| tt | 22.0% | 21.1% | 23.7% | 22.5% |
| ss_hot | 24.5% | 23.1% | 22.2% | 21.3% |

The two rates differ by 0.9 to 1.3% contrast, more than the 0.5% that the design review allows, so this item stays open in `signoff/pending`. The comparator is current-starved, and on a slow ramp its delay grows as 1/sqrt(rate), so the 1 ms ramp reads high. If that law holds, the static thresholds lie about 2 to 3% below the figures under Performance (tt: about 20% ON and 21% OFF), still inside 15 to 30%. See the note on the ramp error.

**Mismatch, 300 samples** (`make review-mismatch`, `signoff/bhinna_pixel.toml`). The run is incomplete. Three of the 300 samples at tt (116, 179 and 241) stopped with ngspice's "timestep too small" during their rising ramp, so signoff gave no statistic, and the item stays open in `signoff/pending`. The samples that ran give:

| Corner | Samples | ON mean | ON sigma | OFF mean | OFF sigma |
|---|---|---|---|---|---|
| tt | 297 | 22.1% | 2.58% | 23.8% | 1.69% |
| ss_cold | 300 | 21.0% | 2.77% | 24.7% | 1.81% |

Both sigmas are well inside 4.5%, and below the 30-sample figures under Performance, as the design review expected of a 30-sample estimate. Single samples reach 12.3% ON and 30.7% OFF at ss_cold, outside the window that the nominal thresholds must meet.

**Photoreceptor noise** (`make review-noise`). An estimate from `.noise` at 1 nA, because ngspice has no periodic noise analysis and its devices are silent in transient. The photocurrent's shot noise is added by the bench. The output noise of vpr integrated from 1 Hz to 100 MHz, divided by vpr's move per e-fold of light, gives the rms contrast noise:

| Corner | vpr noise | vpr per e-fold | Contrast noise, rms |
|---|---|---|---|
| tt | 0.91 mV | 32.3 mV | 2.9% |
| ss_cold | 0.82 mV | 29.3 mV | 2.9% |
| ss_hot | 0.96 mV | 37.5 mV | 2.6% |
| ff_cold | 0.89 mV | 29.2 mV | 3.1% |
| ff_hot | 1.04 mV | 37.4 mV | 2.8% |

The integral starts at 1 Hz and includes the devices' flicker noise, so it is an upper estimate for events a few milliseconds apart.

**Photoreceptor loop** (`make review-phase`). The loop is cut at vpr in the block's own netlist, and its gain is taken by Middlebrook's double injection from `.ac`. The phase margin falls as the light rises and the input pole moves up, as intended:

| Corner | 1 nA | 10 nA | 20 nA | Crossover at 20 nA |
|---|---|---|---|---|
| tt | 84.4 deg | 65.6 deg | 57.6 deg | 4.2 MHz |
| ss_cold | 84.6 deg | 67.2 deg | 59.2 deg | 4.5 MHz |
| ss_hot | 84.8 deg | 67.8 deg | 60.0 deg | 3.6 MHz |
| ff_cold | 83.9 deg | 63.3 deg | 55.3 deg | 4.7 MHz |
| ff_hot | 84.1 deg | 64.0 deg | 56.2 deg | 3.7 MHz |

The loop gain at DC is 75 to 77 dB.

**Least count** (`make review-wakeup`, `signoff/bhinna_pixel.toml`). With hold_cycles at 0, which the sequencer raises to 8, the pixel is armed 11.5 us after the wake request with no spurious request in the following 50 us, at every corner and both logic supplies. The least count that meets the wake-up rows is therefore 0 at every corner.

| Corner | Armed, count 0 | Spurious requests |
|---|---|---|
| tt, ss_cold, ss_hot, ff_cold, ff_hot | 11.5 us | 0 |

**Supply steps** (`make review-supply`). The 3.3 V rail (vdd and vddp together) moved by dv after arming at 1 nA, as a 1 us step and as a 1 ms ramp:

| Corner | Least drop that raises ON | Least rise that raises OFF | Moves that raise nothing |
|---|---|---|---|
| tt, step and ramp | 5 mV | 6 mV | -4 to +5 mV |
| ss_cold, step and ramp | 4 mV | 6 mV | -3 to +5 mV |

The floating node follows vdd, so the speed of the move does not matter. The rail's allowed wander between two events is therefore 3 mV.

**Series resistor of the MIM** (`make mim-leak`). Eleven 2.6 x 2.6 um cap_cmim units on a node with no DC path and no transistor: with the node on their top plates it lost 0.78 mV/ms (about 90 fA at tt), and on their bottom plates it did not move. The floating node is therefore on the bottom plates (see the note on the MIM series resistor).

## Not measured yet

- The real-number model, its latency agreement with the transistors, and the 100 Hz flicker and contrast-response curves.
- The sequencer's own bench and reset test, and its flow.
