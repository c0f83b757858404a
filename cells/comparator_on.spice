* bhinna-pixel ON comparator: out rises when vdiff falls past the ON level
.subckt comparator_on vdd vss vdiff hold out vb_th

* first stage
* the amplifier's own device, so it carries I_diff at the reset level and
* trips where that has fallen to I_on
XMin n1 vdiff vss vss sg13_hv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* the same size as its bias diode and the amplifier's load
XMload n1 vb_th vdd vdd sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* n1 clamp
* Two diodes hold n1 near 0.9 V once tripped, so the input's drain swings
* little and kicks vdiff little. They carry almost nothing where M2 trips.
XMclamp1 n1 n1 nc vss sg13_hv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMclamp2 nc nc vss vss sg13_hv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* second stage
* M2 is narrow because the first stage's small surplus current has to swing
* its Miller capacitance. The pull-up, 4 I_on, flows only during an event.
XM2 n2 n1 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM2load n2 vb_th vdd vdd sg13_hv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* regeneration
* Another 4 I_on of pull-up while out is low. It is dropped as out rises, so
* n2 falls through the inverter's range at once, and it returns as out falls.
XMregen n2 out nr vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMregenload nr vb_th vdd vdd sg13_hv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* output
* A weak PMOS puts the trip near 0.8 V and holds the crowbar current to about
* 1 uA.
XMoutp out n2 vdd vdd sg13_hv_pmos w=0.3u l=6u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMoutn out n2 vss vss sg13_hv_nmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* hold
* While held, and in power-down where no bias current drives n2, n2 is pulled
* low, so out rests high and draws nothing. The reset switch blocks the
* request until its release enable rises, long after out has fallen.
XMhold n2 hold vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends comparator_on
