# Power-down state of the comparators and the request gate

**Seen.** In the powerdown bench at 70 C (biases off, hold high, dark) the pixel drew 1577 nA at ss_hot, against 0.1 nA at tt (schematic). A source switch on the output PMOS, off while vb_th sits at vdd, fixed ss_hot but left 64 nA at ff_hot, and with a wider switch 3973 nA there.

**Cause.** With the bias lines clamped off, nothing drives the comparators' second stages. The OFF stage's n2 rested at 1.3 V at ss_hot, where its output inverter conducts. With the PMOS switched off, the output itself floated instead (off_b at 0.43 V at ff_hot), and the reset switch's inverter on off_b conducted. A comparator has no other node that is defined in power-down, so the fix needs a signal that is.

**Fix.** Both comparators take hold and pull n2 low through a 0.3/0.45 NMOS while it is high. Their outputs then rest high in power-down and while held, and draw nothing. The ON output rests high, so its request must stay blocked until the comparator has let go after hold falls. The requests are now gated by the reset switch's release enable instead of hold. The enable is low while hold or ack is high and through the refractory time, so a comparator that was held, or is still recovering from an event, raises nothing.

That moved the race to the refractory time. With refr run down on a full copy of ib_refr, the enable rose about 0.3 us after a few-ns ack, before the OFF comparator had recovered, and the NAND gates saw a tripped comparator with a crawling enable (2.85 pC for an OFF event at tt, and a 0.58 V glitch on req_off). refr now runs down on 0.3 of ib_refr, and a feedback NMOS from the enable pulls refr down once the enable starts to rise, so it snaps high about 1 us after ack. The powerdown bench then gave 0.05 to 0.34 nA at tt, ss_hot and ff_hot (schematic).
