* Release step of the drawn pixel at three refractory currents
* The pixel subcircuit stands for the drawn core (signoff swaps in its flat
* extraction), under 1 nA of steady light. hold is released once, and the
* step is vdiff settled after the switch has opened less vdiff just before
* the release, while the switch is still closed. The deck runs three times,
* with ib_refr at 2, 4 and 8 nA, on the same devices.
.param refr_na=4
.include $ROOT/cells/pixel.spice
.include $ROOT/bench/bias.inc

* the block rig's lines, with the refractory current as this deck's parameter
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Xcur vddp 0 ib_pr ib_cas ib_sf ib_diff ib_on ib_off ib_refr bias_currents i_refr={refr_na*1e-9}
Ven en 0 {vdd}
Ven_b en_b 0 0
Xbias vddp 0 en en_b ib_pr ib_cas ib_sf ib_diff ib_on ib_off ib_refr
+ vb_pr vb_cas vb_sf vb_diff vb_on vb_off vb_refr bias_switch

* photodiode, returned to the pixel's vss
Iph pd 0 1n
Cpd pd 0 30f

* hold high, released at 10 us; ack held low
Vhold_src hold_src 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
Rhold hold_src hold 10k
Vack_src ack_src 0 0
Rack ack_src ack 10k
Cwire_on req_on 0 50f
Cwire_off req_off 0 50f

Xdut vdd 0 pd vb_pr vb_cas vb_sf vb_diff vb_on vb_off vb_refr hold ack req_on req_off pixel

* The switch is open within 20 us of the release at 2 nA (about 6 us at
* 4 nA), so vdiff is read at 70 us, and a run in which it still moves by
* 0.1 mV or more between 60 and 70 us stops with an error: its step would
* not be settled.
.tran 50n 70u
.control
save v(xdut.vdiff)
foreach setting 2 4 8
  alterparam refr_na = $setting
  reset
  run
  meas tran closed find v(xdut.vdiff) at=9.9u
  meas tran late find v(xdut.vdiff) at=60u
  meas tran settled find v(xdut.vdiff) at=70u
  let step = (settled - closed)*1e3
  let still = abs(settled - late)*1e3
  if still >= 0.1
    echo "Error: vdiff still moves by $&still mV between 60 and 70 us at ib_refr $setting nA"
  end
  set release_$setting = "$&step"
end
echo "release_2_mv = $release_2"
echo "release_4_mv = $release_4"
echo "release_8_mv = $release_8"
let change = max(abs(($release_2) - ($release_4)), abs(($release_8) - ($release_4)))
echo "release_change_mv = $&change"
.endc
.end
