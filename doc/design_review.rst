Design review
=============

The plan was reviewed by working concrete cases through it before the circuit was designed. The table keeps each fault that was shown, with its severity, the fix and the test or run that covers it now. A second review added R2-1 and R2-2. A review of the first circuit and of the plan for the drawn core, the model and the logic added DR-11 to DR-14. A review of the signed-off first pixel as a chip would use it, and of the plan for the change detector referred to vss, added DR-15 to DR-22. DR-1 and DR-12 describe the first circuit, which DR-15 to DR-18 replace.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The reset switch is PMOS, because an NMOS gated at vdd has only about 0.55 V of drive at the reset level. Its release charge lowers vdiff toward ON. Uncorrected it is tens of millivolts, and at ff_cold a 15 mV spread already pulls the ON threshold under 15%.
     - blocks threshold_on
     - The switch is released by the slow rst_b edge of the refractory node. A dummy of the switch's own size (0.3/0.45) on the floating node is turned fully on early in that edge and halves the step at every corner (-8.9 to -11.2 mV, change_amp bench in the whole signoff run, schematic). The rest is folded into I_on. The two attempts are in the note on the release step.
     - change_amp bench prints release_mv at every corner. Threshold rows at every corner.
   * - DR-2
     - The OFF comparator rests high and falls on OFF. Taken as active high, req_off would rise as soon as hold falls.
     - blocks wakeup_spurious, wrong_polarity, function
     - off_b is active low, and the reset switch inverts it before the hold gate. The trip directions are written into the comparator's description.
     - The wakeup bench prints on, off_b, req_on and req_off 64 us after arming (on_v, off_b_v, req_on_v, req_off_v) at every corner, and its spurious count. The function bench counts errors at every corner.
   * - DR-3
     - Both shifters power up with out low. If hold came from out, a 3.3 V rail that ramps before vddl would leave the requests ungated.
     - blocks startup
     - The sequencer drives hold_n, and hold is the complement output of its shifter. vdd and vddp ramp together. rst_n stays low until both supplies are valid.
     - startup bench, both supply orders, at every corner and both ends of both supplies.
   * - DR-4
     - At ss, 0 C, vdd 3.6 V and vddl 1.08 V the shifter's PMOS pair is strongest and its pull-downs weakest. Pull-downs sized at 3.0 V would fail there.
     - degrades margin
     - Pull-downs are sized with at least twice the strength needed to flip the pair at that point.
     - startup row with its ``at`` conditions, which also switches both shifters after the ramps (R2-1).
   * - DR-5
     - A 0.4 us wake drop between clock edges, with outputs that change at once, would close the switch on an unbiased amplifier and re-arm with no count. The result is a burst of false ON requests.
     - degrades margin
     - wake passes two flip-flops, both outputs come from registers, and a sampled low clears the sequence.
     - function bench, whose 0.4 us drop spans a clock edge, so the sequencer clears and re-arms. The sequencer bench drops wake for 0.3, 1 and 1.5 us while counting and while armed, and checks that both outputs clear two edges after the first low sample.
   * - DR-6
     - A count of 0 releases hold while the bias lines settle. A decrement ahead of the zero test turns 0 into 256 cycles. A count changed mid-run can wrap.
     - degrades margin
     - The count is loaded once at wake and raised to 8 when smaller, and the zero test comes before the decrement.
     - The least count, 0 (loaded as 8), arms the pixel 11.5 us after wake with no spurious request at every corner and both logic supplies (``make review-wakeup``, extracted pixel). The sequencer bench runs counts 0, 1, 8, 32, 95 and 255 and a count changed while counting, and checks every release edge.
   * - DR-7
     - The OFF output falls on its small sink, so the OFF delay is a few microseconds. On a fast ramp that delay reads as a higher threshold, and a slow ramp costs CPU time.
     - degrades margin, CI time
     - ON and OFF delays are budgeted apart. The threshold ramp has a 1 ms time constant, which by estimate (delay over time constant) keeps the ramp error under 0.2% contrast at 4 us of delay.
     - latency at ratio 0.5 at every corner. The threshold bench at two ramp rates (``make review-ramp``): on the first circuit's extracted pixel a ramp three times slower read 0.9 to 1.3% lower at tt and ss_hot, because its single current-starved stage needed about 1 V of output swing. The change detector referred to vss has a second stage that trips after a few hundred millivolts of the first stage's swing (DR-20).
   * - DR-8
     - Counted in contrast rather than ln units, the mismatch budget left a 30-sample estimate near the 4.5% limit.
     - degrades margin
     - Comparator and amplifier PMOS at 4 um2, all three sinks at 12 um2.
     - mismatch_on and mismatch_off at tt and ss_cold, 30 samples, extracted pixel. ``make review-mismatch`` ran 300 samples at tt and ss_cold on the first circuit's extracted pixel, all 600 complete once the threshold bench stopped each ramp at its first request: sigma 2.58% ON and 1.69% OFF at tt, 2.77% and 1.81% at ss_cold. On the change detector referred to vss it gives 2.81% ON and 1.76% OFF at tt (300 samples) and 2.96% and 1.87% at ss_cold (299 of 300; one stopped with a simulator error, listed in ``signoff/pending``).
   * - DR-9
     - With one unit of Cc the photoreceptor's damping falls to about 0.5 at 10 to 20 nA.
     - degrades margin
     - Cc is two units.
     - overshoot at 1 and 10 nA at every corner, and at 10 pA, 100 pA and 30 nA recorded. The loop's phase margin at 20 nA from ``.ac`` is 55 to 60 degrees over the five corners, and 63 to 68 degrees at 10 nA (``make review-phase``, extracted photoreceptor).
   * - DR-10
     - Ratios from the formula ignore finite gain, the amplifier's capacitance beside C2 and the comparator's slewing, and put the ON threshold near the top of its window.
     - blocks threshold_on
     - I_on and I_off come from the threshold bench at tt (29 nA and 26 nA against 60 nA in the amplifier).
     - threshold rows at every corner.
   * - R2-1
     - The start-up row ran the hardest shifter corner only while the sequencer held its outputs low, so no pull-down ever had to flip the pair there.
     - blocks startup at ss with vdd 3.6 V
     - After each supply ramp the start-up bench drives bias_en and hold_n high and low again. A missing or late change of en or hold counts as a glitch.
     - startup row at every corner and both ends of both supplies.
   * - R2-2
     - A request can fall before its acknowledge, either when hold rises or when the light turns back near the threshold. A user that lowers ack only on the request's falling edge then keeps ack high, and the reset switch stays closed.
     - degrades function
     - The interface rule says a request may fall before ack, and ack must return low whenever both requests are low. The bench's acknowledge follows that rule.
     - function bench, with a power-down between an ON request and its withheld ack, then a wake and an OFF event.
   * - DR-11
     - With the pixel armed under steady light, vdiff drifted toward OFF by about 14 mV/ms at tt. The kit's cap_cmim puts 55 mohm in series with its first terminal, and ngspice's round-off on eleven of them on the floating node was a false current of about 140 fA. It biased the ramp thresholds by about 2% contrast, and slow rises raised no ON event.
     - blocks threshold and every slow response
     - C1 and C2 are turned round, so the floating node is the MIMs' second terminal, the Metal5 bottom plate, which carries no resistor. The remaining drift is the switch and dummy junction leakage, toward ON.
     - drift bench at every corner, held within 3 mV/ms by a row of the project's own. ``make mim-leak`` shows the cause on eleven MIMs with no transistor. Threshold rows rerun at every corner.
   * - DR-12
     - The floating node follows vdd while vsf is referred to ground, so a rail change between two resets reaches the comparators multiplied by about 8.7. A few millivolts raise a request.
     - degrades function in a chip
     - The datasheet states how far the rail may move between events, from the smallest step and slow ramp that raise a request. A ground-referred amplifier is later work.
     - supply bench (``make review-supply``), steps of 1 us and ramps of 1 ms up and down at tt and ss_cold, recorded in the datasheet.
   * - DR-13
     - The pixel's schematic kept its estimated wire loads, which LVS refuses as ideal elements, and with only the leaves drawn the extracted rows would never see the wiring between blocks.
     - blocks LVS of pixel
     - The drawn blocks and pixel lose their cparasitic loads, and pixel is listed with its own layout, so its flat extraction stands in every deck that instantiates it.
     - ``signoff/pixel_layout.toml``, DRC and LVS of the six drawn cells. Extracted rows at every corner.
   * - DR-14
     - A decrement placed before the zero test changes nothing in this sequencer, because the nonblocking test reads the old count. A bench that checks only bounds also passes a release one edge early.
     - a planted fault that cannot be caught
     - The sequencer bench checks the exact edge on which hold_n rises, max(N, 8) + 1 edges after bias_en, for every count, and the planted slip moves that edge.
     - sequencer bench (``bench/sequencer_tb.sv``) in ``signoff/bhinna_pixel.toml``, and the planted fault that drops the floor of 8 (``tests/faults/sequencer_floor.patch``), which makes counts 0 and 1 release 8 and 7 edges early.
   * - DR-15
     - The first circuit's floating node sat at vdd less the amplifier PMOS's Vsg while vsf was referred to vss, so a rail move reached the comparators about 11 times. A 4 to 5 mV rail drop raised ON, 50 mV of 100 kHz ripple gave 17 to 24 requests in 235 us, and a 5 mV step of the IP's vss raised a request.
     - degrades function in a chip
     - NMOS-input amplifier and comparators referred to vss, PMOS loads on bias lines made by PMOS diodes on vddp with their capacitance to vddp.
     - supply bench at every corner: 50 mV steps of vdd and vddp up and down, 50 mV peak to peak of 100 kHz ripple, 20 mV steps of the IP's vss, requests held at 0 by the supply_requests row. ``make review-supply`` finds the smallest rail step, 1 ms ramp and vss step that raise a request. The planted fault that ties the Metal4 shield under C1 and C2 to vdd is caught by the supply row.
   * - DR-16
     - The first circuit's dummy inverter read the slow rst_b edge and drew up to 38 uA for several microseconds at every release, 121 pC after each hold release against 2 pC idle, and its comparator outputs crawled through the request gates' range for tens of microseconds.
     - degrades function in a chip
     - No logic gate reads a slow node. Each comparator has a second stage whose pull-up is a copy of its bias current, with regeneration, and a weak skewed output inverter. The refractory node is read by an inverter whose pull-down is a copy of ib_refr and which snaps through feedback. The design failures met on the way are in the note on the comparator output stage.
     - event_charge bench at every corner: charge per event at most 1 pC and time above idle plus 2 uA at most 0.5 us, each way.
   * - DR-17
     - The first circuit's PMOS switch and dummy put p+ junctions in the n-well at vdd on the floating node: 2.1 to 2.35 mV/ms toward ON at 70 C, a background ON event every 25 to 29 ms.
     - degrades function at 70 C
     - NMOS switch with one n+ junction on the floating node, no dummy, diffusion under metal.
     - drift bench on the drawn pixel itself (its flat extraction) at every corner, within 0.2 mV/ms.
   * - DR-18
     - The first circuit's release step moved with ib_refr (-19.1 to -27.4 mV from 2 to 8 nA) and doubled on extraction through rst_b wiring beside the floating node. An NMOS switch whose gate edge is timed by ib_refr would add a term that moves by several millivolts when ib_refr is halved or doubled.
     - degrades margin, blocks the refractory setting
     - The switch's gate runs down on a copy of I_diff taken from vdiff at its reset level, so its edge rate over I_diff is fixed. ib_refr only times the refractory node. No swinging wire runs beside the floating node.
     - release bench on the drawn pixel at ib_refr 2, 4 and 8 nA, the change from 4 nA within 3 mV (release_change). With the amplifier at 60 nA even a discharge biased from vb_refr moves the step by only 0.02 mV, so that slip is no planted fault here.
   * - DR-19
     - The first core had the amplifier's pair under the MIM block and its shield and the comparators' inputs in the open, a fixed offset in both thresholds that no simulation shows.
     - degrades margin
     - The six threshold devices share one cover, all under the capacitor block and its shield.
     - the comparator layout note gives the cover over each of the six gates, measured on the drawn pixel by ``doc/plots/gate_cover.py``: all under the Metal4 shield, except 5% of the amplifier's gate beside the floating node's via opening.
   * - DR-20
     - An ON first stage on a few nA lags a slow ramp by sqrt(2 Q n UT / (I_on G tau)), which kept the 1 ms and 3 ms ramps 0.6 to 1.8% apart, and ratios computed with 317 mV of vdiff per ln unit put the thresholds off.
     - blocks the ramp agreement and the latency budget
     - The ON input is the amplifier's own size (6/2) and carries I_diff, 60 nA, at the reset level against its 29 nA load. The OFF input is an eighteenth of the amplifier's W/L (2/12), by a longer L. The ratios come from the threshold bench at tt with the release step folded in (note on the ratios of the change detector).
     - threshold at two ramp rates (``make review-ramp``) at tt and ss_hot; latency rows at every corner.
   * - DR-21
     - A vss step with the photodiode returned to the bench's ground pushes 0.6 fC through the feedback transistor, a light pulse that trips OFF, so the row would test the bench.
     - a row that tests the wrong thing
     - Every bench returns the photodiode and its 30 fF to the IP's vss pin. The supply bench keeps the IP's vss apart from the bench's ground and returns the bias currents to it too.
     - supply bench, vss steps.
   * - DR-22
     - In power-down the closed switch lets the floating node and vdiff sink to about 0.1 V, and on wake they climb back on I_diff while vsf settles through C1, so a short hold can open the switch on a node still moving.
     - degrades margin at the least count
     - The least count must cover that climb at every corner. In power-down the comparators' second stages are held by hold, so no node rests mid-rail.
     - wakeup bench at every corner; ``make review-wakeup`` gives the least count per corner; powerdown row at 70 C.
