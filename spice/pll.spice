* BOGLE analog top

.subckt pll fref fdiv mod3 mod2 mod1 mod0 band4 band3 band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 range hold bias_en preset sub_en
+ q0 q1 q2 q3 q4 q5 q6 q7 clk_i clk_q vctrl vdd vss

* phase detector and pump
xpfd fref fdiv up upb dn dnb vdd vss pfd
xcp up upb dn dnb hold trim4 trim3 trim2 trim1 trim0 range ibias vcp vdd vss chargepump
xfilter vcp vctrl vss loopfilter
xbias bias_en preset vctrl ibias vdd vss bias

* oscillator and clock outputs
xring vctrl band4 band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring
xbuf ph0 ph2 ph4 ph6 clk_i clk_q vdd vss outbuf

* feedback divider
xmmd clk_i mod3 mod2 mod1 mod0 fdiv vdd vss mmd

* phase sampler
xsub ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fref sub_en q0 q1 q2 q3 q4 q5 q6 q7 vdd vss subsampler
.ends
