# Change amplifier layout

The change amplifier is drawn by `layout/change_amp.tcl` as a 3 × 5 array of 2.6 × 2.6 um MIM units over its transistors, in a block of 12.84 × 26.92 um. C2 is the centre unit and C1's ten units sit point-symmetric around it. All eleven share the floating node as one Metal5 plate. Their top plates are TopMetal1 cut to its 1.64 um minimum width, vsf on C1's units and vdiff on C2's. Plates of different nets must be 1.64 um apart, which puts the MIMs 0.68 um apart. vdiff leaves C2 through a channel in the 3.96 um gap below it, and vsf leaves through the matching gap above it, so both gaps are widened alike and the centroid stays common. The plate has a slot under the vdiff channel. The four corners hold dummies with both plates on vss, each on a Metal5 island of its own.

A Metal4 shield tied to vss covers the whole array. Its only opening is for the floating node's via stack, which comes down in the gap below C2 next to the reset switch. The amplifier PMOS, its sink, the reset switch, the dummy PMOS and the rst inverter sit under the shield, wired in Metal1 and Metal2. The amplifier PMOS sits above its sink at the right edge, both in the generator's orientation, so that the two comparators placed to the right line up with them in two rows. Metal3 carries only five via landings (see below) and is otherwise free for the pixel.

| Port | Pad (Metal2) | Centre (um) |
|---|---|---|
| vdd | rail along the top edge, Metal1 and Metal2, 0.6 um | y = 26.62 |
| vss | rail along the bottom edge, Metal1 and Metal2, 0.6 um | y = 0.30 |
| vsf | left edge, 0.6 × 0.6 um | (0.30, 15.44) |
| vdiff | right edge, 0.6 × 0.6 um | (12.54, 5.14) |
| rst_b | bottom, 0.6 × 0.6 um | (3.82, 1.11) |
| vb_diff | bottom, 0.6 × 0.6 um | (6.82, 1.11) |

| Device | Centre (um) |
|---|---|
| amplifier PMOS 2/2 | (8.72, 7.58) |
| sink NMOS 2/6 | (8.72, 2.70) |

The two centres are 4.88 um apart, as in the comparator cell. The Metal3 landings are the vsf tap at (0.63, 16.74), the vdiff tap at (12.21, 10.18), the floating node at (4.40, 9.13) and the two shield ties on the vss rail at x = 2.5 and 9.5.

## Short bench and results

`bench/layout_change_amp.spice` drives vsf through 100 kohm and 20 fF, releases the reset through 10 kohm with a 1 us edge, loads vdiff with 10 fF for two comparator gates, and steps vsf by 3 mV. It prints the closed-loop gain `gain` = -dvdiff/dvsf. The row holds it within 8.75 to 9.7, because A sets both thresholds and the ON and OFF ratios are trimmed for it at tt, so the budget leaves it no room to move. One C1 unit more or less moves it by 10%, and a lost C2 or joined plates by far more. The extracted column is from `signoff run signoff/pixel_layout.toml`, the schematic one from `signoff sim signoff/pixel_layout.toml layout_change_amp --schematic` at the same corners.

| Corner | Schematic | Extraction |
|---|---|---|
| tt | 9.50 | 9.07 |
| ss_cold | 9.58 | 9.17 |
| ff_hot | 9.37 | 8.90 |

With a C1 of nine units the schematic gives 8.45 to 8.63, with eleven 10.27 to 10.53, and the extraction with a unit removed or added gives 8.07 to 8.30 and 9.75 to 10.05. A lost C2 gives about 200 and a doubled C2 about 4.9. The extraction has 20.7 fF from the floating node to vss, mostly the shield, 3.68 fF to vsf and 1.13 fF to vdiff. With 10.56 fF a unit at tt, that makes C1/C2 about 109.2/11.7 = 9.35 against 10 on the schematic.

## Corner dummies on the floating node

**Seen.** With the dummies' top plates tied to the floating node, LVS passed and dropped them as shorted dummies. The extraction kept them as four `cap_cmim float float`, and a scratch release bench at constant vsf drifted +1.76 mV/ms at tt and -7.7 mV/ms at ff_hot, against -0.02 and -1.6 on the schematic. With those four lines deleted from the extracted netlist it gave -0.04 and -2.3.

**Cause.** Each dummy puts the kit's 55 mohm series resistor back on the floating node, which is the round-off drift that turning C1 and C2 round removed (see the note on the MIM's series resistor).

**Fix.** The dummies have both plates on vss. Each sits on its own Metal5 island, 0.24 um clear of the plate, and is tied to the shield through TopVia1 and Via4 beyond its outer edge. To clear the plate they moved out diagonally by 0.76 um, and the block grew from 23.48 to 26.92 um in height. The width stayed at 12.84 um, so that two 8.24 um comparators still fit beside it in 30 um. LVS drops them as shorted dummies on vss, where their resistors do no harm. The extraction now gives -0.04 mV/ms at tt and -2.33 mV/ms at ff_hot in the same bench. Leaving the corners empty would have kept the 23.48 um height but loses the dummies' etch neighbours.

## Dummy PMOS junction in the extraction

**Seen.** The extraction gives the dummy PMOS `as=1.1955p ps=13.16u` instead of 0.102p and 1.28u. The floating node then carries 1.4 um² of p+ junction instead of 0.31 um², and the drift at ff_hot above is 0.7 mV/ms more toward ON than on the schematic.

**Cause (not confirmed).** Magic seems to merge the drain and source of a device whose both ends are on one net into one terminal, and the second end then gets an area that is not its own diffusion's.

**Fix.** None in the layout. The drift row still has 0.7 mV/ms of margin at ff_hot in this bench, and the pixel's drift bench should show a similar excess on the extracted pixel.

## Release step on the extraction

**Seen.** With the drawn blocks extracted, the change_amp bench gave a release step of -23.3 mV at tt, -23.3 mV at ff_cold and -22.5 mV at ss_cold, against -11.0, -11.1 and -8.9 mV on the schematic (`signoff sim signoff/bhinna_pixel.toml change_amp`). The thresholds at tt moved from 20.1% ON and 22.3% OFF to 15.3% and 27.8%, and ON at ff_cold fell to 13.9%, under its limit.

**Cause.** The extraction has 0.14 fF from rst_b and 0.21 fF from rst to the floating node. rst falls while the switch is still closed, and the amplifier takes that charge back. The last volt or so of rst_b's rise comes after the switch has opened, and it lands on C2 as a step toward ON of about the size seen.

**Fix.** The step is the same within 0.8 mV at the three corners, so its spread stays inside the 5 mV that the threshold budget allows. As the plan does with the systematic part of the release step, it is folded into the threshold ratios, which were set again on the extracted pixel (see the note on the threshold ratios).

## Shield left floating

**Seen.** The first extraction had a net `net_1_24_0_m4` with 16.6 fF to the floating node and a 1e15 ohm resistor to ground, although LVS passed.

**Cause.** No via joined the shield to vss, and a net without devices is not compared.

**Fix.** Two Via3 and Via2 stacks join the shield to the vss rail.

## vdiff channel over the plate

**Seen.** A scratch extraction gave 1.9 fF from vdiff to the floating node with a full plate under the channel.

**Cause.** The channel runs about 6 um over the plate between C2 and the right edge.

**Fix.** The plate has a 2.76 um slot under the channel, as wide as the MIMs' 0.6 um Metal5 enclosure allows, which brought it to 1.3 fF. What is left lowers the extracted gain by about 4% and is folded into the ON and OFF ratios with the rest of the extraction.

## Gate contacts of the 0.3 um devices

**Seen.** KLayout reported M1.b at every 0.3 um wide device.

**Cause.** The generator puts the gate contact metal 0.168 um from the drain and source metal when the diffusion is only 0.3 um wide.

**Fix.** These devices are generated with `gate_to_polycont 0.25`, which moves the gate contacts 0.03 um further out. Turning off one gate contact instead (`topc 0`) also shifts the device by 0.095 um and was not used.

## Minimum areas and wide Metal1

**Seen.** M1.d, M2.d, M3.d and M4.d on the small devices' contacts, their unused gate contacts and the via stacks, and M1.e next to the sink's gate contact.

**Cause.** The small devices' drain and source metal is 0.063 um², and their unused gate contacts carry 0.067 um² of Metal2. The stacks had 0.3 um pads. The sink's ring had been filled down to the rail, which made it 0.59 um wide beside the 5.9 um gate contact 0.185 um away.

**Fix.** Metal1 and Metal2 patches bring each piece over its minimum area, the stack pads are 0.4 um, and the sink's ring goes to the rail through three 0.3 um straps.

## Well to tap spacing (NW.f1)

**Seen.** When the amplifier row moved down to 7.58 um for the comparators' spacing, NW.f1 (0.62 um) failed between the small PMOS wells and the inverter NMOS's tap.

**Fix.** The inverter NMOS moved down to y = 3.15 um.

## Magic traps

A TopVia1 must be painted as a 0.62 um area, because Magic writes one 0.42 um via inside it with the 0.1 um Metal5 border, and a smaller area gives "no room for contacts". `save` writes relative to the working folder, so the script changes to the output folder before writing. Magic's start-up cell (UNNAMED) is deleted first, or `writeall` tries to write it.

## Planted fault

`tests/faults/mim_float_on_top.patch` swaps the plate layers in the script's table of nets, so that C1 and C2 have the floating node on their TopMetal1 plates and vsf and vdiff on the Metal5 plate. Because all units share that plate, vsf and vdiff are joined on it. Applied to a copy and rebuilt, LVS fails with "the ports vsf and vdiff are shorted", and the extraction shows eleven MIMs with the floating node first.
