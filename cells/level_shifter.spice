* Level shifter from the logic supply to the 3.3 V rail
.subckt level_shifter vdd vddl vss in out out_b

* input complement on the logic supply
Xinv in_b in vddl vss sg13g2_inv_1

* pull-downs
* The least width that flips the pair is 1.04u at ss, 0 C, vdd 3.6 V and
* vddl 1.08 V. 3u gives 2.9 times that strength.
XMN1 out_b in vss vss sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN2 out in_b vss vss sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* cross-coupled pair, narrow and long so the pull-downs win easily
XMP1 out_b out vdd vdd sg13_hv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP2 out out_b vdd vdd sg13_hv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* power-up state
* With vddl still at 0 both pull-downs are off while vdd ramps, and the bare
* pair was seen to settle with out high. C1 slows out, and C2 (four units)
* lifts out_b with the rail, to about 78% of it or more before the PMOS can
* conduct, so hold and en_b are valid early and the pair settles with out low.
* Three units fell to 74.8% once the drawn pixel's hold wiring was on out_b.
XC1 out vss cap_cmim w=2.6u l=2.6u
XC2a vdd out_b cap_cmim w=2.6u l=2.6u
XC2b vdd out_b cap_cmim w=2.6u l=2.6u
XC2c vdd out_b cap_cmim w=2.6u l=2.6u
XC2d vdd out_b cap_cmim w=2.6u l=2.6u
* Weak keeper, on only while out_b is high. Without it out floats near 10%
* of vdd (coupled through the PMOS well) until vddl comes up.
XMK out out_b vss vss sg13_hv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* output wiring
XCw1 out vss cparasitic c=2f
XCw2 out_b vss cparasitic c=2f
.ends level_shifter
