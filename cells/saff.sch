v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense amplifier} -240 -280 0 0 0.3 0.3 {}
T {NAND set-reset latch} 760 -280 0 0 0.3 0.3 {}
N -600 -200 -440 -200 {lab=vdd}
N -440 -200 -280 -200 {lab=vdd}
N -280 -200 -80 -200 {lab=vdd}
N -80 -200 80 -200 {lab=vdd}
N 80 -200 280 -200 {lab=vdd}
N 280 -200 440 -200 {lab=vdd}
N 440 -200 760 -200 {lab=vdd}
N 760 -200 940 -200 {lab=vdd}
N 940 -200 1220 -200 {lab=vdd}
N 1220 -200 1400 -200 {lab=vdd}
N -600 400 0 400 {lab=vss}
N 0 400 760 400 {lab=vss}
N 760 400 1400 400 {lab=vss}
C {ipin.sym} -600 130 0 0 {name=p1 lab=d}
C {ipin.sym} -600 300 0 0 {name=p2 lab=db}
C {ipin.sym} -600 210 0 0 {name=p3 lab=ck}
C {opin.sym} 1600 180 0 0 {name=p4 lab=q}
C {opin.sym} 1600 -40 0 0 {name=p5 lab=qb}
C {iopin.sym} -600 -200 0 1 {name=p6 lab=vdd}
C {iopin.sym} -600 400 0 1 {name=p7 lab=vss}
N -600 130 -540 130 {lab=d}
N -540 130 -140 130 {lab=d}
N -140 130 -140 100 {lab=d}
N -140 100 -120 100 {lab=d}
C {capa.sym} -540 160 0 0 {name=C1 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -540 190 0 0 {name=l77 lab=vss}
N -600 210 -500 210 {lab=ck}
N -500 210 -40 210 {lab=ck}
C {capa.sym} -500 240 0 0 {name=C3 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -500 270 0 0 {name=l81 lab=vss}
N -600 300 -560 300 {lab=db}
N -560 300 260 300 {lab=db}
N 260 300 260 100 {lab=db}
N 260 100 120 100 {lab=db}
C {capa.sym} -560 330 0 0 {name=C2 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -560 360 0 0 {name=l79 lab=vss}
C {devices/asap7_pfet.sym} -460 20 0 0 {name=N10 model=pmos_rvt nfin=1}
C {lab_pin.sym} -480 20 0 0 {name=l38 lab=ck}
C {lab_pin.sym} -440 20 0 1 {name=l40 lab=vdd}
T {1 fin, precharges the input
drain so no charge is left
from the last decision} -600 40 0 0 0.15 0.15 {}
N -440 -10 -440 -200 {lab=vdd}
C {devices/asap7_pfet.sym} -300 -100 0 0 {name=N8 model=pmos_rvt nfin=1}
C {lab_pin.sym} -320 -100 0 0 {name=l30 lab=ck}
C {lab_pin.sym} -280 -100 0 1 {name=l32 lab=vdd}
T {1 fin, precharge has
1.25 ns at 400 MHz} -400 -60 0 0 0.15 0.15 {}
N -280 -130 -280 -200 {lab=vdd}
C {devices/asap7_pfet.sym} -60 -100 0 1 {name=N6 model=pmos_rvt nfin=2}
C {lab_pin.sym} -80 -100 0 0 {name=l24 lab=vdd}
T {2 fins, pulls the losing
side back to vdd} -200 -190 0 0 0.15 0.15 {}
N -80 -130 -80 -200 {lab=vdd}
C {devices/asap7_nfet.sym} -60 0 0 1 {name=N4 model=nmos_rvt nfin=2}
C {lab_pin.sym} -80 0 0 0 {name=l16 lab=vss}
T {2 fins, regenerative pair, twice
the input pair for a quick decision} -240 10 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} -100 100 0 0 {name=N2 model=nmos_rvt nfin=1}
C {lab_pin.sym} -80 100 0 1 {name=l8 lab=vss}
T {1 fin, input pair small to keep
kickback on the isolation
inverter low} -230 140 0 0 0.15 0.15 {}
N -80 -70 -80 -50 {lab=set_n}
N -80 -50 -80 -40 {lab=set_n}
N -80 -40 -80 -30 {lab=set_n}
N -280 -70 -280 -50 {lab=set_n}
N -280 -50 -250 -50 {lab=set_n}
N -250 -50 -80 -50 {lab=set_n}
C {capa.sym} -250 -20 0 0 {name=C9 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -250 10 0 0 {name=l93 lab=vss}
N -80 30 -80 50 {lab=drain_d}
N -80 50 -80 70 {lab=drain_d}
N -440 50 -360 50 {lab=drain_d}
N -360 50 -80 50 {lab=drain_d}
C {lab_wire.sym} -100 50 0 0 {name=l5 lab=drain_d}
C {capa.sym} -360 80 0 0 {name=C7 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -360 110 0 0 {name=l89 lab=vss}
N -40 -100 -40 -60 {lab=reset_n}
N -40 -60 -40 0 {lab=reset_n}
N -40 -60 80 -60 {lab=reset_n}
C {lab_wire.sym} 20 -60 0 0 {name=l17 lab=reset_n}
N 40 -100 40 -40 {lab=set_n}
N 40 -40 40 0 {lab=set_n}
N 40 -40 -80 -40 {lab=set_n}
C {lab_wire.sym} 20 -40 0 0 {name=l13 lab=set_n}
N -80 130 -80 160 {lab=tail}
N -80 160 0 160 {lab=tail}
N 0 160 60 160 {lab=tail}
N 60 160 80 160 {lab=tail}
N 80 160 80 130 {lab=tail}
N 0 160 0 180 {lab=tail}
C {lab_wire.sym} -20 160 0 0 {name=l1 lab=tail}
C {capa.sym} 60 190 0 0 {name=C6 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 60 220 0 1 {name=l87 lab=vss}
C {devices/asap7_nfet.sym} -20 210 0 0 {name=N1 model=nmos_slvt nfin=3}
C {lab_pin.sym} 0 210 0 1 {name=l4 lab=vss}
T {3 fins slvt, conducts early on the
clock edge, so the flop samples soon
after fref at ss_hot} 10 240 0 0 0.15 0.15 {}
N 0 240 0 400 {lab=vss}
C {devices/asap7_pfet.sym} 60 -100 0 0 {name=N7 model=pmos_rvt nfin=2}
C {lab_pin.sym} 80 -100 0 1 {name=l28 lab=vdd}
T {2 fins, matches N6} 100 -190 0 0 0.15 0.15 {}
N 80 -130 80 -200 {lab=vdd}
C {devices/asap7_nfet.sym} 60 0 0 0 {name=N5 model=nmos_rvt nfin=2}
C {lab_pin.sym} 80 0 0 1 {name=l20 lab=vss}
T {2 fins, matches N4} 150 10 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 100 100 0 1 {name=N3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 80 100 0 0 {name=l12 lab=vss}
T {1 fin, matches N2} 140 140 0 0 0.15 0.15 {}
N 80 -70 80 -60 {lab=reset_n}
N 80 -60 80 -50 {lab=reset_n}
N 80 -50 80 -30 {lab=reset_n}
N 280 -70 280 -50 {lab=reset_n}
N 280 -50 250 -50 {lab=reset_n}
N 250 -50 80 -50 {lab=reset_n}
C {capa.sym} 250 -20 0 0 {name=C10 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 250 10 0 1 {name=l95 lab=vss}
N 80 30 80 50 {lab=drain_db}
N 80 50 80 70 {lab=drain_db}
N 440 50 360 50 {lab=drain_db}
N 360 50 80 50 {lab=drain_db}
C {lab_wire.sym} 200 50 0 0 {name=l9 lab=drain_db}
C {capa.sym} 360 80 0 0 {name=C8 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 110 0 1 {name=l91 lab=vss}
C {devices/asap7_pfet.sym} 300 -100 0 1 {name=N9 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 -100 0 1 {name=l34 lab=ck}
C {lab_pin.sym} 280 -100 0 0 {name=l36 lab=vdd}
T {1 fin, matches N8} 300 -60 0 0 0.15 0.15 {}
N 280 -130 280 -200 {lab=vdd}
C {devices/asap7_pfet.sym} 460 20 0 1 {name=N11 model=pmos_rvt nfin=1}
C {lab_pin.sym} 480 20 0 1 {name=l42 lab=ck}
C {lab_pin.sym} 440 20 0 0 {name=l44 lab=vdd}
T {1 fin, matches N10} 460 60 0 0 0.15 0.15 {}
N 440 -10 440 -200 {lab=vdd}
C {lab_pin.sym} 680 -50 0 0 {name=l46 lab=set_n}
N 680 -50 720 -50 {lab=set_n}
N 720 -100 720 -50 {lab=set_n}
N 720 -50 720 0 {lab=set_n}
C {devices/asap7_pfet.sym} 740 -100 0 0 {name=N12 model=pmos_rvt nfin=1}
C {lab_pin.sym} 760 -100 0 1 {name=l48 lab=vdd}
T {1 fin, latch only drives
the synchroniser input} 790 -190 0 0 0.15 0.15 {}
N 760 -130 760 -200 {lab=vdd}
C {devices/asap7_pfet.sym} 960 -100 0 1 {name=N13 model=pmos_rvt nfin=1}
C {lab_pin.sym} 940 -100 0 0 {name=l52 lab=vdd}
T {1 fin, matches N12} 1010 -130 0 0 0.15 0.15 {}
N 940 -130 940 -200 {lab=vdd}
C {devices/asap7_nfet.sym} 740 0 0 0 {name=N14 model=nmos_rvt nfin=2}
C {lab_pin.sym} 760 0 0 1 {name=l56 lab=vss}
T {2 fins, two in series pull down
about as fast as N12 pulls up} 830 0 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 780 100 0 1 {name=N15 model=nmos_rvt nfin=2}
C {lab_pin.sym} 760 100 0 0 {name=l60 lab=vss}
T {2 fins, lower device of the stack} 790 120 0 0 0.15 0.15 {}
N 760 -70 760 -40 {lab=q}
N 760 -40 760 -30 {lab=q}
N 940 -70 940 -40 {lab=q}
N 760 -40 940 -40 {lab=q}
N 940 -40 940 -20 {lab=q}
N 940 -20 1180 -20 {lab=q}
N 760 30 760 50 {lab=stack_q}
N 760 50 760 70 {lab=stack_q}
N 760 50 580 50 {lab=stack_q}
C {lab_wire.sym} 750 50 0 0 {name=l57 lab=stack_q}
C {capa.sym} 580 80 0 0 {name=C11 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 580 110 0 0 {name=l98 lab=vss}
N 760 130 760 400 {lab=vss}
N 980 -100 1000 -100 {lab=qb}
N 1000 -100 1000 -60 {lab=qb}
N 1000 -60 1000 100 {lab=qb}
N 1000 100 800 100 {lab=qb}
N 1220 -60 1000 -60 {lab=qb}
C {devices/asap7_pfet.sym} 1200 -100 0 0 {name=N17 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1220 -100 0 1 {name=l68 lab=vdd}
T {1 fin, mirror of N13} 1240 -190 0 0 0.15 0.15 {}
N 1220 -130 1220 -200 {lab=vdd}
C {devices/asap7_pfet.sym} 1420 -100 0 1 {name=N16 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1440 -100 0 1 {name=l62 lab=reset_n}
C {lab_pin.sym} 1400 -100 0 0 {name=l64 lab=vdd}
T {1 fin, mirror of N12} 1450 -150 0 0 0.15 0.15 {}
N 1400 -130 1400 -200 {lab=vdd}
C {devices/asap7_nfet.sym} 1420 0 0 1 {name=N18 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1400 0 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1440 0 0 1 {name=l70 lab=reset_n}
T {2 fins, mirror of N14} 1300 20 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1380 100 0 0 {name=N19 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1400 100 0 1 {name=l76 lab=vss}
T {2 fins, mirror of N15} 1410 140 0 0 0.15 0.15 {}
N 1180 -100 1180 -20 {lab=q}
N 1180 -20 1180 100 {lab=q}
N 1180 100 1360 100 {lab=q}
N 1180 100 1180 180 {lab=q}
N 1180 180 1540 180 {lab=q}
N 1540 180 1600 180 {lab=q}
C {capa.sym} 1540 210 0 0 {name=C4 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1540 240 0 0 {name=l84 lab=vss}
N 1220 -70 1220 -60 {lab=qb}
N 1220 -60 1220 -40 {lab=qb}
N 1400 -70 1400 -40 {lab=qb}
N 1400 -40 1400 -30 {lab=qb}
N 1220 -40 1400 -40 {lab=qb}
N 1400 -40 1540 -40 {lab=qb}
N 1540 -40 1600 -40 {lab=qb}
C {capa.sym} 1540 -10 0 0 {name=C5 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1540 20 0 1 {name=l86 lab=vss}
N 1400 30 1400 50 {lab=stack_qb}
N 1400 50 1400 70 {lab=stack_qb}
N 1400 50 1480 50 {lab=stack_qb}
C {lab_wire.sym} 1470 50 0 0 {name=l73 lab=stack_qb}
C {capa.sym} 1480 80 0 0 {name=C12 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1480 110 0 1 {name=l100 lab=vss}
N 1400 130 1400 400 {lab=vss}
