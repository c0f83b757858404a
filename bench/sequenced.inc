* The sequencer in the run: 1 MHz clock, reset released at 2 us, hold count from
* the deck's parameter count. The deck drives wake through its own source.

* clock, rising edges at 0.5 us + n us
Vclk clk_src 0 pulse(0 {vdd_logic} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 10k

Vrst rst_src 0 pwl(0 0 2u 0 2.005u {vdd_logic})
Rrst rst_src rst_n 10k

* hold_cycles, one source a bit
Vhc7 hc7 0 {vdd_logic*(floor(count/128) - 2*floor(count/256))}
Vhc6 hc6 0 {vdd_logic*(floor(count/64) - 2*floor(count/128))}
Vhc5 hc5 0 {vdd_logic*(floor(count/32) - 2*floor(count/64))}
Vhc4 hc4 0 {vdd_logic*(floor(count/16) - 2*floor(count/32))}
Vhc3 hc3 0 {vdd_logic*(floor(count/8) - 2*floor(count/16))}
Vhc2 hc2 0 {vdd_logic*(floor(count/4) - 2*floor(count/8))}
Vhc1 hc1 0 {vdd_logic*(floor(count/2) - 2*floor(count/4))}
Vhc0 hc0 0 {vdd_logic*(count - 2*floor(count/2))}
Xseq vddl 0 clk rst_n wake hc7 hc6 hc5 hc4 hc3 hc2 hc1 hc0 bias_en hold_n sequencer_run
