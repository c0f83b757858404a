* Source follower alone: small-signal gain at the photoreceptor's level
.include $ROOT/bench/bias.inc
.include $ROOT/bench/block_rig.inc
.include $ROOT/cells/bias_switch.spice

* photoreceptor output from a 100 kohm source, as in the other block benches
Vpr pr_src 0 dc 1.1 ac 1
Rpr pr_src vpr 100k
Cpr vpr 0 20f
Xsf vdd 0 vpr vsf vb_sf source_follower
* C1 of the change amplifier, ten units
C1 vsf 0 106f

* The output pole is near 1 MHz at 20 nA, so 100 Hz reads the DC gain.
.ac dec 10 100 1k
.control
save v(vsf) v(vpr)
run
meas ac out_mag find vm(vsf) at=100
meas ac in_mag find vm(vpr) at=100
let gain = out_mag/in_mag
echo "gain = $&gain"
.endc
.end
