* Stand-in subsampler

* subsampler: eight flops on fref
.subckt subsampler ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fref en q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
bd0 d0 vss v = v(vdd)*(0.5+0.5*tanh((v(ph0)-v(ph4))/0.02))
bd1 d1 vss v = v(vdd)*(0.5+0.5*tanh((v(ph1)-v(ph5))/0.02))
bd2 d2 vss v = v(vdd)*(0.5+0.5*tanh((v(ph2)-v(ph6))/0.02))
bd3 d3 vss v = v(vdd)*(0.5+0.5*tanh((v(ph3)-v(ph7))/0.02))
bd4 d4 vss v = v(vdd)*(0.5+0.5*tanh((v(ph4)-v(ph0))/0.02))
bd5 d5 vss v = v(vdd)*(0.5+0.5*tanh((v(ph5)-v(ph1))/0.02))
bd6 d6 vss v = v(vdd)*(0.5+0.5*tanh((v(ph6)-v(ph2))/0.02))
bd7 d7 vss v = v(vdd)*(0.5+0.5*tanh((v(ph7)-v(ph3))/0.02))
ain [d0 d1 d2 d3 d4 d5 d6 d7 fref en] [e0 e1 e2 e3 e4 e5 e6 e7 eck een] bhv_in
aff0 e0 eck null null e0q null bhv_dff
aff1 e1 eck null null e1q null bhv_dff
aff2 e2 eck null null e2q null bhv_dff
aff3 e3 eck null null e3q null bhv_dff
aff4 e4 eck null null e4q null bhv_dff
aff5 e5 eck null null e5q null bhv_dff
aff6 e6 eck null null e6q null bhv_dff
aff7 e7 eck null null e7q null bhv_dff
aout [e0q e1q e2q e3q e4q e5q e6q e7q] [q0 q1 q2 q3 q4 q5 q6 q7] bhv_out
.ends
