* bhinna-pixel request/acknowledge reset switch
.subckt reset_switch vdd vss vdiff on off_b ack hold vb_refr req_on req_off rst

* input complements
* ack's inverter is long, to keep its crowbar current small on every event's
* two ack edges; it drives one small gate.
XMackbp ack_b ack vdd vdd sg13_hv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMackbn ack_b ack vss vss sg13_hv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMhbp hold_b hold vdd vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMhbn hold_b hold vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* refractory node
* Set by ack or hold, then run down on 0.3 of ib_refr, which keeps the release
* enable low for about 1 us after ack falls at 4 nA. The comparators must have
* recovered from the last event before the enable rises and opens the request
* gates.
XMrefack refr ack_b vdd vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrefhold refr hold_b vdd vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrefr refr vb_refr vss vss sg13_hv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* release enable
* An inverter on refr whose pull-down is a copy of ib_refr, so it draws no more
* than ib_refr while refr crawls through its range. ack and hold clear it at once.
XMenp enable refr vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMenn enable refr enable_s vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMenl enable_s vb_refr vss vss sg13_hv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMenack enable ack vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMenhold enable hold vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* Once enable starts to rise it pulls refr down, so the enable snaps high
* instead of crawling up with refr. At 0.3/0.45 the snap was so sharp that
* the function bench stopped with "timestep too small" at ff_hot.
XMenfb refr enable vss vss sg13_hv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* switch gate
* rst is held at vdd until the enable rises, then runs down on the discharge,
* a copy of I_diff at the reset level on vdiff. The edge rate over I_diff, and
* so the release step, is then the same at every corner and refractory setting.
XMrsth rst enable vdd vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrsten rst enable rst_s vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* a twentieth of the amplifier's W/L at its L, 3 nA at the reset level
XMdis rst_s vdiff vss vss sg13_hv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ON request, gated by the release enable
* Requests wait until the switch is released, so a comparator that was held
* or is still recovering from the last event raises none. The comparators'
* outputs rise on weak PMOS, so every PMOS that they drive here is weak too,
* which keeps the crowbar current of each gate on those edges small.
XMnonp1 on_n on vdd vdd sg13_hv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMnonp2 on_n enable vdd vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMnonn1 on_n on on_s vss sg13_hv_nmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMnonn2 on_s enable vss vss sg13_hv_nmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* driver sized for 50 fF of column wire in about 10 ns
XMdonp req_on on_n vdd vdd sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdonn req_on on_n vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* OFF request, gated by the release enable, sized as the ON side
XMoffp off off_b vdd vdd sg13_hv_pmos w=0.3u l=1.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMoffn off off_b vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMnoffp1 off_n off vdd vdd sg13_hv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMnoffp2 off_n enable vdd vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMnoffn1 off_n off off_s vss sg13_hv_nmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMnoffn2 off_s enable vss vss sg13_hv_nmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMdoffp req_off off_n vdd vdd sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdoffn req_off off_n vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends reset_switch
