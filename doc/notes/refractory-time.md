# Refractory time

**Seen.** The reset switch's own bench, drawn and extracted, gave 5.9 us at tt from ack falling to rst_b rising through vdd - 1.2 V, where the change amplifier's switch opens (5.0 us at ss_cold and 6.7 us at ff_hot, `bench/layout_reset_switch.spice` in `signoff/pixel_layout.toml`). The plan budgeted about 1 us for this on 4 nA of ib_refr, and the first band of that bench's row (0.5 to 2 us) was missed at all three corners.

**Cause.** rst_b carries about 9 fF, not the few fF that the budget assumed. A slow ramp into the change amplifier draws 19.6 fC up to vdd - 1.2 V at tt, and most of it is the gate and Miller charge of the dummy inverter's 3 um pull-down. That pull-down is that wide on purpose, so that the dummy turns on long before the switch opens (see the note on the release step).

**Attempt 1 (not taken).** ib_refr raised to 20 nA, five times faster. The change_amp bench then gave release steps of +0.4 mV (ss_cold), -3.6 mV (ss_hot), -13.0 mV (tt), -23.2 mV (ff_cold) and -24.7 mV (ff_hot), a spread of 25 mV against the 5 mV allowed (`signoff sim signoff/bhinna_pixel.toml change_amp` at the five corners with `i_refr=20n` in a scratch copy of the bias file, schematic). With the faster edge the channel charge no longer leaves through the amplifier. A smaller inverter speeds the edge in the same way.

**Decision.** ib_refr stays at 4 nA. The refractory time of about 6 us is the price of a release step that holds its spread. No row of the specification depends on it, and it limits one pixel to about one event in 6 us. The reset switch's row now holds 3 to 12 us. A slower edge than 3 us keeps the release step in budget, while an edge of 1.1 us did not, and 12 us is twice the design value, where a doubled load or a halved bias would show.
