# Threshold ratios of the change detector referred to vss

**Seen.** With the first setting of the new comparators (I_on 16 nA against a 6/2 input at three times the amplifier's W/L, I_off 32 nA against a 2/6 input at a third), the threshold bench at tt gave 40.1% ON and 8.2% OFF (`signoff sim` on a configuration with every block on its schematic, not kept).

**Cause.** The ratios were computed from the reset level, the amplifier NMOS's own Vgs at I_diff, with the release step left out. The NMOS switch's charge lowers the floating node as it opens, and the loop moves vdiff about 28 mV toward OFF (27.9 mV in the change_amp bench at tt). That is 0.12 in ln units of light at 234 mV per ln unit, added to ON and taken from OFF.

**Fix.** The step is folded into the ratios. ON trips 18 mV below the reset level, so I_on = 3 I_diff / e^(18/36) ≈ 36 nA. OFF trips 85 mV above it, and with the OFF input at a sixth of the amplifier's W/L (2/12) that takes I_off ≈ 35 nA, about half of what a third would need. The threshold bench then gave ON 22.2 to 23.6% and OFF 21.2 to 23.6% at the five corners on the schematic, and the release step read 25.2 to 31.9 mV (change_amp bench), within the ±5 mV spread that the budget allows. Twelve mismatch samples at ss_cold gave a spread of about 2.4% ON and 1% OFF.
