Design review
=============

The plan was reviewed by working concrete cases through it before the circuit was designed. The table keeps each fault that was shown, with its severity, the fix and the test or run that covers it now. A second review added R2-1 and R2-2. A review of the first circuit and of the plan for the drawn core, the model and the logic added DR-11 to DR-14.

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
     - latency at ratio 0.5 at every corner. The threshold bench at two ramp rates (``make review-ramp``, schematic) misses the 0.5% agreement: on the extracted pixel a ramp three times slower reads 0.9 to 1.3% lower at tt and ss_hot, because the comparator's delay on a slow ramp grows as 1/sqrt(rate). Three recorded attempts did not close it without a new comparator, and it is listed in ``signoff/pending`` as out of reach.
   * - DR-8
     - Counted in contrast rather than ln units, the mismatch budget left a 30-sample estimate near the 4.5% limit.
     - degrades margin
     - Comparator and amplifier PMOS at 4 um2, all three sinks at 12 um2.
     - mismatch_on and mismatch_off at tt and ss_cold, 30 samples. ``make review-mismatch`` runs 300: three tt samples stopped with a simulator error, so it is listed in ``signoff/pending``, and the samples that ran give sigmas of 2.6 to 2.8% ON and 1.7 to 1.8% OFF on the extracted pixel.
   * - DR-9
     - With one unit of Cc the photoreceptor's damping falls to about 0.5 at 10 to 20 nA.
     - degrades margin
     - Cc is two units.
     - overshoot at 1 and 10 nA at every corner, and at 10 pA, 100 pA and 30 nA recorded. The loop's phase margin at 20 nA from ``.ac`` is 55 to 60 degrees over the five corners, and 63 to 68 degrees at 10 nA (``make review-phase``, extracted photoreceptor).
   * - DR-10
     - Ratios from the formula ignore finite gain, the amplifier's capacitance beside C2 and the comparator's slewing, and put the ON threshold near the top of its window.
     - blocks threshold_on
     - I_on and I_off come from the threshold bench at tt (60 nA and 7 nA against 20 nA).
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
