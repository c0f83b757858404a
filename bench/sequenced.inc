* The sequencer in the run: 1 MHz clock, reset released at 2 us, default count of 32.
* The deck drives wake through its own source.

* clock, rising edges at 0.5 us + n us
Vclk clk_src 0 pulse(0 {vdd_logic} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 10k

Vrst rst_src 0 pwl(0 0 2u 0 2.005u {vdd_logic})
Rrst rst_src rst_n 10k

Vlow low 0 0
Vhigh high 0 {vdd_logic}
Xseq vddl 0 clk rst_n wake low low high low low low low low bias_en hold_n sequencer_run
