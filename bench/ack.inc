* Bench acknowledge for bhinna_pixel requests
* ack rises 200 ns after either request rises and falls as soon as both are low,
* so a request that vanishes before its ack never leaves ack high.
* enable low holds the ack back.
.subckt bench_ack req_on req_off enable ack vss
.param vack=3.3 rack=10k

Areq [req_on req_off enable] [d_on d_off d_en] ack_adc
Aany [d_on d_off] d_any ack_or
Adelay d_any d_late ack_delay
Aboth [d_any d_late d_en] d_ack ack_and
Aout [d_ack] [a_ack] ack_dac
Rout a_ack ack {rack}
Cout ack vss 20f

.model ack_adc adc_bridge (in_low={vack/2} in_high={vack/2})
.model ack_or d_or (rise_delay=1n fall_delay=1n)
.model ack_delay d_buffer (rise_delay=200n fall_delay=1n)
.model ack_and d_and (rise_delay=1n fall_delay=1n)
.model ack_dac dac_bridge (out_low=0 out_high={vack} t_rise=5n t_fall=5n)
.ends bench_ack
