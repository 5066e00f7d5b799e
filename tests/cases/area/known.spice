* Known subcircuits for the area estimate tests
.subckt inv a y vdd vss
N1 y a vdd vdd pmos_rvt l=20n nfin=3
N2 y a vss vss nmos_rvt l=20n nfin=2 m=2
CW1 y vss {0.15f*wires} m=1
.ends
.subckt chain a y vdd vss
x1 a b vdd vss inv
x2 b y vdd vss inv
.ends
.subckt filter p vss
R1 p z {4k*rscale} m=1
C1 z vss {80p*cscale} m=1
C2 p vss 1.5p
.ends
.subckt top a y p vdd vss
xchain a y vdd vss chain
xfilter p vss filter
.ends
