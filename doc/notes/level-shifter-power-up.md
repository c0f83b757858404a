# Level shifter powering up with out high

**Seen.** While the level shifter was sized, scratch transient runs of the bare cross-coupled pair (equal PMOS, no other load) ramped vdd with vddl still at 0. The pair settled with out high, which would have raised en and released hold before the sequencer was alive. Skewing the PMOS 2:1 made it worse.

**Cause.** With vddl at 0 both pull-downs are off, and nothing sets the pair's state. The wider PMOS's gate couples up with its well as vdd ramps, so a plain size skew tips the pair the wrong way.

**Fix.** One cap_cmim unit from out to vss slows out, three units from vdd to out_b lift out_b with the rail before either PMOS conducts, and a weak NMOS keeper (0.3/2 um) on out, gated by out_b, holds out low until vddl arrives. The startup bench (`signoff run`, schematic) gives glitches = 0 in all 20 runs. The same bench with the power-up parts removed printed glitches = 3.
