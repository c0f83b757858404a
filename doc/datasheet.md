# bhinna-pixel datasheet

bhinna-pixel is one temporal-contrast pixel of a dynamic vision sensor on IHP SG13G2. It raises ON when the light on its photodiode has risen by about 25% since its last event, and OFF when it has fallen by about 24%. Both thresholds are set by bias-current ratios alone. The core runs on sg13_hv devices from a 3.0 to 3.6 V rail. A wake-up sequencer at 1.2 V and two level shifters bring it out of power-down.

The pixel core is drawn in Magic (`layout/`, 29.84 x 30.0 um, 895 um²) and passes the kit's DRC and LVS in `signoff run signoff/pixel_layout.toml`. Every figure under Performance comes from `signoff run signoff/bhinna_pixel.toml`, in which each deck that instantiates the pixel runs its flat extraction (wiring capacitance of the drawn core included), and the block benches run their block's own extraction. The level shifters, the bias switch and the logic buffers around the core are not drawn and stay on their schematics, so signoff's table marks those rows "on the schematic". The table's Source column says whether a figure comes from the extracted pixel, from the real-number model (on block figures of the extracted blocks), or from the sequencer's RTL and routed layout. Figures from other runs name their run.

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
| vss | supply | 0 V | ground; the photodiode's anode is the pixel's own substrate, so the photodiode returns here |
| pd | analog | about 0.5 V | photodiode cathode |
| ib_pr, ib_diff, ib_on, ib_off | bias in | current drawn out | PMOS biases (photoreceptor load, amplifier load, ON and OFF comparator loads), lines referred to vddp |
| ib_cas, ib_sf, ib_refr | bias in | current fed in | NMOS biases (cascode gate, follower, refractory sink), lines referred to vss |
| bias_en | input | vddl | biases on while high |
| hold_n | input | vddl | change amplifier held in reset and requests blocked while low |
| ack | input | vdd | acknowledge of either request, active high |
| req_on, req_off | output | vdd | ON and OFF requests, active high |

## Bias currents

The bench currents below set every figure on this page. The thresholds follow the ratios of ib_on and ib_off to ib_diff, which hold at every corner with no trim. The ratios were set with the threshold bench at tt, with the release step folded in (see the note on the ratios of the change detector). The PMOS lines are made by PMOS diodes on vddp and carry a MIM unit each to vddp, so that the loads hold their currents when the rail moves.

| Bias | Current | Sets |
|---|---|---|
| ib_pr | 50 nA | photoreceptor gain stage |
| ib_cas | 50 nA | cascode gate, about 0.85 V at tt (scratch operating point of the bias switch, schematic) |
| ib_sf | 20 nA | follower into C1 |
| ib_diff | 60 nA | change amplifier, and through vdiff the switch gate's discharge, which copies a twentieth of it |
| ib_on | 29 nA | ON threshold, I_on against I_diff in the ON input (6/2, the amplifier's own size) |
| ib_off | 26 nA | OFF threshold, I_off against I_diff/18 in the OFF input (2/12) |
| ib_refr | 4 nA | refractory time (0.3 of it runs the refractory node down) |

## Operation

**Wake-up.** The chip holds the sequencer's rst_n low until both supplies are valid. Both level shifters power up with their outputs low, so en stays low and hold, taken from the complement output of the hold_n shifter, stays high. A wake request passes the sequencer's two-flop synchroniser, bias_en rises, and hold_cycles cycles later hold_n rises. With the default count of 32 the pixel is armed 35.5 us after the wake request at every corner. A sampled low on wake returns the sequencer to reset at once.

**Wake-up in dim light.** The pixel wakes without false events in steady light of 1 nA, the light of the wake-up rows, at every corner (wakeup bench in `signoff run signoff/bhinna_pixel.toml`, extracted pixel). It does not in dim light at the fast hot corner. In scratch runs at ff_hot with the sequencer's RTL in the run, not kept in the project, so their netlist view is not recorded here, the pixel raised ON requests after arming in steady 100 pA with the default count, and in steady 10 pA even with the longest count (255); tt stayed quiet in both. The photoreceptor leaves power-down far below its working level and climbs back on the photocurrent, which in those runs at 10 pA took most of a millisecond. An array that wakes in light of 100 pA or less must expect such ON requests after arming. The specification holds wake-up at 1 nA and sets no row at 10 pA or 100 pA.

**Events.** A request is a four-phase handshake. The comparator trips, its request rises, and the array answers with ack. ack sets the refractory node, drops the request gates' enable, which takes the request down, and drives rst high, which closes the NMOS reset switch. vdiff returns to the reset level and the comparator recovers. ack must then fall. The refractory node runs down on 0.3 of ib_refr, the enable snaps high about 1 us later, and rst runs down on a copy of I_diff taken from vdiff, so the switch opens with the same edge rate over I_diff at every corner and every ib_refr. The release step of vdiff is then +12.2 to +13.3 mV toward OFF over the five corners (model bench's chain deck, extracted, Performance), folded into the ratios, and it moves by at most 0.13 mV when ib_refr is halved or doubled (release bench, extracted, Rows of the project's own). A pixel takes at most one event in about 5 us. hold sets the same node, so the release after a wake-up has the same step as the release after an event, and it holds both comparators' second stages, so that they rest high with nothing mid-rail in power-down.

**Acknowledge rule.** A request may fall before its ack arrives. This happens when hold rises (a power-down) or when the light turns back just past the threshold. The array's acknowledge must therefore return low whenever both requests are low, not only on a falling edge of the request it answered. An ack left high keeps the reset switch closed and the pixel blind. The benches' acknowledge rises 200 ns after either request and falls as soon as both are low.

**Supply.** The whole signal path is referred to vss, and the PMOS loads' bias lines follow vddp, so the stored level moves with neither rail. A 50 mV step of vdd and vddp, 50 mV peak to peak of 100 kHz ripple on them, and a 20 mV step of the IP's vss against the chip's ground raise no request at any corner (supply bench below). The smallest moves that do are under Review runs.

## Sequencer

| Port | Width | Direction | Function |
|---|---|---|---|
| clk | 1 | input | 1 MHz |
| rst_n | 1 | input | asynchronous reset, active low |
| wake | 1 | input | asynchronous wake request, synchronised by two flip-flops |
| hold_cycles | 8 | input | hold count, read when the count loads, raised to 8 when smaller |
| bias_en | 1 | output | registered, to the en shifter |
| hold_n | 1 | output | registered, to the hold shifter |

hold_n rises exactly max(hold_cycles, 8) + 1 clock edges after the edge on which bias_en rises. The least count that meets the wake-up rows is 0 at every corner, which the sequencer raises to 8 and which arms the pixel 11.5 us after the wake request (least-count review run below).

**Bench.** `bench/sequencer_tb.sv` runs the RTL with the pixel model (typical parameters from `model/typical.args`, written by `make model-args`) in Verilator. It runs counts 0, 1, 8, 32, 95 and 255 and a count changed while counting, checks the exact edge of every release, steps the light by two each way while hold is high and fails on any request before arming, and checks that an armed pixel answers a step of each polarity. Wake drops of 0.3, 1 and 1.5 us while counting and while armed are placed against the clock edges, and for each the bench works out which edges sample it low, so both outputs must clear two edges after the first such sample and the count must restart after the last. A reset test in Icarus (`bench/sequencer_reset_tb.sv`) drives unknown and toggling inputs and fails on any unknown output during and after reset. In `signoff run signoff/bhinna_pixel.toml` the bench gives 0 failures and the reset test 0 unknown outputs. With the floor of 8 dropped (a planted fault) the bench fails 18 checks.

**Flow.** `flow/run.sh` takes the RTL through the kit's stock OpenROAD flow scripts (synthesis with Yosys and slang, floorplan, placement, clock tree, routing, fill) on a 100 x 100 um block, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5% derate on cells and nets. The clock is constrained at 10 ns, a hundred times the product's rate, so that the slack shows the room that the logic leaves. Timing is read at each corner in its own OpenROAD session on the routed block and its extracted parasitics, and the routed GDS goes through the kit's maximal KLayout DRC deck. That deck's global density rules are turned off, because they judge a whole chip after fill and not a block. The sequencer is 56 cells and 1025 um² after synthesis (1261 um², 37% of the core after routing, with the clock tree and hold buffers). Its routed GDS and LEF stay in `build/flow`.

The slacks below are the flow bench's in `signoff run signoff/bhinna_pixel.toml`, on the routed sequencer.

| Figure | Slow | Fast | Worst |
|---|---|---|---|
| Setup slack | 6.01 ns | 7.07 ns | 6.01 ns |
| Hold slack | 0.292 ns | 0.096 ns | 0.096 ns |

Routing, antenna and DRC violations are 0. Both corners use the nominal parasitics, because the platform's extraction rules carry one model.

## Performance

From `signoff run signoff/bhinna_pixel.toml`. Least and greatest are over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and the row's own conditions. The sequencer's rows run once, at the logic's own corners.

| Figure | Limit | tt | Least | Greatest | Source |
|---|---|---|---|---|---|
| ON threshold at 1 nA | 15 to 30% | 24.6% | 24.0% | 25.3% | extracted |
| OFF threshold at 1 nA | 15 to 30% | 23.7% | 22.9% | 24.0% | extracted |
| ON threshold mismatch, sigma of 30 samples (tt, ss_cold) | at most 4.5% | 2.67% | 2.67% | 2.82% | extracted |
| OFF threshold mismatch, sigma of 30 samples (tt, ss_cold) | at most 4.5% | 1.85% | 1.85% | 1.99% | extracted |
| Latency of a twofold rise at 1 nA | at most 20 us | 1.84 us | 1.70 us | 2.05 us | extracted |
| Latency of a twofold fall at 1 nA | at most 20 us | 3.03 us | 2.86 us | 3.26 us | extracted |
| Requests of the wrong polarity in the 50 us after the first | 0 | 0 | 0 | 0 | extracted |
| Requests of the right polarity per twofold step | recorded | 1 | 1 | 1 | extracted |
| Photoreceptor overshoot, 1 and 10 nA | at most 15% | 2.1% (10 nA) | 0.0% | 2.4% | extracted |
| Photoreceptor overshoot, 10 pA, 100 pA and 30 nA | recorded | 2.3% (30 nA) | 0.0% | 2.6% | extracted |
| Change amplifier overshoot, feedback closed | at most 15% | 0.0% | 0.0% | 0.0% | extracted |
| Release step of vdiff when the reset switch opens | spread at most 5 mV | +12.6 mV | +12.2 mV | +13.3 mV | extracted (model bench's chain deck) |
| Start-up glitches, both supply orders, vdd 3.0 and 3.6 V, vddl 1.08 and 1.32 V | 0 | 0 | 0 | 0 | extracted |
| Wake request to armed, steady 1 nA, default count | at most 100 us | 35.5 us | 35.5 us | 35.5 us | extracted, sequencer in Icarus |
| Requests in the 50 us after arming | 0 | 0 | 0 | 0 | extracted, sequencer in Icarus |
| Active power at 1 nA, from vdd | at most 1.5 uW (tt) | 0.703 uW | | | extracted |
| Power-down current from vdd (the core alone), dark, 70 C (tt, ss_hot, ff_hot) | at most 5 nA | 0.10 nA | 0.05 nA | 0.24 nA | extracted |
| Function bench errors | 0 | 0 | 0 | 0 | extracted, sequencer in Icarus |
| Model latency against the transistors, twofold rise at 1 nA | within 20% | 5.1% | 4.1% | 6.0% | model and extracted |
| Model latency against the transistors, twofold fall at 1 nA | within 20% | 0.05% | 0.05% | 0.72% | model and extracted |
| Model's ON threshold, 1 ms ramp at 1 nA | 15 to 30% | 21.7% | 20.9% | 22.6% | model |
| Model's OFF threshold, 1 ms ramp at 1 nA | 15 to 30% | 23.1% | 22.4% | 23.3% | model |
| Sequencer bench failures | 0 | 0 | | | RTL with the model, Verilator |
| Unknown outputs after reset | 0 | 0 | | | RTL, Icarus |
| Worst setup slack, slow and fast corners, 5% derate, 10 ns clock | at least 0 | 6.01 ns | | | routed sequencer |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.096 ns | | | routed sequencer |
| Routing, DRC and antenna violations | 0 | 0 | | | routed sequencer |

The power-down row reads the current of vdd alone, the pixel core. The bias switch on vddp (less the bias currents) and the two level shifters' input stages on vddl also draw current in power-down; no bench of the project reads them, and an array's power-down budget must add them.

**Rows of the project's own.** They hold what an array needs of the pixel beyond the specification: that it ignores its rails, draws no crowbar current when it fires, holds its stored level and releases the same way at every refractory setting. The first circuit's column is from the same benches on its extracted pixel at tt (the drift at its worst corner), run before it was replaced.

| Figure | Limit | tt | Least | Greatest | First circuit | Source |
|---|---|---|---|---|---|---|
| Requests through 50 mV steps of vdd and vddp, 50 mV peak to peak of 100 kHz ripple, 20 mV steps of vss | 0 | 0 | 0 | 0 | 24 | extracted |
| Charge per ON event from vdd, step to re-armed pixel, less idle | at most 1 pC | 0.77 pC | 0.61 pC | 0.97 pC | 166 pC | extracted |
| Charge per OFF event from vdd | at most 1 pC | 1.00 pC | 0.70 pC | 1.44 pC (ff_cold) | 231 pC | extracted |
| Time above idle plus 2 uA, ON event | at most 0.5 us | 0.05 us | 0.03 us | 0.08 us | 8.3 us | extracted |
| Time above idle plus 2 uA, OFF event | at most 0.5 us | 0.08 us | 0.03 us | 0.18 us | 10.9 us | extracted |
| Drift of vdiff in the drawn pixel, positive toward OFF | within 0.2 mV/ms | +0.005 mV/ms | +0.000 mV/ms | +0.030 mV/ms | -2.35 mV/ms (ff_hot) | extracted |
| Change of the release step at ib_refr 2 or 8 nA against 4 nA | at most 3 mV | 0.02 mV | 0.00 mV | 0.13 mV | 5.0 mV | extracted |

The OFF event's charge misses its row at ff_cold (1.44 pC) and ff_hot (1.33 pC), and sits at the limit at tt. It stays open in `signoff/pending`. The OFF comparator's second stage climbs on I_off through its output inverter's range, and the 10.6 fF of off_b wiring between the comparator under the capacitor block and the reset switch slows the edges into the reset switch's gates. At the slow corners it takes 0.70 to 0.73 pC.

**Leak rate.** The drift row gives the leak of the stored level at each corner. It is now toward OFF and tiny: the floating node carries only the NMOS switch's n+ junction. At the fastest drift, +0.030 mV/ms at ss_hot, the 60 to 70 mV from the armed level to the OFF trip (the model bench's trip level less its release step in the same run) takes over 2 s, against one background event every 25 to 30 ms in the first circuit at 70 C.

| Corner | Drift | Toward | Distance to trip | Time to a background event |
|---|---|---|---|---|
| tt | +0.005 mV/ms | OFF | 52.7 mV | about 11 s |
| ss_cold | +0.000 mV/ms | OFF | 49.2 mV | over 100 s |
| ss_hot | +0.030 mV/ms | OFF | 59.2 mV | about 2 s |
| ff_cold | +0.002 mV/ms | OFF | 47.2 mV | about 20 s |
| ff_hot | +0.027 mV/ms | OFF | 58.7 mV | about 2 s |

The function bench runs the whole circuit with the sequencer co-simulated in Icarus. It wakes the pixel, steps the light up and down by two, drops wake for 0.4 us across a clock edge, powers the pixel down while an ON request waits for its acknowledge, wakes it again for an OFF event and powers it down. The plots below are from the first circuit's tt runs and have not been remade (`make plots`, `doc/plots/plots.gp`).

![Function bench at tt](plots/function.png)

![Threshold ramps at tt](plots/threshold.png)

## Pixel model

The model in `model/` is a real-number SystemVerilog pixel with one module a stage, advanced on a fixed 10 ns step in Verilator. Its voltages are relative to their levels at 1 nA and at reset.

| Stage | Equation | Parameters from |
|---|---|---|
| photoreceptor | tau² vpr'' + 2 zeta tau vpr' + vpr = g ln(iph / 1 nA), with tau and zeta taken at 100 pA, 1 nA and 10 nA and interpolated in log(iph), so the pole follows the light | 20% steps at the three levels, fitted as a second-order response |
| follower | tau_sf vsf' + vsf = k_sf vpr | a twofold step's swing of vpr, each way |
| change amplifier | vdiff = 0 in reset, the release step when the switch opens, then tau_A vdiff' + vdiff = release - A (vsf - vsf at release), with A and tau_A for each direction | the same steps |
| comparators | trip when vdiff has stayed past the trip level for the delay | DC sweeps for the levels, a twofold step's approach for the delays |
| reset switch | requests gated by hold and en, reset held while ack, hold or !en, and for the refractory time after the last of them falls | ack pulse into the block |

The model bench (`bench/model.tcl`) runs the three block decks (`bench/model_photoreceptor.spice`, `model_chain.spice`, `model_comparator.spice`) at the corner on the extracted blocks, passes the figures to the model as plusargs, runs the model's twofold steps at 1 nA, and runs the latency deck on the extracted pixel in the same folder. The note on the model latency records how its time constants came to be read. The table below is the model bench's output in `signoff run signoff/bhinna_pixel.toml`, with the blocks and the pixel extracted.

| Parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| photoreceptor gain, mV per e-fold | 32.3 | 29.3 | 37.5 | 29.1 | 37.4 |
| tau and zeta at 100 pA | 0.96 us, 3.32 | 0.93 us, 3.38 | 1.21 us, 3.32 | 0.80 us, 3.24 | 1.03 us, 3.25 |
| tau and zeta at 1 nA | 0.23 us, 1.45 | 0.22 us, 1.50 | 0.28 us, 1.51 | 0.20 us, 1.39 | 0.25 us, 1.41 |
| tau and zeta at 10 nA | 73 ns, 0.70 | 70 ns, 0.72 | 88 ns, 0.72 | 63 ns, 0.68 | 80 ns, 0.68 |
| follower gain, time constant | 0.797, 61 ns | 0.801, 58 ns | 0.785, 73 ns | 0.805, 53 ns | 0.787, 67 ns |
| amplifier gain, ON / OFF | 7.85 / 7.87 | 8.00 / 8.02 | 8.01 / 8.04 | 7.65 / 7.68 | 7.64 / 7.69 |
| amplifier time constant, ON / OFF | 0.70 / 0.93 us | 0.65 / 0.87 us | 0.79 / 1.05 us | 0.65 / 0.86 us | 0.79 / 1.05 us |
| release step | +12.6 mV | +12.5 mV | +13.3 mV | +12.2 mV | +12.8 mV |
| ON trip level from reset, delay | -26.6 mV, 0.59 us | -24.3 mV, 0.63 us | -30.9 mV, 0.65 us | -24.1 mV, 0.53 us | -30.5 mV, 0.55 us |
| OFF trip level from reset, delay | +65.4 mV, 0.95 us | +61.7 mV, 0.97 us | +72.6 mV, 0.94 us | +59.4 mV, 0.97 us | +71.5 mV, 0.92 us |
| refractory time | 3.81 us | 4.25 us | 3.32 us | 4.15 us | 3.26 us |
| model latency, rise / fall | 1.75 / 3.03 us | 1.76 / 3.00 us | 1.93 / 3.28 us | 1.63 / 2.86 us | 1.77 / 3.14 us |
| transistor latency, rise / fall | 1.84 / 3.03 us | 1.85 / 3.00 us | 2.05 / 3.26 us | 1.70 / 2.86 us | 1.87 / 3.12 us |

The model's ON latency is short by 4 to 6% at every corner. Its ON and OFF thresholds on a 1 ms ramp read 21 to 23%, against the transistors' 24 to 25% ON and 23 to 24% OFF, because a trip level with one delay does not carry the first stage's longer lag on a slow ramp (see the note on the ramp error). The model's parameters at tt in `model/typical.args`, which the sequencer bench and the plots below use, were written by `make model-args` from this circuit's extracted blocks.

**Flicker.** `make model-plots` runs the model at tt (parameters of `model/typical.args`) under light that swings sinusoidally at 100 Hz around 100 pA, 1 nA and 10 nA, and counts the events of each polarity over four periods after a warm-up period. A swing of ±10% moves the log intensity by 0.20 ln units peak to peak, short of both thresholds, and raises nothing. ±25% raises 1.25 ON events in each rising half period (one period of four takes a second) and one OFF event in each falling half, and ±50% raises 4 ON and 3 OFF events. No event of the wrong polarity came in any case. The three light levels give the same counts, because at 100 Hz even the photoreceptor at 100 pA (2 zeta tau of about 6.4 us) follows the light, and the refractory time of about 4 us is far shorter than a half period.

| Depth | ON per rising half | OFF per falling half |
|---|---|---|
| ±10% | 0 | 0 |
| ±25% | 1.25 | 1 |
| ±50% | 4 | 3 |

![Flicker responses](plots/flicker.png)

**Contrast response.** The curve gives the probability that a step of light from 1 nA raises an event of its polarity, against the step's contrast. The model at tt finds the least step that fires by bisection (21.5% up, 22.9% down). The spread over pixels is the threshold sigma of the 300-sample mismatch run at tt on this circuit (2.81% ON and 1.76% OFF, review runs below), applied as a normal distribution around the model's threshold.

![Contrast-response curve](plots/contrast_response.png)

## Drawn core

![Pixel core](plots/pixel_layout.png)

The picture is made by `make layout-plot` (`doc/plots/pixel_layout.py`) from `build/layout/pixel.gds`. C1 and C2 sit in one 3 x 5 array of MIM units at the left, C2 at its centre and C1's ten units point-symmetric around it, on one shared Metal5 plate that is the floating node, with a Metal4 shield on vss beneath. The corner units are dummies with both plates on vss. Under the shield sit the change amplifier's devices and both comparators, drawn into the amplifier's footprint on Metal1 to Metal3 only: the three input NMOS in one row and the three PMOS loads in another, in one orientation. The follower and the photoreceptor with Cc share the top of the right column, and the reset switch sits below them.

| Block | Size (um) |
|---|---|
| photoreceptor | 12.1 x 11.15 |
| source_follower | 9.76 x 4.9 |
| change_amp with comparator_on and comparator_off in its footprint | 12.84 x 28.4 |
| reset_switch | 16.65 x 9.03 |
| pixel | 29.84 x 30.0 |

The six threshold gates all sit under the Metal4 shield, except 5% of the amplifier's gate beside the opening where the floating node's via comes down (`doc/plots/gate_cover.py`, note on the comparator layouts). The extraction gives the floating node 23.2 fF to vss, mostly the shield, 1.52 fF to vdiff and 0.04 fF to rst. The change amplifier's closed-loop gain is 7.86 at tt on its extraction against 7.96 on the schematic (`signoff/pixel_layout.toml`).

## Review runs

These runs are too long or too rare for every landing. Each is a make target on `review/review.toml` (or on `signoff/bhinna_pixel.toml` where named), with the drawn blocks on their extractions, and each result below, failures too, is from its last run on this circuit.

**Crossed corners** (`make crossed`). Each block's shortest bench ran at the crossings of the specification's ranges that the locked corners do not reach: ss at 0 C and 3.6 V, ff at 70 C and 3.0 V, sf and fs at 0 C and 70 C (3.3 V), and the passives against the transistors (ss with bcs, ff with wcs). The startup bench ran each at vdd 3.6 V and vddl 1.08 V, where the shifter's pull-downs are weakest against its PMOS pair. Every row held at every crossing.

| Corner | ON | OFF | Rise | Fall | Overshoot, 10 nA | Release | Release change | Drift | Start-up | Armed |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 0 C, 3.6 V | 24.7% | 24.0% | 1.85 us | 3.02 us | 1.9% | +12.8 mV | 0.00 mV | +0.000 mV/ms | 0 | 35.5 us |
| ff, 70 C, 3.0 V | 24.5% | 23.5% | 1.87 us | 3.11 us | 2.4% | +13.3 mV | 0.17 mV | +0.028 mV/ms | 0 | 35.5 us |
| sf, 0 C | 25.4% | 24.1% | 1.80 us | 2.94 us | 2.0% | +13.1 mV | 0.01 mV | +0.001 mV/ms | 0 | 35.5 us |
| sf, 70 C | 24.5% | 23.2% | 1.99 us | 3.19 us | 2.1% | +14.0 mV | 0.06 mV | +0.030 mV/ms | 0 | 35.5 us |
| fs, 0 C | 24.7% | 24.0% | 1.75 us | 2.94 us | 2.0% | +12.3 mV | 0.00 mV | +0.001 mV/ms | 0 | 35.5 us |
| fs, 70 C | 23.9% | 23.4% | 1.93 us | 3.20 us | 2.1% | +13.2 mV | 0.06 mV | +0.026 mV/ms | 0 | 35.5 us |
| ss, 0 C, 3.0 V, passives bcs | 27.0% | 24.3% | 1.82 us | 2.87 us | 2.1% | +14.3 mV | 0.01 mV | +0.003 mV/ms | 0 | 35.5 us |
| ff, 70 C, 3.6 V, passives wcs | 22.8% | 23.1% | 1.93 us | 3.27 us | 1.9% | +12.3 mV | 0.04 mV | +0.022 mV/ms | 0 | 35.5 us |

Every step raised one request of its own polarity and none of the other, and no request came in the 50 us after arming. The release step (change_amp bench) stays within 12.3 to 14.3 mV over the crossings, inside the ±5 mV spread that the budget allows, and the passives against the transistors spread the ON threshold most, because C2's corner moves the gain.

**Second ramp rate** (`make review-ramp`). The threshold bench on its 1 ms ramp and on one three times slower:

| Corner | ON, 1 ms | ON, 3 ms | OFF, 1 ms | OFF, 3 ms |
|---|---|---|---|---|
| tt | 24.6% | 23.9% | 23.7% | 23.4% |
| ss_hot | 24.0% | 23.3% | 22.9% | 22.6% |

OFF now agrees within 0.3%, inside the 0.5% that the design review allows, but ON differs by 0.70 to 0.73%, so this item stays open in `signoff/pending`. The first circuit read 0.9 to 1.3% apart. The crossed corners' runs of the same two ramps give 0.59 to 0.74% ON and 0.22 to 0.41% OFF. The ON first stage still swings n1 by about 0.5 V, partly through its 6/2 input's gate-drain capacitance, before the second stage trips (note on the ramp error).

**Mismatch, 300 samples** (`make review-mismatch`, `signoff/bhinna_pixel.toml`). All 300 samples ran at tt, and 299 at ss_cold: sample 35 at ss_cold stopped with ngspice's "timestep too small" at 20.1 us, just after the hold release, where the release enable snaps high. That failure stays open in `signoff/pending`. The figures of the samples that ran:

| Corner | Samples | ON mean | ON sigma | OFF mean | OFF sigma | ON range | OFF range |
|---|---|---|---|---|---|---|---|
| tt | 300 | 25.0% | 2.81% | 23.5% | 1.76% | 17.7 to 32.3% | 16.9 to 28.3% |
| ss_cold | 299 | 25.2% | 2.96% | 23.9% | 1.87% | 17.6 to 33.0% | 16.7 to 28.9% |

Both sigmas are well inside 4.5%, and close to the 30-sample figures under Performance. Single samples reach 33.0% ON and 16.7% OFF, outside the window that the nominal thresholds must meet.

**Photoreceptor noise** (`make review-noise`). An estimate from `.noise` at 1 nA, because ngspice has no periodic noise analysis and its devices are silent in transient. The photocurrent's shot noise is added by the bench. The output noise of vpr integrated from 1 Hz to 100 MHz, divided by vpr's move per e-fold of light, gives the rms contrast noise:

| Corner | vpr noise | vpr per e-fold | Contrast noise, rms |
|---|---|---|---|
| tt | 0.90 mV | 32.3 mV | 2.8% |
| ss_cold | 0.81 mV | 29.3 mV | 2.8% |
| ss_hot | 0.95 mV | 37.5 mV | 2.6% |
| ff_cold | 0.89 mV | 29.2 mV | 3.1% |
| ff_hot | 1.03 mV | 37.4 mV | 2.8% |

The integral starts at 1 Hz and includes the devices' flicker noise, so it is an upper estimate for events a few milliseconds apart. It covers the photoreceptor alone. The flicker noise of the amplifier's and comparators' NMOS inputs, which enters at vdiff, is not estimated yet and is listed in `signoff/pending`.

**Photoreceptor loop** (`make review-phase`). The loop is cut at vpr in the block's own netlist, and its gain is taken by Middlebrook's double injection from `.ac`. The phase margin falls as the light rises and the input pole moves up, as intended:

| Corner | 1 nA | 10 nA | 20 nA | Crossover at 20 nA |
|---|---|---|---|---|
| tt | 84.5 deg | 65.7 deg | 57.7 deg | 4.2 MHz |
| ss_cold | 84.7 deg | 67.3 deg | 59.3 deg | 4.5 MHz |
| ss_hot | 84.9 deg | 67.9 deg | 60.1 deg | 3.5 MHz |
| ff_cold | 84.0 deg | 63.4 deg | 55.4 deg | 4.7 MHz |
| ff_hot | 84.2 deg | 64.0 deg | 56.3 deg | 3.7 MHz |

The loop gain at DC is 75 to 77 dB.

**Least count** (`make review-wakeup`, `signoff/bhinna_pixel.toml`). With hold_cycles at 0, which the sequencer raises to 8, the pixel is armed 11.5 us after the wake request with no spurious request in the following 50 us, at every corner and both logic supplies. In power-down the floating node sinks toward 0.1 V and climbs back on I_diff at wake, and even the least count leaves it time enough at every corner, since no request came. The least count that meets the wake-up rows is therefore 0 at every corner.

| Corner | Armed, count 0 | Spurious requests |
|---|---|---|
| tt, ss_cold, ss_hot, ff_cold, ff_hot | 11.5 us | 0 |

**Supply and ground** (`make review-supply`). The 3.3 V rail (vdd and vddp together) moved by up to ±200 mV after arming at 1 nA, as a 1 us step and as a 1 ms ramp, and the IP's vss stepped against the bench's ground by up to ±200 mV with 1 us edges, in steps of 5, 10, 20, 30, 50, 70, 100, 150 and 200 mV:

| Corner | Rail step | Rail ramp, 1 ms | vss step |
|---|---|---|---|
| tt | none to ±200 mV | none to ±200 mV | none to ±200 mV |
| ss_cold | none to ±200 mV | none to ±200 mV | none to ±200 mV |

No move up to 200 mV raised a request. The first circuit raised one at 4 to 6 mV of rail or 5 mV of vss.

**Series resistor of the MIM** (`make mim-leak`). Eleven 2.6 x 2.6 um cap_cmim units on a node with no DC path and no transistor: with the node on their top plates it lost 0.78 mV/ms (about 90 fA at tt), and on their bottom plates it did not move. The floating node is therefore on the bottom plates (see the note on the MIM series resistor). This run has no transistor and was not repeated.

## Planted faults

Each is a patch in `tests/faults/` that signoff applies to a copy of the project, and each must turn a met item into a missed one. The figures are from `make test` on this circuit (the shield fault from a run of the supply bench on a patched copy at tt and ss_cold).

| Fault | Caught by |
|---|---|
| hold taken from the hold shifter's true output | startup row, 12 to 14 glitches |
| ON comparator's bias diode drawn 2 um long instead of 4 um | the model's ON threshold, 38.8 to 42.6% |
| floor of 8 dropped from the sequencer's count | sequencer bench, 18 failures |
| C1 and C2 drawn with the floating node on their top plates | LVS of the change amplifier (vsf and vdiff shorted) |
| the Metal4 shield under C1 and C2 tied to vdd instead of vss | supply row, one request at each 50 mV rail step |

A discharge of the switch's gate biased from vb_refr instead of vdiff was tried as a fault for the release row. With the amplifier at 60 nA it moves the release step by only 0.02 mV between 2 and 8 nA of ib_refr, so it is no slip that matters here and was not kept.

## Not met

Four items stay open in `signoff/pending`, each with its figures: the OFF event's charge at the fast corners (1.44 pC at ff_cold, 1.33 pC at ff_hot, against 1 pC), the ON threshold's agreement between the 1 ms and 3 ms ramps (0.70% at tt and 0.73% at ss_hot, against 0.5%, a review run), one of the 300 mismatch samples at ss_cold that stopped with a simulator error (a review run), and the noise estimate of the amplifier's and comparators' inputs, which is not made yet.
