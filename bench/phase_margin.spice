* Photoreceptor loop gain at iph, cut at vpr, by Middlebrook's double injection
.param iph=20n
.include $ROOT/bench/bias.inc
.include $ROOT/bench/block_rig.inc

Iph pd 0 {iph}
Cpd pd 0 30f

* loop cut between the gain stage's output (vpr) and the feedback side (vpr_fb)
Xpr vdd 0 pd vpr vb_pr vb_cas vpr_fb photoreceptor_cut
Vinj vpr_fb vpr dc 0 ac 1
Iinj 0 vpr dc 0 ac 0

* follower and the change amplifier held in reset load vpr, as in the pixel
Xsf vdd 0 vpr vsf vb_sf source_follower
Vrst rst_src 0 {vdd}
Rrst rst_src rst 100k
Xamp vdd 0 vsf vdiff rst vb_diff change_amp
Xon vdd 0 vdiff hold on vb_on comparator_on
Xoff vdd 0 vdiff hold off_b vb_off comparator_off
Vhold hold 0 {vdd}

.control
* voltage injection, then current injection
ac dec 40 1 1g
alter @iinj[acmag]=1
alter @vinj[acmag]=0
ac dec 40 1 1g

* T from the two ratios, both taken positive for negative feedback
let tv = -ac1.v(vpr)/ac1.v(vpr_fb)
let ti = (1 + ac2.vinj#branch)/(-ac2.vinj#branch)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac crossover when loop_db=0 fall=1
meas ac crossing_deg find loop_deg at=crossover
let margin = 180 + crossing_deg
let dc_db = loop_db[0]
let dc_deg = loop_deg[0]
let crossover_khz = crossover/1e3
echo "phase_margin_deg = $&margin"
echo "crossover_khz = $&crossover_khz"
echo "dc_loop_gain_db = $&dc_db"
echo "dc_loop_phase_deg = $&dc_deg"
.endc
.end
