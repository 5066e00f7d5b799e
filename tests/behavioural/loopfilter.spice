* Stand-in loopfilter

.subckt loopfilter vcp vctrl vss
c2 vcp vss {1.5p*cscale}
r1 vcp n1 {4k*rscale}
c1 n1 vss {80p*cscale}
r3 vcp vctrl {8k*rscale}
c3 vctrl vss {0.5p*cscale}
.ends
