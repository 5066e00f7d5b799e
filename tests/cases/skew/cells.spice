** stage and buffer cells for the mismatch copy tests
.subckt stage inp inn outp outn vdd vss
N1 outn inp vdd vdd pmos_slvt l=20n nfin=4 asej='4 * 0.92e-15'
N2 outn inp vss vss nmos_slvt l=20n
+ nfin=1 asej='1 * 0.92e-15'
N3 outp inn vdd vdd pmos_slvt l=20n nfin=16
C1 outp vss {0.15f*wires} m=1
.ends stage

.subckt buffer a y vdd vss
N1 y a vdd vdd pmos_slvt l=20n nfin=8
N2 y a vss vss nmos_slvt l=20n nfin=8
.ends buffer

.subckt nofins a y vdd vss
N1 y a vdd vdd pmos_slvt l=20n
.ends nofins

.subckt fixed a y vdd vss
N1 y a vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0.01
.ends fixed

.subckt passive a y
R1 a y 1k
.ends passive

.subckt open a y vdd vss
N1 y a vdd vdd pmos_slvt l=20n nfin=2
