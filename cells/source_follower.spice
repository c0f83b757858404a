* bhinna-pixel source follower
.subckt source_follower vdd vss vpr vsf vb_sf

* follower at 20 nA into C1
* C1 sits in series with the floating node, which the amplifier holds, so the
* time constant is tens of ns (61 ns at tt in the model bench, extracted).
XMfol vdd vpr vsf vss sg13_hv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* sink, same size as its bias diode so ib_sf copies 1:1
XMsink vsf vb_sf vss vss sg13_hv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends source_follower
