* Logic drive for benches without the sequencer: the sequencer's output drivers
* turn the biases on at 1 us and release hold at 20 us, and the array acknowledges.
Ven_src en_src 0 pwl(0 0 1u 0 1.005u {vdd_logic})
Ren en_src en_in 10k
Xen_drv bias_en en_in vddl 0 sg13g2_buf_1
Vhold_src hold_src 0 pwl(0 0 20u 0 20.005u {vdd_logic})
Rhold hold_src hold_in 10k
Xhold_drv hold_n hold_in vddl 0 sg13g2_buf_1
Vack_en ack_en 0 {vdd}
