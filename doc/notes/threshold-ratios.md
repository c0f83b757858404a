# Threshold ratios from the ramp, not the formula

**Seen.** With the plan's ratios (I_on 72 nA and I_off 4.4 nA against 20 nA in the amplifier) exponential ramp runs at tt gave 30.7% ON and 27.2% OFF (scratch ngspice decks of the schematic with plain bias diodes, not kept; the threshold bench came later). Both sit at or past the top of the 15 to 30% window.

**Cause.** The comparator's output is current-starved. After the sink and PMOS currents cross, the output still has to slew to the trip point of the request gate, and vdiff keeps moving meanwhile. The chain gain is also lower than the formula's. In a twofold step in the same scratch deck, vpr moved 22.4 mV (32 mV per e-fold), the follower passes about 0.75 of that, and C1/C2 with the amplifier's own capacitance gives about 8.7. So vdiff moves about 209 mV per ln unit.

**Fix.** The ratios were interpolated in ln(I) between ramp runs at tt. The first setting (51 nA and 6.4 nA) gave 20.6% and 20.2% at tt. When the dummy was changed to halve the release step at every corner (see the note on the release step), the remaining -10 mV pulled vdiff toward ON, and I_on was raised to 60 nA. With I_off at 8.2 nA, the threshold bench gave ON 21.1 to 23.0% and OFF 18.2 to 19.5% at the five corners (`signoff sim signoff/bhinna_pixel.toml threshold --corner C --samples 0`, schematic). I_off was then lowered to 7 nA, to bring OFF nearer the middle of its window. The whole `signoff run` then gave ON 21.1 to 23.1% and OFF 20.3 to 21.6% at the five corners, with mismatch sigmas of 2.4 to 2.5% ON and 1.5 to 1.8% OFF (30 samples at tt and ss_cold), all on the schematic.

## Ratios on the extracted pixel

**Seen.** With the drawn blocks extracted, the threshold bench at tt gave 15.3% ON and 27.8% OFF, and ON at ff_cold fell to 13.9%, under its limit (`signoff sim signoff/bhinna_pixel.toml threshold --corner tt,ff_cold,ss_hot --samples 0`, leaves extracted, I_on 60 nA and I_off 7 nA).

**Cause.** The release step on the extraction is -23 mV, twice the schematic's, from rst_b's coupling onto the floating node (see the change amplifier's layout note). It lowers ON and raises OFF by the same amount in ln units. The extracted gain (9.07 against 9.50 at tt) moves both the other way, by less.

**Attempt 1.** From the comparator's trip figure (about 49 mV of vdiff per ln unit of current ratio) and vdiff's 235 mV per ln unit of light, I_on went to 80 nA and I_off to 10 nA. With the leaves extracted this gave ON 22.1 to 25.5% and OFF 21.3 to 23.7% at tt, ff_cold and ss_hot. On the extracted pixel, with the wiring between blocks, it gave ON 19.6 to 24.0% and OFF 22.6 to 25.3% at the five corners, so ff_cold sat just outside both middle thirds (20 to 25%).

**Attempt 2 (taken).** I_on 82 nA and I_off 10.5 nA. The threshold bench on the extracted pixel then gave:

| Corner | ON | OFF |
|---|---|---|
| tt | 22.1% | 23.3% |
| ss_cold | 20.9% | 24.2% |
| ss_hot | 24.5% | 21.9% |
| ff_cold | 20.3% | 24.5% |
| ff_hot | 24.7% | 21.9% |

(`signoff sim signoff/bhinna_pixel.toml threshold --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, extracted pixel). Both stay inside the middle third of their windows at every corner.
