* bhinna-pixel photoreceptor
.subckt photoreceptor vdd vss pd vpr vb_pr vb_cas

* gain stage
* input device wide enough to hold pd near 0.5 V at 50 nA
XMin ncas pd vss vss sg13_hv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* cascode lifts the loop gain above 200
XMcas vpr vb_cas ncas vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* load mirrors the 50 nA of ib_pr 1:1, long for output resistance
XMload vpr vb_pr vdd vdd sg13_hv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* log feedback
* subthreshold down to 10 pA; small so its gate adds little to the vpr node
XMfb vdd vpr pd vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* compensation, two units (about 21 fF), top plate on pd
XCc1 pd vpr cap_cmim w=2.6u l=2.6u
XCc2 pd vpr cap_cmim w=2.6u l=2.6u

* power-down level
* vb_cas is clamped to 0 while the biases are off, so this PMOS holds vpr near
* its working level and pd just below it, and the loop wakes from there. In
* operation its gate sits close to vpr (0.11 V below it at ff_hot and 1 nA,
* 0.06 V above it at 10 pA), against a body-raised threshold near 1 V, so it
* is off. Narrow and long for least load on vpr.
XMpdn vss vb_cas vpr vdd sg13_hv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends photoreceptor
