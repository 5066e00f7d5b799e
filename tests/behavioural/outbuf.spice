* Stand-in outbuf

.subckt outbuf ph0 ph2 ph4 ph6 clk_i clk_q vdd vss
abuffer ph0 clk_i bhv_buffer
rq clk_q vss 1meg
.ends
