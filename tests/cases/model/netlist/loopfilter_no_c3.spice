** loop filter with values chosen for a known answer
.subckt other a b
R1 a b 1meg
.ends
.subckt loopfilter vcp vctrl vss
C2 vcp vss {1.5p*cscale} m=1
R1 vcp zero {4k*rscale} m=1
C1 zero vss {80p*cscale} m=1
R3 vcp vctrl {8k*rscale} m=1
CW1 vcp vss {0.15f*wires} m=1
.ends
