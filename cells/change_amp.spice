* bhinna-pixel switched-capacitor change amplifier
.subckt change_amp vdd vss vsf vdiff rst_b vb_diff

* C1 = 10 units, C2 = 1 unit
* The floating node is the MIMs' second terminal, the Metal5 bottom plate. The
* kit puts 55 mohm in series with the first terminal, and ngspice's round-off on
* eleven of them there was a false 140 fA onto this node.
XC1a vsf float cap_cmim w=2.6u l=2.6u
XC1b vsf float cap_cmim w=2.6u l=2.6u
XC1c vsf float cap_cmim w=2.6u l=2.6u
XC1d vsf float cap_cmim w=2.6u l=2.6u
XC1e vsf float cap_cmim w=2.6u l=2.6u
XC1f vsf float cap_cmim w=2.6u l=2.6u
XC1g vsf float cap_cmim w=2.6u l=2.6u
XC1h vsf float cap_cmim w=2.6u l=2.6u
XC1i vsf float cap_cmim w=2.6u l=2.6u
XC1j vsf float cap_cmim w=2.6u l=2.6u
XC2 vdiff float cap_cmim w=2.6u l=2.6u

* inverting amplifier
* W*L = 4 um2 for matching, same size as the comparator PMOS
XMamp vdiff float vdd vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* sink at W*L = 12 um2 for matching, same size as its bias diode
XMsink vdiff vb_diff vss vss sg13_hv_nmos w=2u l=6u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reset switch, conducts while rst_b is low
* PMOS because the reset level sits near vdd - 0.6 V; minimum size for least charge
XMrst float rst_b vdiff vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* injection control
* The dummy is turned fully on by rst long before the slow rst_b edge opens the
* switch, so the amplifier resupplies its channel charge through the switch.
* From then on it takes back about half of the switch's release step at every
* corner. A trip point near the switch's own turn-off made the step swing with
* process and supply instead.
* the switch's own size, source and drain both on the floating node
XMdum float rst float vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* strong pull-down: trips below 1 V, well under the 1.8 V at which the switch opens at 3.0 V
XMinvp rst rst_b vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMinvn rst rst_b vss vss sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends change_amp
