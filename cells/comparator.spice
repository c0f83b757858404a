* bhinna-pixel current-starved comparator
.subckt comparator vdd vss vdiff out vb_th

* same size as the amplifier PMOS, so the trip point is set by the sink current alone
XMp out vdiff vdd vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* sink at W*L = 12 um2 for matching, same size as its bias diode
XMn out vb_th vss vss sg13_hv_nmos w=2u l=6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends comparator
