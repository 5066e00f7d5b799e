v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -70 -90 70 90 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=inp dir=in}
B 5 -92.5 -52.5 -87.5 -47.5 {name=inn dir=in}
B 5 87.5 -72.5 92.5 -67.5 {name=outp dir=out}
B 5 87.5 -52.5 92.5 -47.5 {name=outn dir=out}
B 5 -92.5 -32.5 -87.5 -27.5 {name=vctrl dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=band4 dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=band3 dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=band2 dir=in}
B 5 -92.5 47.5 -87.5 52.5 {name=band1 dir=in}
B 5 -92.5 67.5 -87.5 72.5 {name=band0 dir=in}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
L 4 -90 -70 -70 -70 {}
T {inp} -65 -75 0 0 0.15 0.15 {}
L 4 -90 -50 -70 -50 {}
T {inn} -65 -55 0 0 0.15 0.15 {}
L 4 70 -70 90 -70 {}
T {outp} 65 -75 0 1 0.15 0.15 {}
L 4 70 -50 90 -50 {}
T {outn} 65 -55 0 1 0.15 0.15 {}
L 4 -90 -30 -70 -30 {}
T {vctrl} -65 -35 0 0 0.15 0.15 {}
L 4 -90 -10 -70 -10 {}
T {band4} -65 -15 0 0 0.15 0.15 {}
L 4 -90 10 -70 10 {}
T {band3} -65 5 0 0 0.15 0.15 {}
L 4 -90 30 -70 30 {}
T {band2} -65 25 0 0 0.15 0.15 {}
L 4 -90 50 -70 50 {}
T {band1} -65 45 0 0 0.15 0.15 {}
L 4 -90 70 -70 70 {}
T {band0} -65 65 0 0 0.15 0.15 {}
L 4 0 -110 0 -90 {}
T {vdd} 5 -105 0 0 0.15 0.15 {}
L 4 0 110 0 90 {}
T {vss} 5 95 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 10 0 0 0.2 0.2 {}
