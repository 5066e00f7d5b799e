v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -40 40 -30 50 {}
L 4 -30 50 -40 60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=d dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=db dir=in}
B 5 -62.5 47.5 -57.5 52.5 {name=ck dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=q dir=out}
B 5 57.5 37.5 62.5 42.5 {name=qb dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 -60 -40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 -60 50 -40 50 {}
L 4 40 -40 60 -40 {}
L 4 40 40 60 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
T {d} -35 -45 0 0 0.15 0.15 {}
T {db} -35 -5 0 0 0.15 0.15 {}
T {q} 25 -45 0 0 0.15 0.15 {}
T {qb} 20 35 0 0 0.15 0.15 {}
T {@symname} -20 -10 0 0 0.2 0.2 {}
T {@name} 45 -75 0 0 0.2 0.2 {}
