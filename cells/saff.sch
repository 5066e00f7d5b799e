v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/asap7_nfet.sym} 0 400 0 0 {name=N1 model=nmos_rvt nfin=3}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 430 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
T {3 fins, tail sets the decision time, clock to q under 150 ps at ss_hot} -60 445 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} -200 250 0 0 {name=N2 model=nmos_rvt nfin=2}
C {lab_pin.sym} -180 220 0 0 {name=l5 lab=drain_d}
C {lab_pin.sym} -220 250 0 0 {name=l6 lab=d}
C {lab_pin.sym} -180 280 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -180 250 0 0 {name=l8 lab=vss}
T {2 fins, input pair small to keep kickback on the isolation inverter low} -260 295 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 200 250 0 0 {name=N3 model=nmos_rvt nfin=2}
C {lab_pin.sym} 220 220 0 0 {name=l9 lab=drain_db}
C {lab_pin.sym} 180 250 0 0 {name=l10 lab=db}
C {lab_pin.sym} 220 280 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 220 250 0 0 {name=l12 lab=vss}
T {2 fins, matches N2} 140 295 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} -200 100 0 0 {name=N4 model=nmos_rvt nfin=2}
C {lab_pin.sym} -180 70 0 0 {name=l13 lab=set_n}
C {lab_pin.sym} -220 100 0 0 {name=l14 lab=reset_n}
C {lab_pin.sym} -180 130 0 0 {name=l15 lab=drain_d}
C {lab_pin.sym} -180 100 0 0 {name=l16 lab=vss}
T {2 fins, regenerative pair as wide as the input pair} -260 145 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 200 100 0 0 {name=N5 model=nmos_rvt nfin=2}
C {lab_pin.sym} 220 70 0 0 {name=l17 lab=reset_n}
C {lab_pin.sym} 180 100 0 0 {name=l18 lab=set_n}
C {lab_pin.sym} 220 130 0 0 {name=l19 lab=drain_db}
C {lab_pin.sym} 220 100 0 0 {name=l20 lab=vss}
T {2 fins, matches N4} 140 145 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} -200 -100 0 0 {name=N6 model=pmos_rvt nfin=2}
C {lab_pin.sym} -180 -70 0 0 {name=l21 lab=set_n}
C {lab_pin.sym} -220 -100 0 0 {name=l22 lab=reset_n}
C {lab_pin.sym} -180 -130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -180 -100 0 0 {name=l24 lab=vdd}
T {2 fins, pulls the losing side back to vdd} -260 -55 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 200 -100 0 0 {name=N7 model=pmos_rvt nfin=2}
C {lab_pin.sym} 220 -70 0 0 {name=l25 lab=reset_n}
C {lab_pin.sym} 180 -100 0 0 {name=l26 lab=set_n}
C {lab_pin.sym} 220 -130 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 -100 0 0 {name=l28 lab=vdd}
T {2 fins, matches N6} 140 -55 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} -400 -100 0 0 {name=N8 model=pmos_rvt nfin=1}
C {lab_pin.sym} -380 -70 0 0 {name=l29 lab=set_n}
C {lab_pin.sym} -420 -100 0 0 {name=l30 lab=ck}
C {lab_pin.sym} -380 -130 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -380 -100 0 0 {name=l32 lab=vdd}
T {1 fin, precharge has 1.25 ns at 400 MHz} -460 -55 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 400 -100 0 0 {name=N9 model=pmos_rvt nfin=1}
C {lab_pin.sym} 420 -70 0 0 {name=l33 lab=reset_n}
C {lab_pin.sym} 380 -100 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 420 -130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 420 -100 0 0 {name=l36 lab=vdd}
T {1 fin, matches N8} 340 -55 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} -400 100 0 0 {name=N10 model=pmos_rvt nfin=1}
C {lab_pin.sym} -380 130 0 0 {name=l37 lab=drain_d}
C {lab_pin.sym} -420 100 0 0 {name=l38 lab=ck}
C {lab_pin.sym} -380 70 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} -380 100 0 0 {name=l40 lab=vdd}
T {1 fin, precharges the input drain so no charge is left from the last decision} -460 145 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 400 100 0 0 {name=N11 model=pmos_rvt nfin=1}
C {lab_pin.sym} 420 130 0 0 {name=l41 lab=drain_db}
C {lab_pin.sym} 380 100 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 420 70 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 420 100 0 0 {name=l44 lab=vdd}
T {1 fin, matches N10} 340 145 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 800 -100 0 0 {name=N12 model=pmos_rvt nfin=1}
C {lab_pin.sym} 820 -70 0 0 {name=l45 lab=q}
C {lab_pin.sym} 780 -100 0 0 {name=l46 lab=set_n}
C {lab_pin.sym} 820 -130 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 820 -100 0 0 {name=l48 lab=vdd}
T {1 fin, latch only drives the synchroniser input} 740 -55 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1000 -100 0 0 {name=N13 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1020 -70 0 0 {name=l49 lab=q}
C {lab_pin.sym} 980 -100 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 1020 -130 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1020 -100 0 0 {name=l52 lab=vdd}
T {1 fin, matches N12} 940 -55 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 800 100 0 0 {name=N14 model=nmos_rvt nfin=2}
C {lab_pin.sym} 820 70 0 0 {name=l53 lab=q}
C {lab_pin.sym} 780 100 0 0 {name=l54 lab=set_n}
C {lab_pin.sym} 820 130 0 0 {name=l55 lab=stack_q}
C {lab_pin.sym} 820 100 0 0 {name=l56 lab=vss}
T {2 fins, two in series pull down about as fast as N12 pulls up} 740 145 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 800 250 0 0 {name=N15 model=nmos_rvt nfin=2}
C {lab_pin.sym} 820 220 0 0 {name=l57 lab=stack_q}
C {lab_pin.sym} 780 250 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 820 280 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 250 0 0 {name=l60 lab=vss}
T {2 fins, lower device of the stack} 740 295 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1300 -100 0 0 {name=N16 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1320 -70 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 1280 -100 0 0 {name=l62 lab=reset_n}
C {lab_pin.sym} 1320 -130 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1320 -100 0 0 {name=l64 lab=vdd}
T {1 fin, mirror of N12} 1240 -55 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1500 -100 0 0 {name=N17 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1520 -70 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 1480 -100 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1520 -130 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1520 -100 0 0 {name=l68 lab=vdd}
T {1 fin, mirror of N13} 1440 -55 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1300 100 0 0 {name=N18 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1320 70 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 1280 100 0 0 {name=l70 lab=reset_n}
C {lab_pin.sym} 1320 130 0 0 {name=l71 lab=stack_qb}
C {lab_pin.sym} 1320 100 0 0 {name=l72 lab=vss}
T {2 fins, mirror of N14} 1240 145 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1300 250 0 0 {name=N19 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1320 220 0 0 {name=l73 lab=stack_qb}
C {lab_pin.sym} 1280 250 0 0 {name=l74 lab=q}
C {lab_pin.sym} 1320 280 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1320 250 0 0 {name=l76 lab=vss}
T {2 fins, mirror of N15} 1240 295 0 0 0.15 0.15 {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -700 -260 0 0 {name=p2 lab=db}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=ck}
C {opin.sym} -700 -180 0 0 {name=p4 lab=q}
C {opin.sym} -700 -140 0 0 {name=p5 lab=qb}
C {iopin.sym} -700 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -60 0 0 {name=p7 lab=vss}
T {wire load on every local net and port} -600 520 0 0 0.2 0.2 {}
C {capa.sym} -600 600 0 0 {name=C1 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -600 570 0 0 {name=l77 lab=d}
C {lab_pin.sym} -600 630 0 0 {name=l78 lab=vss}
C {capa.sym} -480 600 0 0 {name=C2 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -480 570 0 0 {name=l79 lab=db}
C {lab_pin.sym} -480 630 0 0 {name=l80 lab=vss}
C {capa.sym} -360 600 0 0 {name=C3 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -360 570 0 0 {name=l81 lab=ck}
C {lab_pin.sym} -360 630 0 0 {name=l82 lab=vss}
C {capa.sym} -240 600 0 0 {name=C4 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -240 570 0 0 {name=l83 lab=q}
C {lab_pin.sym} -240 630 0 0 {name=l84 lab=vss}
C {capa.sym} -120 600 0 0 {name=C5 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -120 570 0 0 {name=l85 lab=qb}
C {lab_pin.sym} -120 630 0 0 {name=l86 lab=vss}
C {capa.sym} 0 600 0 0 {name=C6 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l87 lab=tail}
C {lab_pin.sym} 0 630 0 0 {name=l88 lab=vss}
C {capa.sym} 120 600 0 0 {name=C7 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 570 0 0 {name=l89 lab=drain_d}
C {lab_pin.sym} 120 630 0 0 {name=l90 lab=vss}
C {capa.sym} 240 600 0 0 {name=C8 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 570 0 0 {name=l91 lab=drain_db}
C {lab_pin.sym} 240 630 0 0 {name=l92 lab=vss}
C {capa.sym} 360 600 0 0 {name=C9 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 570 0 0 {name=l93 lab=set_n}
C {lab_pin.sym} 360 630 0 0 {name=l94 lab=vss}
C {capa.sym} 480 600 0 0 {name=C10 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 570 0 0 {name=l95 lab=reset_n}
C {lab_pin.sym} 480 630 0 0 {name=l96 lab=vss}
C {capa.sym} 600 600 0 0 {name=C11 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 600 570 0 0 {name=l97 lab=stack_q}
C {lab_pin.sym} 600 630 0 0 {name=l98 lab=vss}
C {capa.sym} 720 600 0 0 {name=C12 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 570 0 0 {name=l99 lab=stack_qb}
C {lab_pin.sym} 720 630 0 0 {name=l100 lab=vss}
T {sense amplifier} -420 -220 0 0 0.3 0.3 {}
T {NAND set-reset latch} 780 -220 0 0 0.3 0.3 {}
