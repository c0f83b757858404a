* bhinna-pixel switched-capacitor change amplifier
.subckt change_amp vdd vss vsf vdiff rst vb_diff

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

* inverting amplifier, referred to vss
* the same device as the ON comparator's input, 6/2 as three fingers of 2/2,
* at 60 nA; at 2/2 its threshold spread set most of the thresholds' mismatch
XMamp vdiff float vss vss sg13_hv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* load, the same size as its bias diode and the comparator loads
XMload vdiff vb_diff vdd vdd sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reset switch, conducts while rst is high
* minimum size for least charge; one n+ junction on the floating node and no p+
XMrst float rst vdiff vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends change_amp
