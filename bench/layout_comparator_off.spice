* OFF comparator alone: trip level on vdiff against the amplifier's reset level
.include $ROOT/bench/bias.inc
.include $ROOT/bench/block_rig.inc
.include $ROOT/cells/bias_switch.spice

* vdiff swept from a 100 kohm source, hold low
Vdiff vdiff_src 0 0.8
Rdiff vdiff_src vdiff 100k
Vhold hold 0 0
Xcmp vdd 0 vdiff hold out vb_off comparator_off

* amplifier at reset: a copy of its NMOS 6/2 as a diode on a copy of its load
XMref vreset vreset 0 0 sg13_hv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMrefload vreset vb_diff vdd vdd sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

.dc Vdiff 0.2 1.6 0.2m
.control
save v(out) v(vdiff) v(vreset) v(vdd)
run
let half = v(vdd)[0]/2
meas dc vdiff_trip find v(vdiff) when v(out)=$&half cross=1
meas dc v_reset find v(vreset) at=0.8
let trip_mv = (vdiff_trip - v_reset)*1e3
echo "trip_mv = $&trip_mv"
.endc
.end
