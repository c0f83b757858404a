* Bench bias currents for bhinna_pixel
* NMOS biases are fed from vddp into their diode; PMOS biases are drawn from
* their diode to ground. The ON and OFF ratios to ib_diff set the thresholds.
.subckt bias_currents vddp vss ib_pr ib_cas ib_sf ib_diff ib_on ib_off ib_refr
.param i_pr=50n i_cas=50n i_sf=20n i_diff=20n i_on=82n i_off=10.5n i_refr=4n

* PMOS biases
Ipr ib_pr vss {i_pr}
Irefr ib_refr vss {i_refr}

* NMOS biases
Icas vddp ib_cas {i_cas}
Isf vddp ib_sf {i_sf}
Idiff vddp ib_diff {i_diff}
Ion vddp ib_on {i_on}
Ioff vddp ib_off {i_off}
.ends bias_currents
