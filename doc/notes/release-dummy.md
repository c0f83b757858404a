# Release step and the dummy's drive

**Seen.** On the first run of the whole pixel at tt (a scratch ngspice deck of the schematic with plain bias diodes, not kept), vdiff rose by about 110 mV when the reset switch opened after hold fell. That is past the OFF threshold, so every arming raised a false OFF request.

**Cause.** The dummy's inverter was skewed to trip near 2.3 V, so that the dummy would turn on just as the switch turned off on the slow rst_b edge. By then the switch no longer conducted, and the dummy's whole channel charge (about 1.1 fC) came off the floating node. vdiff moves by that charge over C2 (10.6 fF).

**Attempt 1.** The trip point was moved down until the step was small at tt. Release-only scratch runs at tt on the schematic gave these steps of vdiff:

| Dummy drive | Release step |
|---|---|
| dummy off (gate at vdd) | -21.6 mV |
| PMOS 1/0.45, NMOS 0.3/1.5 (trip near 2.3 V) | +89 mV |
| PMOS 0.3/0.45, NMOS 0.3/0.45 | +6.6 mV |
| PMOS 0.3/0.45, NMOS 0.5/0.45 (taken) | -2.1 mV |
| PMOS 0.3/0.45, NMOS 1/0.45 | -10.0 mV |
| PMOS 0.3/1, NMOS 1/0.45 | -12.7 mV |

The first whole `signoff run` then printed release_mv from +15.1 mV (ss_cold) to -13.5 mV (ff_hot), against the 5 mV spread that the design review allows. The thresholds followed it, with 32.6% ON and 13.6% OFF at ss_cold. The inverter trips at a fixed share of vdd, while the switch opens near vdd - 1.2 V. So where the dummy turns on, relative to the switch, moved with process and supply.

**Attempt 2 (taken).** The inverter's pull-down was widened to 3 um, so that it trips below 1 V and the dummy is fully on long before the switch opens at any corner. The amplifier then resupplies the dummy's channel charge through the closed switch, and the dummy halves the switch's own step. The change_amp bench at every corner (`signoff sim signoff/bhinna_pixel.toml change_amp --corner C`, schematic) gave:

| Corner | Switch alone (dummy off) | Attempt 2 |
|---|---|---|
| tt | -20.4 mV | -10.7 mV |
| ss_cold | -18.0 mV | -8.9 mV |
| ss_hot | -20.1 mV | -9.2 mV |
| ff_cold | -21.1 mV | -11.2 mV |
| ff_hot | -22.1 mV | -10.2 mV |

The spread is 2.3 mV. The systematic -10 mV is folded into I_on (see the note on the threshold ratios).

The dummy is a device of the switch's own size, 0.3/0.45, with source and drain both on the floating node. Its junction areas in the schematic were first given as half of a 0.3 um device's and are now those of a drawn one. With them the change_amp bench at tt gave -10.96 mV, against -10.97 mV before (`signoff sim signoff/bhinna_pixel.toml change_amp --corner tt`, schematic).
