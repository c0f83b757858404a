* Eleven cap_cmim on a node with no DC path, floating node on either plate
* No transistor touches either node, so any drift is the simulator's.
Vsf vsf 0 0.48
Vdiff vdiff 0 2.68

* floating node on the top plates (first terminal, behind the kit's 55 mohm)
XT1a top vsf cap_cmim w=2.6u l=2.6u
XT1b top vsf cap_cmim w=2.6u l=2.6u
XT1c top vsf cap_cmim w=2.6u l=2.6u
XT1d top vsf cap_cmim w=2.6u l=2.6u
XT1e top vsf cap_cmim w=2.6u l=2.6u
XT1f top vsf cap_cmim w=2.6u l=2.6u
XT1g top vsf cap_cmim w=2.6u l=2.6u
XT1h top vsf cap_cmim w=2.6u l=2.6u
XT1i top vsf cap_cmim w=2.6u l=2.6u
XT1j top vsf cap_cmim w=2.6u l=2.6u
XT2 top vdiff cap_cmim w=2.6u l=2.6u

* floating node on the bottom plates (second terminal)
XB1a vsf bottom cap_cmim w=2.6u l=2.6u
XB1b vsf bottom cap_cmim w=2.6u l=2.6u
XB1c vsf bottom cap_cmim w=2.6u l=2.6u
XB1d vsf bottom cap_cmim w=2.6u l=2.6u
XB1e vsf bottom cap_cmim w=2.6u l=2.6u
XB1f vsf bottom cap_cmim w=2.6u l=2.6u
XB1g vsf bottom cap_cmim w=2.6u l=2.6u
XB1h vsf bottom cap_cmim w=2.6u l=2.6u
XB1i vsf bottom cap_cmim w=2.6u l=2.6u
XB1j vsf bottom cap_cmim w=2.6u l=2.6u
XB2 vdiff bottom cap_cmim w=2.6u l=2.6u

.ic v(top)=2.7 v(bottom)=2.7
.tran 1u 1m
.control
save v(top) v(bottom)
run
meas tran top_start find v(top) at=10u
meas tran top_end find v(top) at=1m
meas tran bottom_start find v(bottom) at=10u
meas tran bottom_end find v(bottom) at=1m
* node drift, and the current onto about 116 fF that it stands for
let top_drift = (top_end - top_start)*1e3/0.99
let bottom_drift = (bottom_end - bottom_start)*1e3/0.99
let top_fa = top_drift*116e-15*1e15
let bottom_fa = bottom_drift*116e-15*1e15
echo "top_mv_per_ms = $&top_drift"
echo "bottom_mv_per_ms = $&bottom_drift"
echo "top_fa = $&top_fa"
echo "bottom_fa = $&bottom_fa"
.endc
.end
