* Wake-up sequencer in the run, rtl/sequencer.sv co-simulated in Icarus (make rtl)
.subckt sequencer_run vddl vss clk rst_n wake hc7 hc6 hc5 hc4 hc3 hc2 hc1 hc0 bias_en hold_n

* inputs, read at vdd_logic/2
Ain [clk rst_n wake hc7 hc6 hc5 hc4 hc3 hc2 hc1 hc0]
+ [d_clk d_rst_n d_wake d_hc7 d_hc6 d_hc5 d_hc4 d_hc3 d_hc2 d_hc1 d_hc0] seq_in
.model seq_in adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2})

* logic, ports in the module's order with hold_cycles MSB first
* A deck that runs this must make one transient only. A second analysis in
* the same ngspice process starts d_cosim with no ports, and the logic stops.
* signoff replaces $ROOT in this file too. ngspice alone does not, and it lowers
* the case of sim_args, so a run by hand needs a copy with the path written out.
Aseq [d_clk d_rst_n d_wake d_hc7 d_hc6 d_hc5 d_hc4 d_hc3 d_hc2 d_hc1 d_hc0] [d_bias_en d_hold_n] seq_model
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

* output drivers
Aout [d_bias_en d_hold_n] [a_bias_en a_hold_n] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2})
Xbuf_bias bias_en a_bias_en vddl vss sg13g2_buf_1
Xbuf_hold hold_n a_hold_n vddl vss sg13g2_buf_1

.ends sequencer_run
