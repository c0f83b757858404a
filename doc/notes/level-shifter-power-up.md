# Level shifter powering up with out high

**Seen.** While the level shifter was sized, scratch transient runs of the bare cross-coupled pair (equal PMOS, no other load) ramped vdd with vddl still at 0. The pair settled with out high, which would have raised en and released hold before the sequencer was alive. Skewing the PMOS 2:1 made it worse.

**Cause.** With vddl at 0 both pull-downs are off, and nothing sets the pair's state. The wider PMOS's gate couples up with its well as vdd ramps, so a plain size skew tips the pair the wrong way.

**Fix.** One cap_cmim unit from out to vss slows out, three units from vdd to out_b lift out_b with the rail before either PMOS conducts, and a weak NMOS keeper (0.3/2 um) on out, gated by out_b, holds out low until vddl arrives. The startup bench (`signoff run`, schematic) gives glitches = 0 in all 20 runs. The same bench with the power-up parts removed printed glitches = 3.

**On the extracted pixel.** With the pixel extracted, the startup row counted a glitch in each supply order at tt and ff_cold (8 of its 20 runs, whole `signoff run signoff/bhinna_pixel.toml`). hold, the complement output of the hold_n shifter, reached only 74.8% of the rail as the rail passed 0.56 V, against the 75% that the bench asks for from 0.5 V of rail. The drawn pixel's hold wiring adds capacitance to ground on that node, so the lift from the three coupling units fell short. A fourth unit brought the least share to 78.0 to 79.2% at tt and ff_cold (`signoff sim signoff/bhinna_pixel.toml startup --corner tt,ff_cold,ss_cold`, extracted pixel), with no glitch in the 12 runs at those corners and ss_cold.
