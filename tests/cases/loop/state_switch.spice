* A block with an element that the start state cannot read
.subckt pfd ref fdiv up upb dn dnb vdd vss
N1 latch ref vdd vdd pmos_slvt l=20n nfin=2
S1 latch vss ref vss switch
.ends pfd
