# bhinna-pixel

bhinna-pixel is one temporal-contrast pixel of a dynamic vision sensor on IHP SG13G2. It raises an ON or OFF request when the log of the light on its photodiode moves by a set contrast (about 24%), and it does so within a few microseconds at 1 nA of photocurrent. The pixel runs from a 3.0 to 3.6 V rail on sg13_hv devices with cap_cmim capacitors. A small wake-up sequencer at 1.2 V switches its biases on and holds its change amplifier in reset until the photoreceptor has settled, so a whole array can be powered down between bursts and, in steady light of 1 nA, wake without false events at every corner. In dim light (100 pA and below) at the fast hot corner it raises ON requests after arming with the default count, and at 10 pA even with the longest count (datasheet, Operation).

```
 pd ──► photoreceptor ──vpr──► source follower ──vsf──┤C1├─┬─► change amp ──vdiff──┬─► ON comparator  (on)    ──┐
 (Iph ∥ 30 fF)  (Mn + cascode, Mfb, Cc)           float └──┤C2├──┘ ▲ NMOS reset switch └─► OFF comparator (off_b)  ──┤
        all referred to vss                             NMOS input │ (rst)                                          ▼
 sequencer (1.2 V) ──bias_en, hold_n──► level shifters ──en, hold──► bias switch      reset switch: rst, refr ◄── req_on, req_off / ack
```

The photoreceptor turns the photocurrent into a voltage that moves about 32 mV per e-fold of light. The follower copies it onto C1 (ten MIM units), and the inverting NMOS amplifier multiplies the change since its last reset by C1/C2. The floating node is the MIMs' bottom plate, one Metal5 plate under the whole array, and it sits at the amplifier NMOS's own Vgs above vss. The whole signal path is referred to vss, and the PMOS loads hang on bias lines made by PMOS diodes on the same rail, so a step, ripple or slow drift of the 3.3 V rail, or a step of vss with everything on it, moves no signal. Two NMOS-input comparators watch vdiff. Each has a current-starved first stage, a second stage whose pull-up is a copy of its bias current with regeneration, and a weak output inverter, so every gate after them sees edges of nanoseconds and no gate idles in its switching range. Their thresholds are set by the ratio of each comparator's bias current to I_diff alone.

An event is a four-phase handshake. The acknowledge sets the refractory node, drops the request gates' enable and closes the NMOS reset switch at once, and the amplifier stores the new level. After ack falls the refractory node runs down on a fraction of ib_refr, the enable snaps high, and the switch's gate runs down on a copy of I_diff, so the release step is the same at every corner and every refractory setting. hold sets the same node, so the release after a wake-up has the same edge and offset as the release after an event, and it also holds the comparators' second stages, so that nothing rests mid-rail in power-down.

## Results

The pixel core is drawn by Magic scripts in `layout/` (29.84 x 30.0 um). `signoff run signoff/pixel_layout.toml` ends SIGNOFF PASS, with zero DRC errors and an LVS match on the six blocks and the pixel. In `signoff run signoff/bhinna_pixel.toml` every deck that instantiates the pixel runs its flat extraction, and every block bench runs its block's extraction. The level shifters, the bias switch and the logic buffers are not drawn and stay on their schematics, so signoff's table says "on the schematic" for those rows. The figures below are that run's, on the extracted pixel unless the row says otherwise, with the least and greatest over the five corners. The specification's limits are in `signoff/bhinna_pixel.limits.toml`, and every row and part not met or not built yet is in `signoff/pending`.

| Row of the specification | Limit | tt | Least to greatest | Run |
|---|---|---|---|---|
| ON contrast threshold at 1 nA | 15 to 30% | 24.6% | 24.0 to 25.3% | threshold bench |
| OFF contrast threshold at 1 nA | 15 to 30% | 23.7% | 22.9 to 24.0% | threshold bench |
| ON threshold mismatch, sigma of 30 samples (tt, ss_cold) | at most 4.5% | 2.67% | 2.67 to 2.82% | threshold bench, fixed seeds |
| OFF threshold mismatch, sigma of 30 samples (tt, ss_cold) | at most 4.5% | 1.85% | 1.85 to 1.99% | threshold bench, fixed seeds |
| Latency of a twofold rise, 1 nA | at most 20 us | 1.84 us | 1.70 to 2.05 us | latency bench, ratio 2 |
| Latency of a twofold fall, 1 nA | at most 20 us | 3.03 us | 2.86 to 3.26 us | latency bench, ratio 0.5 |
| Wrong-polarity requests in the 50 us after the first | 0 | 0 | 0 | latency bench |
| Photoreceptor overshoot at 1 nA and 10 nA | at most 15% | 0.0% and 2.1% | 0.0 to 2.4% | overshoot bench |
| Change amplifier overshoot | at most 15% | 0.0% | 0.0% | change_amp bench |
| Start-up glitches, both supply orders | 0 | 0 | 0 | startup bench |
| Wake request to armed, 1 nA | at most 100 us | 35.5 us | 35.5 us | wakeup bench, sequencer in Icarus |
| Requests in the 50 us after arming | 0 | 0 | 0 | wakeup bench |
| Active power at 1 nA and 3.3 V | at most 1.5 uW | 0.703 uW | (tt only) | power bench |
| Power-down current from vdd (the core alone), dark, 70 C | at most 5 nA (stretch) | 0.10 nA | 0.05 to 0.24 nA | powerdown bench |
| Function errors, whole circuit | 0 | 0 | 0 | function bench, sequencer in Icarus |
| Model latency against the transistors, twofold rise | within 20% | 5.1% | 4.1 to 6.0% | model bench, model and extracted |
| Model latency against the transistors, twofold fall | within 20% | 0.05% | 0.05 to 0.72% | model bench, model and extracted |
| Sequencer bench failures | 0 | 0 | | sequencer bench, RTL with the model in Verilator |
| Unknown outputs after reset | 0 | 0 | | sequencer bench, Icarus |
| Worst setup and hold slack, slow and fast corners, 5% derate | at least 0 | 6.01 ns and 0.096 ns | | flow bench, routed sequencer |
| Routing, DRC and antenna violations | 0 | 0 | | flow bench, routed sequencer |

The project's own rows hold what a chip needs of the pixel beyond the specification. The first circuit's figures are from the same benches on its extracted pixel (tt, or the worst corner where named).

| Row of the project's own | Limit | tt | Least to greatest | First circuit |
|---|---|---|---|---|
| Requests through 50 mV rail steps, 100 kHz ripple and 20 mV vss steps | 0 | 0 | 0 | 24 at tt |
| Charge per ON event, from vdd | at most 1 pC | 0.77 pC | 0.61 to 0.97 pC | 166 pC |
| Charge per OFF event, from vdd | at most 1 pC | 1.00 pC | 0.70 to 1.44 pC (open) | 231 pC |
| Time above idle plus 2 uA in an ON / OFF event | at most 0.5 us | 0.05 / 0.08 us | up to 0.08 / 0.18 us | 8.3 / 10.9 us |
| Drift of the stored level, positive toward OFF | within 0.2 mV/ms | +0.005 mV/ms | +0.000 to +0.030 mV/ms | -2.35 mV/ms at ff_hot |
| Change of the release step, ib_refr 2 or 8 nA against 4 nA | at most 3 mV | 0.02 mV | 0.00 to 0.13 mV | 5.0 mV |
| Model's ON and OFF thresholds | 15 to 30% | 21.7% and 23.1% | 20.9 to 23.3% | |

The OFF event's charge misses its row at the fast corners and is listed in `signoff/pending` with its figures. So are the ON threshold's agreement between the 1 ms and 3 ms ramps (a review run, 0.70% against 0.5%), one of the 300 mismatch samples at ss_cold that stopped with a simulator error, and the noise estimate of the amplifier's and comparators' inputs, which is not made yet.

In CI (`.ci/run` on a fresh clone, 1142 s wall and 102 CPU-minutes on 8 cores, over the 90 CPU-minutes budgeted, which `signoff/pending` lists) `signoff/pixel_layout.toml` ends SIGNOFF PASS and `signoff/bhinna_pixel.toml` ends SIGNOFF OPEN, with the OFF event's charge as its one open row. All five planted faults are caught: the hold shifter's true output used for hold (startup row, 12 to 14 glitches), the ON bias diode drawn half as long (the model's ON threshold, 38.8 to 42.6%), the floor of 8 dropped from the sequencer (18 failures of its bench), the Metal4 shield under C1 and C2 tied to vdd (supply row, two requests at every corner) and the MIMs drawn with the floating node on their top plates (LVS). Every pixel bench runs at all five corners (tt, ss_cold, ss_hot, ff_cold and ff_hot). The datasheet (`doc/datasheet.md`) gives the least and greatest values, the model's parameters at each corner, and the recorded review runs outside CI (crossed corners, a second ramp rate, 300 mismatch samples, noise, phase margin, least count, rail and ground steps).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, which runs the benches at every corner and holds each figure to the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which CI prints.

## Set-up and use

The machine image carries ngspice, Icarus Verilog, Verilator, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Magic, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`. On a fresh machine, the first command below installs the rest and runs the main job, the function bench on the whole circuit at tt, on the drawn core. The second installs the same and runs the tests, as CI does.

```
apt-get update && apt-get install -y --no-install-recommends make tcl g++ && make
apt-get update && apt-get install -y --no-install-recommends make tcl g++ && make test
```

| Target | What it does |
|---|---|
| `make` | builds the sequencer for co-simulation and the drawn core, and runs the function bench at tt |
| `make layout` | draws the six blocks and the pixel into `build/layout` (GDS and Magic views) |
| `make test` | runs the Tcl measurement tests (`tests/all.tcl`), then `signoff run` on every configuration in `signoff/` |
| `make sim BENCH=latency CORNER=ss_hot` | runs one bench at one corner, nominal only |
| `make model` | builds the pixel model and its runs with Verilator into `build/model` |
| `make model-args` | rewrites `model/typical.args`, the model's parameters at tt from the extracted blocks |
| `make model-plots` | remakes `doc/plots/flicker.png` and `contrast_response.png` from the model (needs `gnuplot-nox`) |
| `make sequencer-bench` | runs the sequencer's Verilator bench with the model and its reset test in Icarus |
| `make flow` | takes the sequencer through the stock OpenROAD flow into `build/flow` |
| `make plots` | remakes `doc/plots/function.png` and `threshold.png` from the tt runs (needs `gnuplot-nox`) |
| `make layout-plot` | remakes `doc/plots/pixel_layout.png` from the drawn pixel |
| `make review` | the recorded review runs outside CI, each also a target of its own (`crossed`, `review-ramp`, `review-mismatch`, `review-noise`, `review-phase`, `review-wakeup`, `review-supply`, `mim-leak`) on `review/review.toml` |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, with the reason for each size beside the device |
| `layout/` | one Magic Tcl script a drawn block, and the pixel's |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `model/` | the real-number pixel model, one module a stage, its runs in `model/bench/` and its parameters at tt |
| `flow/` | the sequencer's stock OpenROAD flow: configuration, constraints and the script that runs it |
| `bench/` | the ngspice decks, their shared rig, the command benches (model, sequencer, flow), the sequencer's testbenches, the Tcl measurements in `bench/lib/`, and `blocks.toml`, the blocks and benches that the sign-off and review configurations share |
| `tests/` | tcltest cases of the measurements, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `review/` | the configuration of the review runs and crossed corners, which CI does not run |
| `doc/` | datasheet, design-review table, design notes and plots |
