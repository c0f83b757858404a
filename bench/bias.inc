* Bench bias currents for bhinna_pixel
* PMOS biases are drawn from their diode to ground; NMOS biases are fed from
* vddp into their diode. The ON and OFF ratios to ib_diff set the thresholds.
.subckt bias_currents vddp vss ib_pr ib_cas ib_sf ib_diff ib_on ib_off ib_refr
.param i_pr=50n i_cas=50n i_sf=20n i_diff=60n i_on=29n i_off=26n i_refr=4n

* PMOS biases
Ipr ib_pr vss {i_pr}
Idiff ib_diff vss {i_diff}
Ion ib_on vss {i_on}
Ioff ib_off vss {i_off}

* NMOS biases
Icas vddp ib_cas {i_cas}
Isf vddp ib_sf {i_sf}
Irefr vddp ib_refr {i_refr}
.ends bias_currents
