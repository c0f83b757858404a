# Layout of the photoreceptor, follower and comparator

The three blocks are drawn by `layout/photoreceptor.tcl`, `layout/source_follower.tcl` and `layout/comparator.tcl` from the kit's generators, with every device in its own guard ring. Wiring is on Metal1 and Metal2. The photoreceptor also needs two via stacks, one down from the TopMetal1 of Cc (pd) and one down from its Metal5 plate (vpr), and each puts a 0.42 um square of Metal3 and Metal4 in the block. Everything else on Metal3 is left to the pixel.

| Block | Size (um) | Port pads, centre (um) |
|---|---|---|
| photoreceptor | 12.1 x 11.15 | vdd (3.77, 10.85), vss (0.6, 0.3), pd (7.77, 3.72), vpr (1.37, 3.9), vb_pr (3.77, 8.4), vb_cas (2.27, 4.8) |
| source_follower | 9.76 x 4.9 | vdd (6.48, 4.6), vss (0.4, 0.3), vpr (1.78, 3.765), vsf (3.38, 1.89), vb_sf (6.48, 1.015) |
| comparator | 8.24 x 9.76 | vdd (4.12, 9.46), vss (0.4, 0.3), vdiff (0.4, 8.45), out (7.79, 4.65), vb_th (4.12, 1.39) |

The comparator's sink is centred at (4.12, 2.39) and its PMOS at (4.12, 7.27). Its vdd and vss rails and the vdiff line (y 8.45 to 8.75) run across the whole width, so two comparators placed 8.24 um apart join them by abutment. The sink's ring sits 0.27 um inside both side edges, so its thick-oxide marker ends exactly on the edge and merges with a neighbour's. A neighbour's own marker must either reach the shared edge too or stay 0.86 um clear of it (TGO.e).

The photoreceptor and follower keep their rings 0.43 um or more inside the side edges, so their thick-oxide markers end 0.16 um inside.

## Gate contact left out

**Seen.** The first comparator was drawn with only the top gate contact on the load and only the bottom one on the sink, to leave room for the out wiring. DRC failed pSD.i1 and pSD.j1 at the ends without a contact.

**Cause.** Without the contact the generator shortens the poly end and draws the ring closer to the gate. The p+ implant then no longer keeps 0.4 um from the sink's channel (pSD.j1), nor encloses the load's channel by 0.4 um (pSD.i1).

**Fix.** Every device keeps both gate contacts. Wires that pass a contact are 0.2 um wide and keep exactly 0.21 um from it. Their parallel run with the contact is under 1 um, so the wider M2.e spacing does not apply.

## Rails next to the gate contacts

**Seen.** With the vss rail merged into the bottom of the sink's ring, DRC failed M1.e. The vdiff line at 0.21 um from the vdd rail failed M2.e.

**Cause.** The ring's Metal1 sits 0.185 um from the gate contact's Metal1. That is legal for the thin ring alone, but a wide rail merged into it must keep 0.22 um (0.24 um on Metal2) over a run of more than 1 um.

**Fix.** Every rail stays 0.22 um below or above the ring and joins it at the corners only, outside the gate contact's reach. Long Metal2 lines keep 0.24 um from each other.

## Comparators abutted

**Seen.** A scratch cell with two comparators side by side failed Cnt.b and M1.b across the shared edge when the sinks' rings lay on the edge, and V1.b when the rails' via rows ran to within 0.2 um of it.

**Cause.** The two rings' contact columns were 0.14 um apart, and the via rows of both cells were centred on their own ends.

**Fix.** The ring moved 0.27 um inside each edge, which widened the cell from 7.7 to 8.24 um, and the via rows stop 0.4 um from the edges. The pair then passes DRC and LVS.

## Narrow clamp

**Seen.** DRC failed M1.d on the source and drain of Mpdn (0.3/4).

**Cause.** The generator gives a 0.3 um device 0.3 x 0.21 um of Metal1 on each contact, which is 0.063 um2.

**Fix.** A Metal1 patch of 0.24 x 0.5 um on the outer side of each contact brings it to 0.15 um2 and keeps 0.18 um from the gate contact and the ring.

## Generated cells of equal size

**Seen.** The first photoreceptor GDS held `sg13_hv_nmos_EZETCW` and `cap_cmim_5UW3UP` besides the renamed cells.

**Cause.** Mcas and Mfb have one size, and so do the two Cc units. The rename to one shared name failed for the second device of each pair, and it kept the generator's session name, which another block's script can also produce.

**Fix.** Each generated cell is renamed after its own instance (`photoreceptor_mfb`, `photoreceptor_cc2`) straight after it is made, so the next device of that size gets a cell of its own. Note also that a cap_cmim must get no `guard` argument, since `guard 1` turns it into a cap_rfcmim.

## Comparator trip difference

The comparator bench reads the difference of the trip levels on vb_on and on vb_diff. With the first ratio (60 nA against 20 nA) it gave 54.3 mV at tt, where n_p UT ln(3) with n_p near 1.3 would give about 37 mV. The PMOS at 20 to 80 nA is in moderate inversion, and the figure corresponds to n_p of 1.9 at all three corners. The drawing does not move it, and the schematic gives the same value. The threshold ratios in `bench/bias.inc` were set from the threshold bench, so they already include it. With the final ratio of 82 nA against 20 nA the band is n_p of 1.9 within 10%, over the UT of 0 to 70 C, times ln(4.1): 56 to 88 mV. `signoff run signoff/pixel_layout.toml` gives 72.0 mV at tt, 67.2 mV at ss_cold and 80.5 mV at ff_hot on the extraction.
