v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -160 60 -160 {}
L 4 -60 160 60 160 {}
L 4 -60 -160 -60 160 {}
L 4 60 -160 60 160 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=fout1 dir=in}
L 4 -80 -140 -60 -140 {}
T {fout1} -55 -145 0 0 0.15 0.15 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=modout1 dir=in}
L 4 -80 -120 -60 -120 {}
T {modout1} -55 -125 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=modout2 dir=in}
L 4 -80 -100 -60 -100 {}
T {modout2} -55 -105 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=mod3 dir=in}
L 4 -80 -80 -60 -80 {}
T {mod3} -55 -85 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=mod2 dir=in}
L 4 -80 -60 -60 -60 {}
T {mod2} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=mod1 dir=in}
L 4 -80 -40 -60 -40 {}
T {mod1} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=mod0 dir=in}
L 4 -80 -20 -60 -20 {}
T {mod0} -55 -25 0 0 0.15 0.15 {}
B 5 77.5 -142.5 82.5 -137.5 {name=clk2 dir=out}
L 4 60 -140 80 -140 {}
T {clk2} 55 -145 0 1 0.15 0.15 {}
B 5 77.5 -122.5 82.5 -117.5 {name=modin1 dir=out}
L 4 60 -120 80 -120 {}
T {modin1} 55 -125 0 1 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=p2 dir=out}
L 4 60 -100 80 -100 {}
T {p2} 55 -105 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=p1 dir=out}
L 4 60 -80 80 -80 {}
T {p1} 55 -85 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=p0 dir=out}
L 4 60 -60 80 -60 {}
T {p0} 55 -65 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=fdiv dir=out}
L 4 60 -40 80 -40 {}
T {fdiv} 55 -45 0 1 0.15 0.15 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
L 4 0 -160 0 -180 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
L 4 0 160 0 180 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 165 0 0 0.2 0.2 {}
