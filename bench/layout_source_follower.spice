* Source follower alone: small-signal gain at the photoreceptor's level
.include $ROOT/bench/bias.inc
.include $ROOT/bench/block_rig.inc
.include $ROOT/cells/bias_switch.spice

Vpr vpr 0 dc 1.1 ac 1
Xsf vdd 0 vpr vsf vb_sf source_follower
* C1 of the change amplifier, ten units
C1 vsf 0 106f

* The output pole is near 1 MHz at 20 nA, so 100 Hz reads the DC gain.
.ac dec 10 100 1k
.control
save v(vsf)
run
meas ac gain find vm(vsf) at=100
.endc
.end
