* bhinna-pixel switched-capacitor change amplifier
.subckt change_amp vdd vss vsf vdiff rst_b vb_diff

* C1 = 10 units, C2 = 1 unit, floating node on the top plates
XC1a float vsf cap_cmim w=2.6u l=2.6u
XC1b float vsf cap_cmim w=2.6u l=2.6u
XC1c float vsf cap_cmim w=2.6u l=2.6u
XC1d float vsf cap_cmim w=2.6u l=2.6u
XC1e float vsf cap_cmim w=2.6u l=2.6u
XC1f float vsf cap_cmim w=2.6u l=2.6u
XC1g float vsf cap_cmim w=2.6u l=2.6u
XC1h float vsf cap_cmim w=2.6u l=2.6u
XC1i float vsf cap_cmim w=2.6u l=2.6u
XC1j float vsf cap_cmim w=2.6u l=2.6u
XC2 float vdiff cap_cmim w=2.6u l=2.6u
XCwire float vss cparasitic c=0.5f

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
* From then on it halves the switch's release step at every corner. A trip
* point near the switch's own turn-off made the step swing with process and
* supply instead.
* half the switch's width, both ends on the floating node
XMdum float rst float vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* strong pull-down: trips below 1 V, well under the 1.8 V at which the switch opens at 3.0 V
XMinvp rst rst_b vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMinvn rst rst_b vss vss sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends change_amp
