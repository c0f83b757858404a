* Bias diodes with enable switches and off clamps
* Each diode is sized as the pixel device it biases, so the bench current is
* copied 1:1. While en is low the series switch isolates the diode, which stays
* biased by its current, and the clamp holds the line at its off rail.
* Switches and clamps are minimum size: they carry no DC current, and each bias
* line settles through them within about 5 us.
.subckt bias_switch vddp vss en en_b ib_pr ib_cas ib_sf ib_diff ib_on ib_off ib_refr
+ vb_pr vb_cas vb_sf vb_diff vb_on vb_off vb_refr

* PMOS lines, referred to vddp
* The pixel's PMOS loads hold their currents through a rail step only while
* their gates follow the rail, so these lines carry their capacitance to vddp.

* photoreceptor load
XDpr ib_pr ib_pr vddp vddp sg13_hv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSpr ib_pr en_b vb_pr vddp sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCpr vb_pr en vddp vddp sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XKpr vb_pr vddp cap_cmim w=2.6u l=2.6u

* change amplifier load
XDdiff ib_diff ib_diff vddp vddp sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSdiff ib_diff en_b vb_diff vddp sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCdiff vb_diff en vddp vddp sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XKdiff vb_diff vddp cap_cmim w=2.6u l=2.6u

* ON comparator loads
XDon ib_on ib_on vddp vddp sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSon ib_on en_b vb_on vddp sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCon vb_on en vddp vddp sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XKon vb_on vddp cap_cmim w=2.6u l=2.6u

* OFF comparator loads
XDoff ib_off ib_off vddp vddp sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSoff ib_off en_b vb_off vddp sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCoff vb_off en vddp vddp sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XKoff vb_off vddp cap_cmim w=2.6u l=2.6u

* NMOS lines, referred to vss

* photoreceptor cascode gate, not a mirror
* Narrow and long so that 50 nA sets the gate near 0.85 V at tt.
XDcas ib_cas ib_cas vss vss sg13_hv_nmos w=0.3u l=16u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XScas ib_cas en vb_cas vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCcas vb_cas en_b vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* follower sink
XDsf ib_sf ib_sf vss vss sg13_hv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSsf ib_sf en vb_sf vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCsf vb_sf en_b vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* refractory sink
XDrefr ib_refr ib_refr vss vss sg13_hv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSrefr ib_refr en vb_refr vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCrefr vb_refr en_b vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bias line wiring
XWpr vb_pr vddp cparasitic c=2f
XWdiff vb_diff vddp cparasitic c=2f
XWon vb_on vddp cparasitic c=2f
XWoff vb_off vddp cparasitic c=2f
XWcas vb_cas vss cparasitic c=2f
XWsf vb_sf vss cparasitic c=2f
XWrefr vb_refr vss cparasitic c=2f
.ends bias_switch
