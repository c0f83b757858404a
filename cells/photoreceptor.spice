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
.ends photoreceptor
