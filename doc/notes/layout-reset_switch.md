# Reset switch layout

The reset switch is drawn as one row of PMOS over one row of NMOS, 16.5 × 7.75 um, by `layout/reset_switch.tcl`. The refractory PMOS and the ack and hold pull-downs sit at the left end, next to the rst_b pad. The hold inverter and the two series pairs of the off_b Schmitt trigger share one diffusion in each row, and the two request gates with their drivers follow to the right. The trigger's feedback pair sits at the left end. Its NMOS uses the empty stretch of the NMOS row under the refractory PMOS, and its PMOS sits above the refractory PMOS, whose 4 um gate carries no Metal1. Gates are joined across the channel in poly, drains in Metal1, and the nets between columns run on four Metal2 tracks in the channel. Metal3 is left free.

## Ports

Every port has a 0.6 um Metal2 pad, labelled in the subcircuit's order. Positions are in the block's own coordinates.

| Port | Pad centre (um) |
|---|---|
| vdd | rail along the top, y = 6.75 to 7.15 |
| vss | (7.41, 0.35), the rail between the vb_refr and req_on pads |
| on | (0.30, 3.30) |
| off_b | (7.10, 4.25) |
| ack | (0.79, 0.30) |
| hold | (1.72, 0.30) |
| vb_refr | (3.50, 0.30) |
| req_on | (11.31, 0.30) |
| req_off | (14.82, 0.30) |
| rst_b | (1.25, 4.90) |

## Schmitt trigger on off_b

The off_b inverter was replaced by a Schmitt trigger in the schematic, because off_b lingers near its trip point and a few tens of aF from moving nets made req_off chatter. Its series pairs continue the hold inverter's diffusion (hold_b, vdd or vss, off_p or off_q, off), so the columns to the right sit 0.21 um apart instead of 0.27 um and the block keeps its width. The feedback pair is wired as follows:

- off and off_p cross the PMOS row on Metal2, above the devices and clear of the off_b track.
- off_q runs on Metal2 under the NMOS row.
- The feedback NMOS takes vdd from the refractory PMOS's source, and the feedback PMOS's vss drops on Metal1 through the channel to the vss rail.

The off_b pad moved from the left edge to its own track next to the trigger, so the off_b track now runs only from x = 6.8 to 7.95 um and no longer passes rst_b. The req_on and req_off pads moved with their drivers by less than 0.1 um.

The table gives the coupling onto off_b and off from the moving nets in the block alone, for the inverter and for the trigger, from `signoff extract` of each version of the block (capacitance only).

| From | off_b, inverter (fF) | off_b, trigger (fF) | off, inverter (fF) | off, trigger (fF) |
|---|---|---|---|---|
| ack | 0 | 0 | 0 | 0 |
| rst_b | 0.084 | 0 | 0 | 0 |
| req_on | 0 | 0 | 0.044 | 0.045 |
| req_off | 0 | 0 | 0.015 | 0.016 |

off_p and off_q see nothing from these four nets but 0.005 fF from rst_b onto off_p. The off track has to pass the ON driver's drain on its way to the OFF request gate, which gives the 0.045 fF from req_on. The trigger drives off hard, so this does no harm.

## Feedback PMOS implant against the n-tap

**Seen.** KLayout's deck reported pSD.d1 at (4.55, 6.79).

**Cause.** The feedback PMOS sits just far enough above the refractory PMOS for its gate contact to clear that device's poly (0.18 um) and for its diffusion to clear the contact (Cnt.e, 0.14 um). Its pSD then ends 0.02 um below the n-tap, against 0.03 um.

**Fix.** The n-tap stops 0.78 um either side of the feedback PMOS.

## Metal2 spacing at the hold via

**Seen.** After the tracks were reordered, KLayout's deck reported M2.b (0.2 um against 0.21 um) at the via where hold turns from its vertical onto its track.

**Cause.** The via was drawn with a 0.3 um tall Metal2 cover, which reached up to within 0.2 um of the on track above.

**Fix.** That via is drawn with the track's own 0.2 um Metal2 height, extended along the track instead.

## Coupling between on and off_b

**Seen.** The first extraction gave 1.57 fF from on to off_b. Their tracks were neighbours over 8 um.

**Cause.** Both are comparator outputs held by a few tens of nA, so a falling on would pull off_b down by several hundred mV before its comparator restores it, and a rising off_b would push on up into the NAND's input range.

**Fix.** The tracks were reordered so that hold_b, which only moves at wake-up, runs between on and off_b, and hold_b was extended to the input pads as a shield. This gave 0.13 fF, and with the shorter off_b track the extraction now gives 0.06 fF.

## Thick-oxide marker outside the block

**Seen.** The GDS box began at y = -0.13 um and ended at x = 16.715 um, although every drawn shape was inside 16.5 × 7.6 um.

**Cause.** Magic grows the ThickGateOx marker 0.27 um around every HV diffusion, then widens narrow pieces to 0.86 um and bridges gaps. Around the p-tap strip along the bottom edge, and at its right end near the OFF driver's NMOS, this went past the block's edge.

**Fix.** The rows and the p-tap were lifted by 0.15 um, and the p-tap now ends at x = 15.5 um. The GDS box is now exactly 16.5 × 7.75 um. Magic still warns that parent and child disagree on THKOX when it writes the GDS (nine warnings with the trigger), and the KLayout deck passes it.

## Refractory time five times the budget

**Seen.** The short bench gives a refractory time of 4.9 to 6.4 us on the schematic and 5.0 to 6.7 us on the extraction, against a budget of about 1 us.

**Cause.** The change amplifier loads rst_b with about 9 fF, mostly the gate and Miller charge of the dummy inverter's 3 um pull-down. With 2 fF in its place the bench gives 1.7 us at tt.

**Decision.** The refractory time stays at about 6 us, because a faster edge spreads the release step past its budget. The note on the refractory time has the attempt and the row's band.
