# Comparator layouts

The ON and OFF comparators are drawn by `layout/comparator_on.tcl` and `layout/comparator_off.tcl` into the change amplifier's footprint, 12.84 × 28.4 um, and the pixel places all three leaves on one origin. The comparators use Metal1 to Metal3 only, so the change amplifier's MIM array and its Metal4 shield lie over them. The shared drawing helpers and the floorplan's columns and rows are in `layout/common.tcl`.

## Floorplan

The three input NMOS are turned, with their gates across the column, and sit side by side in one row from the vss rail up: the ON input at x = 3.12 um, the amplifier at 6.42 um and the OFF input at 9.72 um. The three PMOS loads share those columns in one row centred on y = 17.66 um, above the n-well edge at 14.7 um. Each comparator keeps a narrow column at its outer edge for its clamp or second stage and its output pull-up, and its other PMOS sit in two rows above the loads. The ON comparator takes the left part of the footprint and the OFF comparator the right part. The OFF comparator's second stage, hold pull-down and output NMOS sit between the amplifier and the OFF input, above the reset switch, because its 2/12 input and its 0.3/12 clamp fill the NMOS row's full height.

Each leaf draws its own stretch of the shared rails (vss from x = 0, 4.77 and 8.07 um, vdd from 0, 5.9 and 7.0 um), so the rails and the substrate taps join by abutment in the pixel.

## Ports

Centres in um, in the leaf's own coordinates, which are the pixel's.

| Port | ON | OFF |
|---|---|---|
| vdd | Metal2 rail, x 0 to 5.9, y 27.8 to 28.4 | Metal2 rail, x 7.0 to 12.84, y 27.8 to 28.4 |
| vss | Metal2 rail, x 0 to 4.77, y 0 to 0.6 | Metal2 rail, x 8.07 to 12.84, y 0 to 0.6 |
| vdiff | Metal2 on the input's gate contact, (4.34, 5.12) | Metal2 on the input's gate contact, (8.50, 10.92) |
| hold | Metal3, (3.60, 13.35) | Metal3, (7.60, 12.85) |
| out | Metal3, (1.60, 15.90) | Metal3, (11.30, 15.90) |
| vb_th | Metal2 on the load's gate contact, (4.34, 17.66) | Metal2 on the load's gate contact, (8.50, 17.66) |

## Devices

| Device | ON, centre (um) | OFF, centre (um) |
|---|---|---|
| Min | 3 × 2/2, turned, (3.12, 5.12) | 2/12, turned, (9.72, 7.74) |
| Mload 2/4 | turned, (3.12, 17.66) | turned, (9.72, 17.66) |
| clamp | two 0.3/2, (3.12, 9.55) and (3.12, 10.90) | 0.3/12, turned, (11.955, 7.74) |
| M2 1/0.45 | turned, (1.135, 12.00) | (6.10, 12.30) |
| Mhold 0.3/0.45 | (3.60, 12.75) | (7.60, 12.30) |
| Moutn 0.6/0.45 | turned, (0.985, 13.40) | (5.75, 10.90) |
| Moutp 0.3/6 | turned, (0.885, 18.66) | turned, (11.955, 18.66) |
| M2load | 4/2, one finger of a pair at (4.35, 22.77) | 2/4, turned, (11.15, 24.81) |
| Mregenload 4/2 | the pair's other finger | (8.50, 22.77) |
| Mregen 0.6/0.45 | (2.60, 26.21) | (8.50, 26.21) |

## Cover over the threshold gates

All six gates lie under the Metal4 shield, the amplifier's all but 5%. The MIM plates cover them only in part, because the units sit on a 3.28 um pitch that does not follow the transistor columns. The table comes from `doc/plots/gate_cover.py` on `build/layout/pixel.gds` of this layout, and gives each gate's area and the share of it under each layer.

| Gate | Area (um²) | Metal4 | Metal5 | MIM | TopMetal1 |
|---|---|---|---|---|---|
| ON input | 12.0 | 1.00 | 0.96 | 0.62 | 0.46 |
| amplifier | 12.0 | 0.95 | 0.88 | 0.70 | 0.62 |
| OFF input | 24.0 | 1.00 | 0.75 | 0.46 | 0.41 |
| ON load | 8.0 | 1.00 | 1.00 | 0.05 | 0.82 |
| amplifier load | 8.0 | 1.00 | 1.00 | 0.05 | 0 |
| OFF load | 8.0 | 1.00 | 1.00 | 0.05 | 0.86 |

The shield is what blocks the hydrogen anneal over all six, so the cover is the same where it matters, except for 0.6 um² of the amplifier's 12 um² gate. Its 6/2 device reaches the shield's one opening, where the floating node's via stack comes down beside it. Moving that stack clear of the gate is left for the next drawing of the cell. The MIM share differs from gate to gate by up to 0.3 for the inputs, which we cannot remove without moving the array off its common centroid.

## Short benches and results

`bench/layout_comparator_on.spice` and `bench/layout_comparator_off.spice` sweep vdiff through 100 kohm with hold low and find the DC level at which out crosses half of vdd. They subtract the reset level, which a copy of the amplifier's NMOS 6/2 gives as a diode on a copy of its 2/4 load biased by vb_diff, and print the difference as `trip_mv`. The schematic column is from `signoff sim signoff/pixel_layout.toml layout_comparator_on layout_comparator_off --schematic`, the extraction column from the same command without `--schematic`.

| Corner | ON, schematic (mV) | ON, extraction (mV) | OFF, schematic (mV) | OFF, extraction (mV) |
|---|---|---|---|---|
| tt | -26.84 | -26.24 | 65.56 | 65.56 |
| ss_cold | -24.68 | -23.88 | 62.32 | 62.32 |
| ff_hot | -30.57 | -30.37 | 71.63 | 71.63 |

These are at the bench currents of the 6/2 amplifier (I_diff 60 nA, I_on 29 nA, I_off 26 nA). The rows hold ON within -37 to -17 mV and OFF within 54 to 80 mV, the schematic's spread with 6 and 8 mV either side. The ON extraction trips up to 0.8 mV higher because its three input fingers come out as three devices.

## Seen and fixed

**M2 at 1 um on the n2 riser.** With M2 widened from 0.5 to 1 um in its old place, its source bar crossed the n2 riser at the left edge and LVS joined vss to n2. M2 moved 0.25 um to the right. Its diffusion then came 0.15 um from the upper clamp's (Act.b) and its gate contact 0.1 um from that clamp's poly (Gat.b), so M2 and the output NMOS moved up by 0.4 um and the output via by 0.3 um.

**Output pull-up at 6 um.** The 0.3/6 pull-up no longer fits below the ON comparator's upper PMOS pair in the narrow column. It now starts level with the load and runs 2 um further up, and the pair moved 1.2 um to the right, where the amplifier's column is free above its load. The n2 route over Metal3 to the pair's n2 finger then crossed the out route, and LVS merged out with n2. n2 now rises on Metal1 past the pull-up and reaches the finger on Metal1. The pull-up's source reaches the rail on Metal2 along the left edge.

**Drain join 0.01 um short.** The small devices' bars end 0.02 um inside the place that the `term` helper gives, so the Metal1 join between the OFF comparator's M2 and hold drains left a 0.01 um slit, and LVS split n2. The join now overlaps each bar by 0.12 um.

**A second via on the OFF input's gate contact.** A drawn Via1 on the generated gate contact, which has its own, gave V1.a and V1.b. The vdiff port now sits on the generator's Metal2.

**Ties 0.2 um apart at the rail cuts.** In the pixel, the p+ ties of the three leaves ended 0.1 um short of each cut (Act.b). The ties now run to each leaf's edge and join.
