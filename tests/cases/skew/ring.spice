* two-stage ring for the mismatch copy tests

.subckt ring vctrl ph0 ph1 ph2 ph3 vdd vss
x0 ph3 ph1 ph0 ph2 vdd vss stage
xlast ph0 ph2 ph1 ph3 vdd vss stage
C0 ph0 vss {0.5f*wires}
.ends ring

.subckt empty ph0 ph1
C0 ph0 ph1 1f
.ends empty
