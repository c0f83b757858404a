# Change amplifier layout

The change amplifier is drawn by `layout/change_amp.tcl` as a 3 × 5 array of 2.6 × 2.6 um MIM units over its transistors, in a block of 12.84 × 28.4 um that the two comparators share (see the note on the comparator layouts). C2 is the centre unit and C1's ten units sit point-symmetric around it. All eleven share the floating node as one Metal5 plate. Their top plates are TopMetal1 cut to its 1.64 um minimum width, vsf on C1's units and vdiff on C2's. vdiff leaves C2 through a channel in the 3.96 um gap below it, vsf through the matching gap above it, and both now leave at the right edge, towards the reset switch and the follower. The plate has a slot under the vdiff channel. The four corners hold dummies with both plates on vss, each on a Metal5 island of its own. The array is centred in the block's height, 0.74 um higher than in the 26.92 um block it came from.

A Metal4 shield tied to vss covers the array from x = 1.24 to 11.6 um. Its only opening is for the floating node's via stack. The two plate taps sit beyond the shield's right edge and come down to Metal3.

The amplifier NMOS and its PMOS load are turned and sit in the middle column at x = 6.42 um, in line with the comparators' inputs and loads. The amplifier is drawn as the ON comparator's input: three fingers of 2/2 at the same height, gates across the column, strips from the bottom source, drain, source, drain. The lower source goes to the rail on Metal1 and the upper one joins it over Metal3 at x = 7.05 um. The two drains are joined over Metal3 at x = 5.8 um. The three gate contacts are on the right and joined by a Metal1 bar, as in the ON comparator. Unlike it, the amplifier has no gate contacts on the left and no vias on its gate contacts, so the floating node stays on Metal1 and clear of vdiff's riser on the left. The reset switch sits above the amplifier at (6.9, 9.35). The floating node leaves the plate only through the stack at (7.5, 7.5), which sits on the gate bar between the two upper strips, and the bar runs on up to the switch's right end. The switch's gate contact faces up, away from that wiring. rst goes straight up from it to Metal3 at y = 9.8 um, runs right past the floating node's bar to x = 8.4 um, and steps down to its track to the right edge at y = 9.45 um. vdiff runs on Metal1 from the amplifier's upper drain to the switch and from its lower drain to the ON comparator's gate bar, on Metal2 up the column at x = 4.85 um to the load, and on Metal3 at y = 10.92 um to C2's tap.

| Port | Layer | Place (um) |
|---|---|---|
| vdd | Metal2 rail | x 5.9 to 7.0, y 27.8 to 28.4 |
| vss | Metal2 rail | x 4.77 to 8.07, y 0 to 0.6 |
| vsf | Metal3, on the tap | (12.21, 17.48) |
| vdiff | Metal3, on the tap | (12.21, 10.92) |
| rst | Metal3, right edge | (12.54, 9.45) |
| vb_diff | Metal2 on the load's gate contact | (7.64, 17.66) |

| Device | Size | Centre (um) |
|---|---|---|
| Mamp | NMOS 6/2, three fingers of 2/2, turned | (6.42, 5.12) |
| Mload | PMOS 2/4, turned | (6.42, 17.66) |
| Mrst | NMOS 0.3/0.45 | (6.90, 9.35) |

## Short bench and results

`bench/layout_change_amp.spice` drives vsf through 100 kohm and 20 fF, holds rst high and releases it with a 1 us falling edge through 10 kohm, loads vdiff with 10 fF for two comparator gates, and steps vsf by 3 mV. It prints the closed-loop gain `gain` = -dvdiff/dvsf. The schematic column is from `signoff sim signoff/pixel_layout.toml layout_change_amp --schematic`, the extraction column from the same command without `--schematic`.

| Corner | Schematic | Extraction |
|---|---|---|
| tt | 7.96 | 7.86 |
| ss_cold | 8.12 | 8.01 |
| ff_hot | 7.77 | 7.68 |

These are for the 6/2 amplifier at 60 nA. The extraction has 23.2 fF from the floating node to vss, 3.67 fF to vsf, 1.52 fF to vdiff and 0.04 fF to rst. The row's window and how it came to be are in the last section.

## Corner dummies on the floating node

**Seen.** With the dummies' top plates tied to the floating node, LVS passed and dropped them as shorted dummies. The extraction kept them as four `cap_cmim float float`, and a scratch release bench at constant vsf drifted +1.76 mV/ms at tt and -7.7 mV/ms at ff_hot, against -0.02 and -1.6 on the schematic. With those four lines deleted from the extracted netlist it gave -0.04 and -2.3.

**Cause.** Each dummy puts the kit's 55 mohm series resistor back on the floating node, which is the round-off drift that turning C1 and C2 round removed (see the note on the MIM's series resistor).

**Fix.** The dummies have both plates on vss. Each sits on its own Metal5 island, 0.24 um clear of the plate, and is tied to the shield through TopVia1 and Via4 beyond its outer edge. To clear the plate they moved out diagonally by 0.76 um, and the block grew from 23.48 to 26.92 um in height. The width stayed at 12.84 um. LVS drops them as shorted dummies on vss, where their resistors do no harm. The extraction now gives -0.04 mV/ms at tt and -2.33 mV/ms at ff_hot in the same bench. Leaving the corners empty would have kept the 23.48 um height but loses the dummies' etch neighbours.

## Shield left floating

**Seen.** The first extraction had a net `net_1_24_0_m4` with 16.6 fF to the floating node and a 1e15 ohm resistor to ground, although LVS passed.

**Cause.** No via joined the shield to vss, and a net without devices is not compared.

**Fix.** Two Via3 and Via2 stacks join the shield to the vss rail, now at x = 5.3 and 7.6 um on the amplifier's own stretch of it.

## vdiff channel over the plate

**Seen.** A scratch extraction gave 1.9 fF from vdiff to the floating node with a full plate under the channel.

**Cause.** The channel runs about 6 um over the plate between C2 and the right edge.

**Fix.** The plate has a 2.76 um slot under the channel, as wide as the MIMs' 0.6 um Metal5 enclosure allows, which brought it to 1.3 fF. What is left lowers the extracted gain by about 4% and is folded into the ON and OFF ratios with the rest of the extraction.

## Magic traps

A TopVia1 must be painted as a 0.62 um area, because Magic writes one 0.42 um via inside it with the 0.1 um Metal5 border, and a smaller area gives "no room for contacts". `save` writes relative to the working folder, so the script changes to the output folder before writing. Magic's start-up cell (UNNAMED) is deleted first, or `writeall` tries to write it.

## Planted fault

`tests/faults/mim_float_on_top.patch` swaps the plate layers in the script's table of nets, so that C1 and C2 have the floating node on their TopMetal1 plates and vsf and vdiff on the Metal5 plate. Because all units share that plate, vsf and vdiff are joined on it. Applied to a copy and rebuilt, LVS fails with "the ports vsf and vdiff are shorted".

## Gain row of the NMOS amplifier

**Seen.** The first full run of the redrawn cell, with a 2/2 amplifier NMOS at 20 nA, missed the gain row's floor of 8.75 at ff_hot: 8.71 at tt, 8.79 at ss_cold and 8.60 at ff_hot on the extraction (`signoff run signoff/pixel_layout.toml`). With the amplifier NMOS at 6/2 and 60 nA (see the note on the ratios of the change detector) the gain fell again, to 7.68 to 8.01 on the extraction and 7.77 to 8.12 on the schematic.

**Cause.** The window was set for the first circuit's PMOS amplifier, 9.37 to 9.58 on its schematic. The NMOS amplifier has less loop gain against the floating node's capacitance to the shield (23 to 27 fF on the extraction), and the 6/2 device's gate-drain overlap, about 2.5 fF, sits beside C2 and lowers C1/C2 itself. The drawing is not at fault: the floating node couples 1.5 fF to vdiff and 0.04 fF to rst.

**Fix.** The row keeps its purpose, which is to catch a C1 of the wrong size. Its window is now 7.3 to 8.35. One unit more or less of C1 gives about 8.45 or 7.2 at the nearest corner, and both fall outside. The thresholds' ratios are set on the whole pixel, so they already carry this gain.
