v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -20 60 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
L 4 -80 0 -60 0 {}
T {en} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=preset dir=in}
L 4 -80 20 -60 20 {}
T {preset} -55 15 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vctrl dir=inout}
L 4 60 0 80 0 {}
T {vctrl} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=ibias dir=out}
L 4 60 20 80 20 {}
T {ibias} 55 15 0 1 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {@symname} -40 20 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
