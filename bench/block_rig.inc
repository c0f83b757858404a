* Supplies and biases for the block benches, biases on throughout
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Xcur vddp 0 ib_pr ib_cas ib_sf ib_diff ib_on ib_off ib_refr bias_currents
Ven en 0 {vdd}
Ven_b en_b 0 0
Xbias vddp 0 en en_b ib_pr ib_cas ib_sf ib_diff ib_on ib_off ib_refr
+ vb_pr vb_cas vb_sf vb_diff vb_on vb_off vb_refr bias_switch
