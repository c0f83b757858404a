# Reset switch layout

The reset switch is drawn by `layout/reset_switch.tcl` as a block of 16.65 × 9.03 um (150.35 um²). From the bottom edge up it holds the vss rail with its p-tap, a row of long NMOS, a band for the refractory bias and two short jogs, the NMOS row, a 1.65 um routing channel, the PMOS row and the n-tap under the vdd rail at the top edge. Every device comes from the kit's generators without a guard ring. Wiring inside the block uses Metal1 and Metal2 only, so Metal3 and above stay free for the pixel.

rst is made at the left end, where the switch-enable pair (Mrsth over Mrsten) and the discharge NMOS sit next to the rst and vdiff pads. The enable logic and the refractory node follow to the right, and the request logic fills the right half, close to the request pads on the top edge. ack reaches its nearest gate, the enable pull-down Menack, 2.3 um from the rst riser, and the requests stay about 6 um away.

## Rows

The long NMOS start at y = 1.02 um, the NMOS row ends at y = 3.8 um and the PMOS row starts at y = 5.45 um. Gate centres are in the block's own coordinates. Devices of one width that share a net sit in one diffusion.

| Group | Row | Devices, gate centre x (um) |
|---|---|---|
| discharge | long NMOS | Mdis (0.3/2) upright at 0.85, drain (rst_s) on top |
| enable inverter sink | long NMOS | Menl (1/4) at 3.59 |
| feedback and refractory sink | long NMOS | Menfb (0.3/2) at 7.48 and Mrefr (0.3/4) at 10.86 in one diffusion, refr between them |
| switch enable | NMOS and PMOS | Mrsten and Mrsth at 1.815 |
| hold and ack complements, pull-downs | NMOS | Mhbn 3.155, Menhold 3.985, Menack 4.815 and Mackbn (L = 1) 5.92 in one diffusion |
| hold inverter, refractory pair | PMOS | Mhbp 3.155, Mrefhold 3.985 and Mrefack 4.815 in one diffusion, Mackbp upright at 6.02 |
| enable inverter | NMOS and PMOS | Menn and Menp at 7.535 |
| ON driver | NMOS and PMOS | Mdonn and Mdonp at 8.875 |
| request gates | NMOS | Mnonn1 10.215, Mnonn2 11.045, Mnoffn2 11.875 and Mnoffn1 12.705 in one diffusion |
| request gates | PMOS | Mnonp1 upright at 9.89, Mnonp2 and Mnoffp2 at 11.045 and 11.875 in one diffusion, Mnoffp1 upright at 13.07 |
| OFF inverter | NMOS and PMOS | Moffn at 14.045, Moffp upright at 14.37 |
| OFF driver | NMOS and PMOS | Mdoffn and Mdoffp at 15.385 |

The PMOS of 0.3 um width and 1 to 1.5 um length (Mackbp, Mnonp1, Mnoffp1, Moffp) stand upright, drain at the bottom facing the channel and source at the top under the rail. Drawn flat, the PMOS row would have been about 19 um long, wider than the pixel's right column. Each one's gate is a poly column that rises from the gate of its NMOS partner through the channel and turns into the upright gate, so these inputs need no contact on the PMOS side. The upright Moffp (1.5 um) sets the height of the PMOS row at 2.18 um.

## Ports

Every port is a labelled Metal2 pad on the block's edge, in the subcircuit's order. The vdd and vss pads are pieces of the Metal2 rails, which are cut around the signal pads on the same edge. The Metal1 rails run unbroken along the full width.

| Port | Edge | Pad centre (um) | Pad (um) |
|---|---|---|---|
| vdd | top | (7.425, 8.53) | rail piece, x 6.99 to 7.86, y 8.03 to 9.03 |
| vss | bottom | (12.17, 0.25) | rail piece, x 10.845 to 13.495, y 0 to 0.5 |
| vdiff | left | (0.30, 2.36) | 0.6 × 0.6 |
| on | bottom | (10.245, 0.30) | 0.6 × 0.6 |
| off_b | bottom | (14.095, 0.30) | 0.6 × 0.6 |
| ack | top | (6.39, 8.73) | 0.6 × 0.6 |
| hold | top | (3.105, 8.73) | 0.6 × 0.6 |
| vb_refr | right | (16.35, 2.23) | 0.6 × 0.6 |
| req_on | top | (8.46, 8.73) | 0.6 × 0.6 |
| req_off | top | (14.97, 8.73) | 0.6 × 0.6 |
| rst | left | (0.30, 5.10) | 0.6 × 0.6 |

## Edges

The thick-oxide marker covers the whole block, from edge to edge. Grown by Magic around the diffusions it ended 0.4 um inside the left, right and top edges, which no neighbour could meet without a gap (TGO.e asks 0.86 um between markers), so the script sets the marker as a mask hint over the full outline. A neighbour whose marker ends on the shared edge then merges with it, and one whose marker stops short must keep 0.86 um of its own. The n-well runs across the full width from y = 4.83 um to the top edge. The vss Metal1 rail spans y = 0 to 0.6 um and the vdd Metal1 rail y = 7.98 to 9.03 um, both over the full width. The GDS box is exactly the outline.

## Wiring

| Net | Route |
|---|---|
| rst | Metal1 riser between Mrsten and Mrsth, 0.16 um wide in the channel, and a Metal2 stub at y = 5.10 um to its pad |
| rst_s | Metal1 bridge under the NMOS row from Mrsten to the top of the upright Mdis |
| vdiff | poly contact left of Mdis and a 0.5 um Metal2 stub to the pad |
| enable | Metal2 track at y = 4.55 um from the switch gate to the request gates' enable columns, with a Metal2 riser from the Menfb gate |
| refr | Metal2 over the PMOS row at y = 5.75 um from the refractory pair to a contact on top of Menp, and Metal1 in the band from the Menfb and Mrefr diffusion to a contact under Menn |
| enable_s | Metal1 in the band from Menl to Menn, 0.18 um above the refr jog |
| vb_refr | one poly strap over both long gates at y = 2.12 to 2.34 um, to a contact under Mdoffn and a Metal2 stub to the right edge |
| hold_b, ack_b, on_n, off, off_n | Metal1 bars in the channel at y = 5.10 um, off and off_n helped by Metal2 at 4.55 and 5.10 um |
| on, off_b | Metal2 risers from the bottom pads to gate contacts just above the NMOS row |
| hold, ack, req_on, req_off | Metal2 risers to the top pads |

vb_refr runs on poly under the NMOS row because a Metal2 track there would cross the on and off_b risers. It carries no current.

## Results

The block passes the kit's KLayout DRC with no violation, LVS matches 30 devices and 11 ports, and the extraction holds 21.8 fF of wiring (`signoff run` with drc, lvs and pex on a copy of the pixel layout configuration reduced to this block). The table gives the wiring capacitance of the slow nodes and the nets next to them, from that extraction.

| Net | Total wiring (fF) | Largest terms (fF) |
|---|---|---|
| rst | 0.80 | hold_b 0.25, enable 0.23, vdd 0.16, vss 0.12 |
| refr | 1.67 | vss 0.55, vdd 0.46, enable 0.29, ack 0.09 |
| enable | 3.87 | vss 1.37, vdd 0.57, req_on 0.35, refr 0.29 |

rst sees nothing from ack, req_on, req_off, on or off_b (under 0.001 fF each). hold_b only moves at wake-up, and enable is the switch's own gate, which couples into rst through the devices anyway.

The short bench gives the refractory time from ack falling to rst falling through 1.2 V, where the change amplifier's switch opens (`signoff sim` of `layout_reset_switch` at tt, ss_cold and ff_hot, no mismatch).

| Corner | Schematic (us) | Extracted layout (us) |
|---|---|---|
| tt | 4.53 | 5.42 |
| ss_cold | 4.84 | 5.84 |
| ff_hot | 4.02 | 4.75 |

The bench takes vdiff from a 6/2 copy of the amplifier's NMOS held as a diode at I_diff (60 nA), so the discharge NMOS sees the reset level it sees in the pixel at every corner and carries a twentieth of I_diff. With vdiff held at a fixed 0.51 V instead, the first version of the bench gave 35.5 us at ss_cold and 1.37 us at ff_hot on the schematic, which measured the discharge device's own threshold spread. The wiring on rst (0.8 fF) and refr (1.7 fF) makes most of the 17 to 21% that the extraction adds.

## Marker past the bottom edge

**Seen.** The GDS box began at y = -0.01 um with the p-tap 0.27 um above the edge.

**Cause.** Magic grows the thick-oxide marker 0.27 um around the p-tap, and then widens any piece under 0.86 um to that width. The strip's marker was 0.84 um tall where no device sat above it, so it grew by 0.01 um on each side.

**Fix.** The p-tap is 0.32 um tall, and the whole outline is covered by the mask hint (see Edges). Magic's warnings that parent and child disagree on the marker, 14 to 16 of them, went away with the hint.

## pSD against the long gates

**Seen.** After the taller p-tap, KLayout reported pSD.j1 (pSD to an NFET gate inside ThickGateOx, 0.40 um) at the two long gates.

**Fix.** The long row starts at y = 1.02 um instead of 1.0 um.

## Metal1 area at gate vias

**Seen.** Magic reported M1.d at every gate contact with a via stacked on it.

**Cause.** The via's Metal1 pad was 0.26 × 0.30 um, 0.078 um² against 0.09 um².

**Fix.** Via pads are 0.36 um tall.

## refr beside the feedback riser

**Seen.** An extraction gave 0.66 fF from enable to refr, the largest term on refr.

**Cause.** The Metal2 riser from Menfb's gate up to the enable track ran 0.06 um from Menn's gate column, which is refr, for about 1 um.

**Fix.** The contact sits at the left end of Menfb's gate, so the riser keeps 0.6 um from the column, and refr reaches Menp over the PMOS row instead of along the ack_b bar in the channel. refr now sees 0.29 fF from enable and 0.07 fF from ack_b.

## rst beside hold_b

**Seen.** rst had 0.35 fF to hold_b and 0.25 fF to enable, from its riser next to the hold inverter's drain riser and the switch-enable gate column.

**Fix.** In the channel both risers are 0.16 um wide, set away from each other, and the gate column is 0.3 um wide on the side away from rst. This gave 0.25 fF and 0.23 fF.
