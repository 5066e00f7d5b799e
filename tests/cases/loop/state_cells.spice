* Start-state blocks for the loop bench tests
.subckt pfd ref fdiv up upb dn dnb vdd vss
N1 latch ref vdd vdd pmos_slvt l=20n nfin=2
N2 latch fdiv
+ foot vss nmos_slvt l=20n nfin=2
R1 vdd starve {504k*rscale} m=1
C1 starve vss {20f*cscale} m=1
.ends pfd
.subckt chargepump up upb dn dnb hold trim4 trim3 trim2 trim1 trim0 range ibias vcp vdd vss
N1 vcp dn sink vss nmos_lvt l=20n nfin=16
C1 sink 0 {1p*cscale} m=1
.ends chargepump
.subckt bias en preset vctrl ibias vdd vss
N1 ibias en kick vss nmos_lvt l=20n nfin=2
.ends bias
