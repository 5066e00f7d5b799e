* Stand-in subsampler

* Not modelled: every output reads low.
.subckt subsampler ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fref en q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
rq0 q0 vss 1meg
rq1 q1 vss 1meg
rq2 q2 vss 1meg
rq3 q3 vss 1meg
rq4 q4 vss 1meg
rq5 q5 vss 1meg
rq6 q6 vss 1meg
rq7 q7 vss 1meg
.ends
