* bhinna-pixel request/acknowledge reset switch
.subckt reset_switch vdd vss on off_b ack hold vb_refr req_on req_off rst_b

* refractory node
* 4 nA from ib_refr recharges the 9 fF on rst_b in about 6 us, so the switch opens slowly
XMrefr rst_b vb_refr vdd vdd sg13_hv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ack and hold pull-downs discharge the node in a few ns against the 4 nA
XMack rst_b ack vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMhold rst_b hold vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* hold complement
* request logic at near-minimum size: its inputs move in tens of ns and it drives only gates
XMhbp hold_b hold vdd vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMhbn hold_b hold vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* OFF polarity: off_b is active low, through a Schmitt trigger
* off_b falls on the 10.5 nA OFF sink and lingers near its trip point on both
* edges, where a few tens of aF from ack, rst_b or req_off made the request
* chatter. The feedback pair gives 0.78 V of hysteresis at tt (trips at 1.27 V
* falling and 2.06 V rising, against 1.48 V for a plain inverter).
XMoffp1 off_p off_b vdd vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMoffp2 off off_b off_p vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMoffpf vss off off_p vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMoffn1 off_q off_b vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMoffn2 off off_b off_q vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMoffnf vdd off off_q vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ON request, gated by hold
* NAND with equal NMOS and PMOS widths, so it trips near mid-rail on the slow comparator edge
XMnonp1 on_n on vdd vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMnonp2 on_n hold_b vdd vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMnonn1 on_n on on_s vss sg13_hv_nmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMnonn2 on_s hold_b vss vss sg13_hv_nmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* driver sized for 50 fF of column wire in about 10 ns
XMdonp req_on on_n vdd vdd sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdonn req_on on_n vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* OFF request, gated by hold, sized as the ON side
XMnoffp1 off_n off vdd vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMnoffp2 off_n hold_b vdd vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMnoffn1 off_n off off_s vss sg13_hv_nmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMnoffn2 off_s hold_b vss vss sg13_hv_nmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* driver as on the ON side
XMdoffp req_off off_n vdd vdd sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdoffn req_off off_n vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends reset_switch
