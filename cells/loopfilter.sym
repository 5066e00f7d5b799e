v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -20 60 40 {}
B 5 77.5 -2.5 82.5 2.5 {name=vcp dir=inout}
L 4 60 0 80 0 {}
T {vcp} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vctrl dir=inout}
L 4 60 20 80 20 {}
T {vctrl} 55 15 0 1 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {@symname} -40 20 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
