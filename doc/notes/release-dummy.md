# Release step from an over-driven dummy

**Seen.** On the first pixel run at tt, vdiff rose by about 110 mV when the reset switch opened after hold fell. That is past the OFF threshold, so every arming raised a false OFF request.

**Cause.** The dummy's inverter was skewed to trip near 2.3 V, so that the dummy would turn on just as the switch turned off on the slow rst_b edge. By then the switch no longer conducted, and the dummy's whole channel charge (about 1.1 fC) came off the floating node. vdiff moves by that charge over C2 (10.6 fF).

**Fix.** The inverter now trips near 1.3 V (PMOS 0.3/0.45 um, NMOS 0.5/0.45 um). The dummy turns on while the switch still conducts, and the amplifier resupplies most of its charge through the switch. What remains cancels most of the switch's own release charge. Release-only scratch runs at tt on the schematic gave these steps of vdiff:

| Dummy drive | Release step |
|---|---|
| dummy off (gate at vdd) | -21.6 mV |
| PMOS 1/0.45, NMOS 0.3/1.5 (trip near 2.3 V) | +89 mV |
| PMOS 0.3/0.45, NMOS 0.3/0.45 | +6.6 mV |
| PMOS 0.3/0.45, NMOS 0.5/0.45 (chosen) | -2.1 mV |
| PMOS 0.3/0.45, NMOS 1/0.45 | -10.0 mV |
| PMOS 0.3/1, NMOS 1/0.45 | -12.7 mV |

The change_amp bench at tt (`signoff sim signoff/bhinna_pixel.toml change_amp --corner tt`, schematic) prints release_mv = -3.1. Its spread over the corners is the figure that the design review holds to about 5 mV.
