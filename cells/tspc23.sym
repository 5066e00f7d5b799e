v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=fin dir=in}
L 4 -80 -60 -60 -60 {}
T {fin} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=modin dir=in}
L 4 -80 -40 -60 -40 {}
T {modin} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=p dir=in}
L 4 -80 -20 -60 -20 {}
T {p} -55 -25 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=fout dir=out}
L 4 60 -60 80 -60 {}
T {fout} 55 -65 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=modout dir=out}
L 4 60 -40 80 -40 {}
T {modout} 55 -45 0 1 0.15 0.15 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -80 0 -100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
