# Pixel layout

The pixel core is drawn by `layout/pixel.tcl`. It reads the five leaf blocks from `$LAYOUT_OUT` (default `build/layout`), places them, wires them with explicit rectangles and vias, and writes `pixel.mag` and `pixel.gds` with all subcells. The core is 29.84 × 29.70 um, 886 um², inside the 30 × 30 um budget. Wires between blocks run on Metal3, with Metal4 only where a wire has to cross another, mostly the reset switch's port tracks. Nothing of the pixel uses Metal4 or above over the change amplifier. The picture is `doc/plots/pixel_layout.png`, made by `doc/plots/pixel_layout.py`.

## Floorplan

The change amplifier fills the left column. The two comparators sit directly right of it, 0.31 um higher, so that the amplifier PMOS and the two comparator PMOS share one row at y = 7.58 um and the three sinks another at y = 2.70 um, all in the generator's orientation and 8.24 um apart. The reset switch sits above the comparators with its on and rst_b end next to the change amplifier. The follower and the photoreceptor share the top row. The follower is turned by 90 degrees so that it fits between the change amplifier and the photoreceptor.

| Block | Instance | Lower-left corner (um) | Orientation | Size (um) |
|---|---|---|---|---|
| change_amp | Xamp | (0, 0) | as drawn | 12.84 × 26.92 |
| comparator, ON | Xon | (12.84, 0.31) | as drawn | 8.24 × 9.76 |
| comparator, OFF | Xoff | (21.08, 0.31) | as drawn | 8.24 × 9.76 |
| reset_switch | Xrs | (12.84, 10.45) | as drawn | 16.5 × 7.75 |
| source_follower | Xsf | (12.84, 18.55) | 90 degrees counterclockwise | 4.9 × 9.76 |
| photoreceptor | Xpr | (17.74, 18.55) | as drawn | 12.1 × 11.15 |

The change amplifier and the ON comparator abut. The amplifier's sink marker ends on the shared edge and starts at the same height (y = 0.69 um) as the comparator's, so the two thick-oxide markers merge into one. The gaps between the rows are set by the same markers, which must stay 0.86 um apart. The comparators' marker ends 0.48 um below their top edge and the reset switch's starts 0.02 um above its bottom edge, so the reset switch sits 0.38 um above the comparators. The follower's marker starts 0.16 um above its turned bottom edge and the reset switch's ends 0.37 um below its top, so the top row sits 0.35 um above the reset switch.

## Supplies and wiring

The vss rails of the change amplifier and the comparators meet by abutment. A 0.28 um strap on Metal1 and Metal2 along the right edge joins them to the reset switch's vss rail and to the photoreceptor's, which in turn touches the follower's vss rail. The follower's vdd rail meets the change amplifier's top rail at the shared edge, and a rail across the top of the follower joins it to the photoreceptor's vdd rail. The comparators' vdd rail and the reset switch's vdd strap reach the change amplifier's Metal1 vdd trunk (x = 10.7 to 11.1 um) through two short Metal1 bridges.

| Net | Route |
|---|---|
| vdiff | Metal2 bridge, 0.43 um, from the change amplifier's vdiff riser to the comparators' vdiff line at y = 8.76 um |
| vpr | Metal3 from the follower's pad to the photoreceptor's |
| vsf | Metal3 from the follower's pad across the change amplifier at y = 21.93 um, under its shield, down to its vsf tap at (0.63, 16.74) |
| on | Metal4 from the ON comparator's output 1.79 um left, then up over the port tracks onto the reset switch's on track at (18.84, 13.60) |
| off_b | Metal4 up from the OFF comparator's output to y = 16.65 um, Metal3 left across the reset switch's PMOS row and down onto its off_b pad at (19.94, 14.70) |
| rst_b | Metal3, 0.2 um, from the reset switch's pad left to x = 1.75 um and down onto the change amplifier's rst_b wire at (1.75, 6.40) |

Note that on and rst_b land on the leaves' own Metal2 wires rather than on their port pads, because the pads sit where a route would pass next to a sensitive net (see below). These vias have no lower pad, so that they stay inside the 0.2 to 0.24 um wires. off_b lands on its pad, which sits next to the reset switch's Schmitt trigger.

## Ports

Every port has a labelled pad on the pixel's edge, in the subcircuit's port order.

| Port | Layer | Pad centre (um) | Edge |
|---|---|---|---|
| vdd | Metal2 | (13.14, 29.40) | top |
| vss | Metal2 | (0.30, 0.30) | bottom |
| pd | Metal3 | (24.64, 29.40) | top |
| vb_pr | Metal3 | (21.51, 29.40) | top |
| vb_cas | Metal3 | (20.01, 29.40) | top |
| vb_sf | Metal3 | (16.725, 29.40) | top |
| vb_diff | Metal3 | (6.82, 0.30) | bottom |
| vb_on | Metal3 | (16.96, 0.30) | bottom |
| vb_off | Metal3 | (25.20, 0.30) | bottom |
| vb_refr | Metal3 | (29.54, 17.50) | right |
| hold | Metal3 | (29.54, 12.55) | right |
| ack | Metal3 | (29.54, 11.95) | right |
| req_on | Metal3 | (29.54, 11.35) | right |
| req_off | Metal3 | (29.54, 10.75) | right |

pd comes up from the photoreceptor's own Metal3 landing of its Cc stack. The reset switch's ports run to the right edge on 0.28 um Metal3 tracks at a 0.6 um pitch, the rightmost pad lowest, except for two. hold takes the top track and ack steps over hold's riser on Metal4, so that the quiet hold lies nearest the off_b route. vb_refr runs on Metal4 over the top of the reset switch.

## Results

The pixel and the five leaves pass the kit's DRC with no violation, LVS matches for all six (57 devices and 14 ports in the pixel), and the short pixel bench on the flat extraction meets both rows at every corner (`signoff run signoff/pixel_layout.toml`, table below). The OFF step (ratio 0.5) is about 0.2 us slower than with the plain inverter, because the Schmitt trigger trips lower on a falling off_b.

| Corner | first_us, ratio 2 | first_us, ratio 0.5 | wrong |
|---|---|---|---|
| tt | 2.16 | 5.29 | 0 |
| ss_cold | 2.05 | 5.05 | 0 |
| ff_hot | 2.39 | 5.50 | 0 |

The flat extraction has 153.9 fF of wiring. The table gives each net's total wiring capacitance to all other nets, in the pixel and in the leaves' own extractions added up.

| Net | Leaves alone (fF) | Pixel (fF) |
|---|---|---|
| vdiff | 13.27 | 13.60 |
| vsf | 9.01 | 11.62 |
| vpr | 8.73 | 9.63 |
| rst_b | 4.13 | 7.09 |
| xamp_float | 28.64 | 28.70 |
| on | 6.49 | 7.56 |
| off_b | 3.84 | 6.16 |

The floating node (`xamp_float`) has 20.58 fF to vss, mostly the shield, 3.70 fF to vsf, 2.82 fF to vdd, 1.15 fF to vdiff and 0.19 fF to rst_b. The rst_b route adds 3 fF, 2.4 fF of it to vss (the change amplifier's shield lies above it), which lengthens the refractory edge a little. The vsf route adds 2.6 fF on a node that already carries C1.

## Comparators 0.04 um off their abutment

**Seen.** DRC reported M1.b and M2.b at (12.86, 0.455) and (12.86, 9.77), and LVS found a net `well@(14.53,5.22)` with both comparator PMOS, split from vdd.

**Cause.** The leaves were placed by moving their bounding boxes. Magic's box for the comparator starts at x = -0.04 um, because the sink's device cell reaches 0.04 um past both side edges, so both comparators landed 0.04 um too far right. The rails then had a 0.04 um slot at the change amplifier's edge, and the vdd bridge missed the comparators' rail.

**Fix.** Each leaf is placed by its origin (`getcell ... child 0 0` with the box on the target). Note that Magic's `getcell` orientation 270 is a counterclockwise turn, which is what the follower uses.

## Edge pads past the outline

**Seen.** The first GDS box was 29.98 × 30.0 um from y = -0.15 um, and the area figure read 899.4 um².

**Cause.** The square-ended paths to the edge pads reach half a width past their last point.

**Fix.** Those paths stop half a width short of the edge and the pad itself reaches it. The box is now 29.84 × 29.70 um.

## on beside off_b

**Seen.** The first extraction gave 0.52 fF from on to off_b, against 0.13 fF in the reset switch alone.

**Cause.** on ran on Metal3 to its pad at the reset switch's left edge, 7.5 um over the channel beside the off_b track. Both are comparator outputs held by a few tens of nA, so a falling on pulls off_b down.

**Fix.** on comes up on Metal4 and lands on its own track, and off_b comes over the top of the reset switch. This gave 0.26 fF. With the Schmitt trigger, on landed right under the off_b gate contact and pad (0.18 fF), so it now lands 1.79 um further left and the extraction gives 0.11 fF.

## Moving nets beside off_b

**Seen.** The flat extraction gave off_b 0.167 fF from ack, 0.106 fF from rst_b, 0.063 fF from req_off and 0.051 fF from req_on.

**Cause.** The off_b track ran from the reset switch's left edge, across rst_b's Metal1 and under the pixel's rst_b route, and the ack track ran parallel to the off_b track and to off_b's Metal3 over the reset switch. Each place where off_b's Metal4 crosses a port track adds about 0.05 fF.

**Fix.** The reset switch's off_b pad now sits next to its Schmitt trigger, so the off_b track no longer reaches the left end, and hold took the top port track, between ack and off_b. The crossings of req_on and req_off stay.

| From | Before (fF) | After (fF) |
|---|---|---|
| ack | 0.167 | 0.036 |
| rst_b | 0.106 | 0.004 |
| req_off | 0.063 | 0.063 |
| req_on | 0.051 | 0.049 |
| on | 0.258 | 0.114 |
| hold | 0.083 | 0.264 |

hold only moves at wake-up. Bringing off_b up further left (x = 25 um), where it misses the req_off track, took 0.05 fF off req_off but added 0.02 fF from req_on and 0.05 fF from on, so it was not kept.

## vb_refr beside req_on

**Seen.** The first extraction gave 0.83 fF from req_on to vb_refr.

**Cause.** Their Metal3 tracks to the right edge were neighbours over 5.8 um, so every request edge kicked the refractory bias.

**Fix.** vb_refr runs on Metal4 over the top of the reset switch, clear of the request tracks. The coupling is now 0.01 fF. ack now runs next to req_on (0.80 fF). Both are driven handshake lines, and ack follows req_on anyway.

## rst_b near the floating node

**Seen.** With rst_b coming down at x = 2.5 um, about 1 um from the floating node's Metal2, the extraction gave 0.212 fF from rst_b to the floating node, against 0.141 fF in the change amplifier alone.

**Cause.** rst_b still rises by about 1.3 V after the reset switch opens, so whatever it couples into the floating node then becomes release offset, about 1.2 mV for each 0.01 fF on C2.

**Fix.** rst_b comes down at x = 1.75 um, 1.75 um from that wiring, and lands on the change amplifier's rst_b wire at y = 6.4 um instead of its pad at the bottom edge. The route now adds 0.045 fF, about 5 mV of extra release offset toward ON by the estimate above. Running it across the array higher up (y = 17.5 um) gave 0.038 fF but raised rst_b's coupling to vsf from 0.08 to 0.18 fF, and running it lower (13.0 um) or closer to the left edge made it worse. The threshold bench on the extracted pixel will show the real figure.

## Magic feedback when writing the GDS

Magic reports nine problems when it writes `pixel.gds`. All nine lie inside the reset switch, whose own build reports the same nine (its note describes the thick-oxide warning), and the KLayout deck passes the result.

## What the leaves could change

- The change amplifier's rst_b pad sits at its bottom edge, which the pixel can only reach by coming down past the floating node's wiring. A rst_b pad on its left edge, at the height of its rst_b wire, would keep the route out of the array's footprint.
- The reset switch's on pad at its left edge lies at the far end of a track that runs beside the hold_b shield. A pad near the ON comparator's output would let the pixel use it instead of a via onto the track.
