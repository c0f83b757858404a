# Pixel layout

The pixel core is drawn by `layout/pixel.tcl`. It reads the leaf blocks from `$LAYOUT_OUT` (default `build/layout`), places them, wires them with explicit rectangles and vias, and writes `pixel.mag` and `pixel.gds` with all subcells. The core is 29.84 × 30.0 um. The picture is `doc/plots/pixel_layout.png`, made by `make layout-plot`.

## Floorplan

The change detector fills the left column, 12.84 × 28.4 um. The change amplifier and both comparators are placed on one origin, and the comparators are drawn into the amplifier's footprint, under its MIM array and Metal4 shield, on Metal1 to Metal3 only. The three input NMOS and the three PMOS loads therefore share the shield and one orientation (see the note on the comparator layouts for the cover over each gate). The follower, turned by 90 degrees, and the photoreceptor share the top of the right column. The reset switch, 16.65 × 9.03 um, sits in the right column's lower right corner, and the space between it and the top row carries the port tracks.

| Block | Instance | Lower-left corner (um) | Orientation | Size (um) |
|---|---|---|---|---|
| change_amp | Xamp | (0, 0) | as drawn | 12.84 × 28.4 |
| comparator_on | Xon | (0, 0) | as drawn | left part of the same footprint |
| comparator_off | Xoff | (0, 0) | as drawn | right part of the same footprint |
| source_follower | Xsf | (12.84, 18.85) | 90 degrees counterclockwise | 4.9 × 9.76 |
| photoreceptor | Xpr | (17.74, 18.85) | as drawn | 12.1 × 11.15 |
| reset_switch | Xrs | (13.19, 0) | as drawn | 16.65 × 9.03 |

The three change detector leaves end their thick-oxide markers 0.005 um apart along the top, and the follower's, the photoreceptor's and the reset switch's markers would start within 0.86 um of theirs (TGO.e). The pixel therefore carries one marker of its own over the whole core from y = 0 to 28.4 um, which merges them all. Magic kept only the first rectangle of a two-rectangle hint on the pixel, so the marker is one rectangle.

## Supplies and wiring

The three leaves' rails and substrate ties join by abutment at x = 4.77 and 8.07 um (vss) and 5.9 and 7.0 um (vdd). A Metal1 bridge joins the change detector's vss rail to the reset switch's, and a Metal4 strap at x = 29.5 um takes vss up to the photoreceptor's rail. The reset switch's vdd rail reaches the photoreceptor's over a Metal4 strap at x = 25.69 um. Metal4 is free over the right column, so both straps cross the port tracks there. The follower's vdd rail meets the change detector's top rail at the shared edge, and a rail over the follower joins it to the photoreceptor's.

| Net | Route |
|---|---|
| vpr | Metal3 from the follower's pad to the photoreceptor's |
| vsf | Metal3 from the follower's pad left to x = 13.1 um, clear of vpr's landing, and down to the change amplifier's tap at (12.21, 17.48) |
| vdiff | Via2 from the change amplifier's track at y = 10.92 um onto the OFF comparator's port, on along y = 10.92 um and down at x = 14.19 um, round rst's riser, to the reset switch's pad at (13.49, 2.36) |
| rst | Metal3 from the change amplifier's port at y = 9.45 um and down at x = 13.49 um to the reset switch's pad at (13.49, 5.10) |
| hold | Metal3 at y = 13.35 um from the ON comparator's port across the OFF comparator's to the right edge, with a drop onto the reset switch's pad |
| on | Metal3 at y = 16.6 um from the ON comparator's output, stepping under the OFF comparator's output riser on Metal2 at x = 10.7 to 11.9 um, then down on Metal4 at x = 23.435 um to the reset switch's pad |
| off_b | Metal3 at y = 15.75 um from the OFF comparator's output, then down on Metal4 at x = 27.285 um to the reset switch's pad |
| ack, req_on, req_off | Metal3 up from the reset switch's top pads to tracks at y = 12.0, 11.2 and 10.4 um and on to the right edge |
| vb_diff, vb_on, vb_off | Metal3 from the loads' gate contacts over to three tracks at x = 5.65, 5.1 and 6.2 um, and up them to pads on the top edge |

The pixel's own vdiff and rst wires carry labels at x = 13.14 um for the benches' probes.

## Ports

| Port | Layer | Pad centre (um) | Edge |
|---|---|---|---|
| vdd | Metal2 | (13.14, 29.70) | top |
| vss | Metal2 | (0.30, 0.30) | bottom |
| pd, vb_pr, vb_cas, vb_sf | Metal3 | above their blocks, as before | top |
| vb_diff | Metal3 | (5.65, 29.70) | top |
| vb_on | Metal3 | (5.10, 29.70) | top |
| vb_off | Metal3 | (6.20, 29.70) | top |
| vb_refr | Metal3 | (29.54, 2.23) | right |
| hold | Metal3 | (29.54, 13.35) | right |
| ack | Metal3 | (29.54, 12.00) | right |
| req_on | Metal3 | (29.54, 11.20) | right |
| req_off | Metal3 | (29.54, 10.40) | right |

## Results

The pixel and the seven cells of `signoff/pixel_layout.toml` pass the kit's DRC with no violation, LVS matches all of them, and the planted MIM fault is caught by LVS of the change amplifier. signoff gives the pixel's bounding area as 907 um². The short pixel bench on the flat extraction meets both rows at every corner (`signoff run signoff/pixel_layout.toml`, the 6/2 amplifier at the bench currents of 60, 29 and 26 nA).

| Corner | first_us, ratio 2 | first_us, ratio 0.5 | wrong |
|---|---|---|---|
| tt | 1.85 | 3.03 | 0 |
| ss_cold | 1.85 | 3.00 | 0 |
| ff_hot | 1.87 | 3.12 | 0 |

## Ties at the rail cuts

**Seen.** DRC reported Act.b at x = 4.72 and 8.07 um on the vss rail.

**Cause.** Each leaf's p+ tie stopped 0.1 um short of its stretch's ends, and Magic ends the ON comparator's a further 0.1 um short.

**Fix.** The ties run to the ends of each stretch, and the ON comparator's stretch reaches 0.1 um into the amplifier's, where both are vss.

## Bias lines shorted to vdd and to each other

**Seen.** The first LVS of the pixel reported vdd shorted to vb_on and vb_diff to vb_off.

**Cause.** The bias lines ran straight up on Metal3 from the loads' gate contacts. vb_on crossed the ON comparator's Metal3 from its load's source to the upper PMOS pair, and vb_diff and vb_off crossed the OFF comparator's out route to its regeneration gate.

**Fix.** The three lines turn left onto tracks 0.55 um apart, each ending in a pad as wide as the track, at x = 5.1, 5.65 and 6.2 um, between the ON comparator's upper wiring and the change amplifier's vdd riser, which moved from x = 6.6 to 7.05 um to make room. vb_off turns at y = 19.2 um, above vb_diff's turn.

## Spacings between the leaves' wiring

**Seen.** The first pixel DRC reported M2.b between the amplifier's vdiff via at (4.85, 10.92) and the OFF output riser, between the amplifier's load drain and the OFF output via, between the amplifier's gate contact Metal2 and the OFF vss riser, and M3.b where the on and off_b routes passed the OFF output via and riser.

**Fix.** The vdiff via has a 0.2 um wide Metal2 pad, the OFF output via sits 0.1 um lower, the amplifier's gate contact carries no via of its own (the floating node leaves through its own stack), and the on and off_b routes moved clear by 0.1 to 0.15 um.
