* Stand-in outbuf

* outbuf: comparators on the differential taps
.subckt outbuf ph0 ph2 ph4 ph6 clk_i clk_q vdd vss
bi clk_i vss v = v(vdd)*(0.5+0.5*tanh((v(ph0)-v(ph4))/0.02))
bq clk_q vss v = v(vdd)*(0.5+0.5*tanh((v(ph2)-v(ph6))/0.02))
.ends
