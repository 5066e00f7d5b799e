v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -50 60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ph0 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ph2 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=ph4 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=ph6 dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=clk_i dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=clk_q dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 -80 -30 -60 -30 {}
T {ph0} -55 -35 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
T {ph2} -55 -15 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
T {ph4} -55 5 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {ph6} -55 25 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
T {clk_i} 55 -35 0 1 0.15 0.15 {}
L 4 60 -10 80 -10 {}
T {clk_q} 55 -15 0 1 0.15 0.15 {}
L 4 0 -70 0 -50 {}
T {vdd} 5 -65 0 0 0.15 0.15 {}
L 4 0 70 0 50 {}
T {vss} 5 55 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 10 0 0 0.2 0.2 {}
