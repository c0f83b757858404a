# Threshold ratios of the change detector referred to vss

**Seen.** With the first setting of the new comparators (I_on 16 nA against a 6/2 input at three times the amplifier's W/L, I_off 32 nA against a 2/6 input at a third), the threshold bench at tt gave 40.1% ON and 8.2% OFF (`signoff sim` on a configuration with every block on its schematic, not kept).

**Cause.** The ratios were computed from the reset level, the amplifier NMOS's own Vgs at I_diff, with the release step left out. The NMOS switch's charge lowers the floating node as it opens, and the loop moves vdiff about 28 mV toward OFF (27.9 mV in the change_amp bench at tt). That is 0.12 in ln units of light at 234 mV per ln unit, added to ON and taken from OFF.

**Fix.** The step is folded into the ratios. ON trips 18 mV below the reset level, so I_on = 3 I_diff / e^(18/36) ≈ 36 nA. OFF trips 85 mV above it, and with the OFF input at a sixth of the amplifier's W/L (2/12) that takes I_off ≈ 35 nA, about half of what a third would need. The threshold bench then gave ON 22.2 to 23.6% and OFF 21.2 to 23.6% at the five corners on the schematic, and the release step read 25.2 to 31.9 mV (change_amp bench), within the ±5 mV spread that the budget allows. Twelve mismatch samples at ss_cold gave a spread of about 2.4% ON and 1% OFF.

## Mismatch of the amplifier NMOS

**Seen.** The first whole run with the drawn core gave mismatch sigmas of 4.98% ON and 3.61% OFF at tt, and 5.10% and 3.70% at ss_cold (30 fixed-seed samples, extracted pixel), so mismatch_on missed its 4.5% limit. In each corner ON and OFF were correlated by -0.9: a sample with a high ON threshold had a low OFF one.

**Cause.** A shift common to both thresholds comes from the reset level, which is the amplifier NMOS's own Vgs at I_diff, and from the release step. The amplifier NMOS was 2/2, the smallest of the three inputs, and on the thick-oxide device its threshold spread at 4 um² dominated. Sixteen samples of the change_amp bench at tt gave a release step of 21.7 to 35.5 mV (sigma about 3.7 mV), a smaller share. The same 30 samples on the schematic gave 3.32% ON and 2.21% OFF, so twelve samples at ss_cold (about 2.4% ON) had under-read it.

**Fix.** The amplifier NMOS is 6/2, the same device as the ON input, and I_diff is 60 nA, so it runs at the same current density and the reset level, and with it the ratio to each comparator input, stays where it was. The switch gate's discharge is still 3 nA, so the dynamic part of the release step falls to a third: the step is now 15.1 to 15.8 mV (change_amp bench at tt, ss_cold and ff_cold, schematic). I_on and I_off were set again at tt, to 29 nA and 26 nA. Thirty samples at tt on the schematic then gave 2.22% ON and 1.57% OFF, against 3.32% and 2.21% before.

The ON input is now the amplifier's own size, where the architecture (Equations and budgets) had it two to four times the amplifier's W/L. The point of that was to run the ON stage on 15 to 35 nA while the amplifier stays small, and I_diff at 60 nA gives the same: the ON input carries 60 nA at the reset level and its load 29 nA. The OFF input keeps the fingers' width of 2 um and its 2/12, now an eighteenth of the amplifier's W/L. The price is 40 nA more in the amplifier, 0.70 uW in all at tt against the 0.6 uW budgeted, and an ON mismatch sigma of 2.67% at tt and 2.82% at ss_cold on the extracted pixel, against 2.5% budgeted at ss_cold.
