# No operating point in power-down

**Seen.** In the whole `signoff run` on the schematic, every whole-pixel bench reached its operating point only through ngspice's transient fallback, and signoff noted it. In two runs out of about 250 the fallback failed too (a threshold mismatch sample at tt, and wakeup at ff_cold with vdd_logic at 1.32 V). Those runs gave no figures.

**Cause.** Every such bench starts with the pixel powered down, because the sequencer, or the bench's logic drive, starts with bias_en low. The amplifier's sink is then off, and hold keeps the reset switch closed, so the amplifier PMOS is diode-connected with nothing pulling down but leakage. vdiff and the floating node rest near vdd - 0.4 V, set by femtoamperes, and Newton iteration has nothing to grip. Bisected on copies of the power bench's deck at tt, with a plain `op`: tying vdiff to its level through 1 Gohm let the operating point converge directly. Tying any of nine other nodes (vpr, vsf, on, off_b, the cascode node, pd, the request gates' inner nodes, rst_b) did not, and neither did nodesets or zero photocurrent. With the biases on at t = 0, the operating point converged directly.

**Fix.** The bench rig sets `.ic v(xdut.xpix.vdiff)={vdd-0.4}`. ngspice holds the node there for the operating point alone and releases it at t = 0, where it stays, because that is its power-down level. The circuit is unchanged, and the note on the floating node's gmin still holds.

**Second step.** With vpr given a defined power-down level (see the note on the photoreceptor's power-down state), 13 runs at ss_cold (the function deck and 12 threshold mismatch samples) still reached their operating point through the fallback. Tying the photoreceptor's cascode node, vpr or the OFF request gate's inner stack node through 1 Gohm each let it converge directly. The cascode node sits between two devices that are off in power-down, so its level there is ground, and the rig now sets `.ic` on it too. A threshold sample and the function deck at ss_cold then converged directly.

**Third step.** Once C1 and C2 were turned round (floating node on the MIMs' bottom plates, see the note on the MIM series resistor), no whole-pixel deck converged at tt, even through the fallback. Adding `.ic` on the floating node brought tt back, but wakeup at ff_cold with vdd_logic at 1.32 V still failed in the whole schematic run, and all six whole-pixel benches were still noted as converging only through the fallback. The `.ic` on these nodes only tried to guess the power-down state. The rig now ramps vdd, vddp and vddl from 0 V over the first 0.5 us and sets no `.ic`. The operating point is then the unpowered circuit, which has a unique solution. The pixel reaches power-down through the same start-up path that the startup bench checks at every corner. The bias drive comes at 1 us at the earliest, so the rail is settled by then. Latency at tt (`signoff sim signoff/bhinna_pixel.toml latency --corner tt`, schematic) was unchanged at 1.66 us and 3.61 us, and wakeup at ff_cold and tt then gave 35.5 us with no spurious request, with no fallback in any log.

**Still seen.** In the whole run on the extracted pixel, one of 65 threshold runs, mismatch sample 24 at ss_cold, found its unpowered operating point only through the fallback, in both of its ramps, and signoff notes it. The rails then ramp from zero in transient, so nothing of that starting point is left when the biases come on at 1 us. Its figures (19.2% ON and 26.1% OFF) lie inside the spread of its neighbours (samples 22 to 26 gave 17.9 to 22.6% ON and 23.6 to 26.2% OFF).
