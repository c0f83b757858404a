* bhinna-pixel OFF comparator: out falls when vdiff rises past the OFF level
.subckt comparator_off vdd vss vdiff hold out vb_th

* first stage
* an eighteenth of the amplifier's W/L at its fingers' W, so it carries
* I_diff/18 at the reset level and trips where that has risen to I_off
XMin n1 vdiff vss vss sg13_hv_nmos w=2u l=12u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* the same size as its bias diode and the amplifier's load
XMload n1 vb_th vdd vdd sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* n1 clamp
* Takes the load's surplus at rest, so n1 sits near 0.7 V, above where M2
* trips, and the input's drain swings little. With 0.3/4 it sat near 0.6 V,
* and at ss_hot M2 could not pull n2 back down when an event ended.
XMclamp n1 n1 vss vss sg13_hv_nmos w=0.3u l=12u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* second stage
* M2 is narrow to keep its Miller capacitance small. The pull-up, I_off,
* flows at rest.
XM2 n2 n1 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM2load n2 vb_th vdd vdd sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* regeneration
* Another 4 I_off of pull-up while out is low. It joins as out falls, so n2
* rises through the inverter's range at once, and it is dropped as out rises.
* M2 must pull n2 down against both when the event ends, from n1's rest level.
XMregen n2 out nr vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMregenload nr vb_th vdd vdd sg13_hv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* output
* A weak PMOS puts the trip near 0.8 V and holds the crowbar current to about
* 1 uA.
XMoutp out n2 vdd vdd sg13_hv_pmos w=0.3u l=6u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMoutn out n2 vss vss sg13_hv_nmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* hold
* While held, and in power-down where no bias current drives n2, n2 is pulled
* low, so out rests high and draws nothing.
XMhold n2 hold vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends comparator_off
