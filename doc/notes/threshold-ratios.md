# Threshold ratios from the ramp, not the formula

**Seen.** With the plan's ratios (I_on 72 nA and I_off 4.4 nA against 20 nA in the amplifier) the ramp runs at tt gave 30.7% ON and 27.2% OFF. Both sit at or past the top of the 15 to 30% window.

**Cause.** The comparator's output is current-starved. After the sink and PMOS currents cross, the output still has to slew to the trip point of the request gate, and vdiff keeps moving meanwhile. The chain gain is also lower than the formula's. vpr moves 32 mV per e-fold of light, the follower passes about 0.75 of that, and C1/C2 with the amplifier's own capacitance gives about 8.7. So vdiff moves about 209 mV per ln unit.

**Fix.** The ratios were interpolated in ln(I) between two runs each (ON at 30 and 72 nA, OFF at 4.4 and 8 nA). The bench currents are now I_on = 51 nA and I_off = 6.4 nA. The threshold bench at tt (`signoff sim signoff/bhinna_pixel.toml threshold --corner tt`, schematic) gives on_pct = 20.7 and off_pct = 20.1.
