# Pixel layout

The pixel core is drawn by `layout/pixel.tcl`. It reads the leaf blocks from `$LAYOUT_OUT` (default `build/layout`), places them, wires them with explicit rectangles and vias, and writes `pixel.mag` and `pixel.gds` with all subcells. The core is 29.84 × 30.0 um. The picture is `doc/plots/pixel_layout.png`, made by `make layout-plot`.

## Floorplan

The change detector fills the left column, 12.84 × 28.4 um. The change amplifier and both comparators are placed on one origin, and the comparators are drawn into the amplifier's footprint, under its MIM array and Metal4 shield, on Metal1 to Metal3 only. The three input NMOS and the three PMOS loads therefore share the shield and one orientation (see the note on the comparator layouts for the cover over each gate). The follower, turned by 90 degrees, and the photoreceptor share the top of the right column. The reset switch takes the right column below them, 17.0 × 18.85 um, which is left empty until its layout is merged.

| Block | Instance | Lower-left corner (um) | Orientation | Size (um) |
|---|---|---|---|---|
| change_amp | Xamp | (0, 0) | as drawn | 12.84 × 28.4 |
| comparator_on | Xon | (0, 0) | as drawn | left part of the same footprint |
| comparator_off | Xoff | (0, 0) | as drawn | right part of the same footprint |
| source_follower | Xsf | (12.84, 18.85) | 90 degrees counterclockwise | 4.9 × 9.76 |
| photoreceptor | Xpr | (17.74, 18.85) | as drawn | 12.1 × 11.15 |
| reset_switch | Xrs | right column, below y = 18.85 | not yet placed | |

The three change detector leaves end their thick-oxide markers 0.005 um apart along the top, and the follower's and the photoreceptor's markers would start within 0.86 um of theirs (TGO.e). The pixel therefore carries one marker of its own over x = 0 to 18.54 um and y = 0 to 28.4 um, which merges them all.

## Supplies and wiring

The three leaves' rails and substrate ties join by abutment at x = 4.77 and 8.07 um (vss) and 5.9 and 7.0 um (vdd). A vss rail continues along the bottom of the right column and up its right edge to the photoreceptor. The follower's vdd rail meets the change detector's top rail at the shared edge, and a rail over the follower joins it to the photoreceptor's.

| Net | Route |
|---|---|
| vpr | Metal3 from the follower's pad to the photoreceptor's |
| vsf | Metal3 from the follower's pad down to the change amplifier's tap at (12.21, 17.48) |
| vdiff | Via2 from the change amplifier's track at y = 10.92 um onto the OFF comparator's port, and a labelled Metal3 stub to x = 14.34 um |
| rst | labelled Metal3 stub from the change amplifier's port at y = 9.45 um to x = 14.34 um |
| hold | Metal3 at y = 13.35 um from the ON comparator's port across the OFF comparator's to x = 14.34 um |
| on | Metal3 at y = 16.6 um from the ON comparator's output, stepping under the OFF comparator's output riser on Metal2 at x = 10.7 to 11.9 um |
| off_b | Metal3 at y = 15.75 um from the OFF comparator's output |
| vb_diff, vb_on, vb_off | Metal3 from the loads' gate contacts over to three tracks at x = 5.65, 5.1 and 6.2 um, and up them to pads on the top edge |

The vdiff, rst, hold, on and off_b stubs end in the reset switch's column, where they will be joined to its pads.

## Ports

| Port | Layer | Pad centre (um) | Edge |
|---|---|---|---|
| vdd | Metal2 | (13.14, 29.70) | top |
| vss | Metal2 | (0.30, 0.30) | bottom |
| pd, vb_pr, vb_cas, vb_sf | Metal3 | above their blocks, as before | top |
| vb_diff | Metal3 | (5.65, 29.70) | top |
| vb_on | Metal3 | (5.10, 29.70) | top |
| vb_off | Metal3 | (6.20, 29.70) | top |
| vb_refr, hold, ack, req_on, req_off | | from the reset switch | right |

## Results

The pixel as drawn now, without the reset switch, passes the kit's DRC with no violation (`signoff run` on a one-cell copy of the configuration, `--only drc`). LVS of the pixel fails until the reset switch is placed, because the schematic's Xrs has no layout. The change amplifier and both comparators pass DRC and LVS on their own (see their notes).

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
