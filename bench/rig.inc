* Bench rig around bhinna_pixel: supplies, bias currents, acknowledge, column wires.
* The deck supplies the photodiode on pd, the logic drives on bias_en and hold_n,
* and the acknowledge enable on ack_en.

* supplies, up in the first 0.5 us
* The pixel then starts unpowered, which is an operating point that ngspice
* always finds, and comes into power-down through its start-up path.
Vdd vdd 0 pwl(0 0 0.5u {vdd})
Vddp vddp 0 pwl(0 0 0.5u {vdd})
Vddl vddl 0 pwl(0 0 0.5u {vdd_logic})

.include $ROOT/bench/pixel_rig.inc
