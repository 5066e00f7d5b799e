v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8 fins, first stage, wide for tap matching} 40 -90 0 0 0.2 0.2 {}
T {8 fins, first stage, same gate load on every tap} 40 10 0 0 0.2 0.2 {}
T {8 fins, first stage of the complement tap} 340 -90 0 0 0.2 0.2 {}
T {8 fins, first stage of the complement tap} 340 10 0 0 0.2 0.2 {}
T {2 fins, keeper, aligns the two crossings} 640 -90 0 0 0.2 0.2 {}
T {2 fins, keeper, weak against the first stage} 640 10 0 0 0.2 0.2 {}
T {2 fins, keeper of the other side} 940 -90 0 0 0.2 0.2 {}
T {2 fins, keeper of the other side} 940 10 0 0 0.2 0.2 {}
T {8 fins, second stage, fanout of 2 into the last} 1240 -90 0 0 0.2 0.2 {}
T {8 fins, second stage} 1240 10 0 0 0.2 0.2 {}
T {16 fins, sized for about 10 fF of clock load} 1540 -90 0 0 0.2 0.2 {}
T {16 fins, final pull-down} 1540 10 0 0 0.2 0.2 {}
T {8 fins, first stage, wide for tap matching} 40 410 0 0 0.2 0.2 {}
T {8 fins, first stage, same gate load on every tap} 40 510 0 0 0.2 0.2 {}
T {8 fins, first stage of the complement tap} 340 410 0 0 0.2 0.2 {}
T {8 fins, first stage of the complement tap} 340 510 0 0 0.2 0.2 {}
T {2 fins, keeper, aligns the two crossings} 640 410 0 0 0.2 0.2 {}
T {2 fins, keeper, weak against the first stage} 640 510 0 0 0.2 0.2 {}
T {2 fins, keeper of the other side} 940 410 0 0 0.2 0.2 {}
T {2 fins, keeper of the other side} 940 510 0 0 0.2 0.2 {}
T {8 fins, second stage, fanout of 2 into the last} 1240 410 0 0 0.2 0.2 {}
T {8 fins, second stage} 1240 510 0 0 0.2 0.2 {}
T {16 fins, sized for about 10 fF of clock load} 1540 410 0 0 0.2 0.2 {}
T {16 fins, final pull-down} 1540 510 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ph0}
C {ipin.sym} -400 -640 0 0 {name=p2 lab=ph2}
C {ipin.sym} -400 -680 0 0 {name=p3 lab=ph4}
C {ipin.sym} -400 -720 0 0 {name=p4 lab=ph6}
C {opin.sym} -400 -760 0 0 {name=p5 lab=clk_i}
C {opin.sym} -400 -800 0 0 {name=p6 lab=clk_q}
C {iopin.sym} -400 -840 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -880 0 0 {name=p8 lab=vss}
C {devices/asap7_pfet.sym} 0 -100 0 0 {name=N1 model=pmos_slvt nfin=8}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=xi0}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=ph0}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {devices/asap7_nfet.sym} 0 0 0 0 {name=N2 model=nmos_slvt nfin=8}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=xi0}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=ph0}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {devices/asap7_pfet.sym} 300 -100 0 0 {name=N3 model=pmos_slvt nfin=8}
C {lab_pin.sym} 320 -70 0 0 {name=l9 lab=xi4}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=ph4}
C {lab_pin.sym} 320 -130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=vdd}
C {devices/asap7_nfet.sym} 300 0 0 0 {name=N4 model=nmos_slvt nfin=8}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=xi4}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=ph4}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {devices/asap7_pfet.sym} 600 -100 0 0 {name=N5 model=pmos_slvt nfin=2}
C {lab_pin.sym} 620 -70 0 0 {name=l17 lab=xi0}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=xi4}
C {lab_pin.sym} 620 -130 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=vdd}
C {devices/asap7_nfet.sym} 600 0 0 0 {name=N6 model=nmos_slvt nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=xi0}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=xi4}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vss}
C {devices/asap7_pfet.sym} 900 -100 0 0 {name=N7 model=pmos_slvt nfin=2}
C {lab_pin.sym} 920 -70 0 0 {name=l25 lab=xi4}
C {lab_pin.sym} 880 -100 0 0 {name=l26 lab=xi0}
C {lab_pin.sym} 920 -130 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -100 0 0 {name=l28 lab=vdd}
C {devices/asap7_nfet.sym} 900 0 0 0 {name=N8 model=nmos_slvt nfin=2}
C {lab_pin.sym} 920 -30 0 0 {name=l29 lab=xi4}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=xi0}
C {lab_pin.sym} 920 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l32 lab=vss}
C {devices/asap7_pfet.sym} 1200 -100 0 0 {name=N9 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1220 -70 0 0 {name=l33 lab=yi}
C {lab_pin.sym} 1180 -100 0 0 {name=l34 lab=xi4}
C {lab_pin.sym} 1220 -130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 -100 0 0 {name=l36 lab=vdd}
C {devices/asap7_nfet.sym} 1200 0 0 0 {name=N10 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1220 -30 0 0 {name=l37 lab=yi}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=xi4}
C {lab_pin.sym} 1220 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l40 lab=vss}
C {devices/asap7_pfet.sym} 1500 -100 0 0 {name=N21 model=pmos_slvt nfin=16}
C {lab_pin.sym} 1520 -70 0 0 {name=l41 lab=clk_i}
C {lab_pin.sym} 1480 -100 0 0 {name=l42 lab=yi}
C {lab_pin.sym} 1520 -130 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1520 -100 0 0 {name=l44 lab=vdd}
C {devices/asap7_nfet.sym} 1500 0 0 0 {name=N22 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1520 -30 0 0 {name=l45 lab=clk_i}
C {lab_pin.sym} 1480 0 0 0 {name=l46 lab=yi}
C {lab_pin.sym} 1520 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l48 lab=vss}
C {devices/asap7_pfet.sym} 0 400 0 0 {name=N11 model=pmos_slvt nfin=8}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=xq2}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=ph2}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
C {devices/asap7_nfet.sym} 0 500 0 0 {name=N12 model=nmos_slvt nfin=8}
C {lab_pin.sym} 20 470 0 0 {name=l53 lab=xq2}
C {lab_pin.sym} -20 500 0 0 {name=l54 lab=ph2}
C {lab_pin.sym} 20 530 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l56 lab=vss}
C {devices/asap7_pfet.sym} 300 400 0 0 {name=N13 model=pmos_slvt nfin=8}
C {lab_pin.sym} 320 430 0 0 {name=l57 lab=xq6}
C {lab_pin.sym} 280 400 0 0 {name=l58 lab=ph6}
C {lab_pin.sym} 320 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l60 lab=vdd}
C {devices/asap7_nfet.sym} 300 500 0 0 {name=N14 model=nmos_slvt nfin=8}
C {lab_pin.sym} 320 470 0 0 {name=l61 lab=xq6}
C {lab_pin.sym} 280 500 0 0 {name=l62 lab=ph6}
C {lab_pin.sym} 320 530 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 320 500 0 0 {name=l64 lab=vss}
C {devices/asap7_pfet.sym} 600 400 0 0 {name=N15 model=pmos_slvt nfin=2}
C {lab_pin.sym} 620 430 0 0 {name=l65 lab=xq2}
C {lab_pin.sym} 580 400 0 0 {name=l66 lab=xq6}
C {lab_pin.sym} 620 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l68 lab=vdd}
C {devices/asap7_nfet.sym} 600 500 0 0 {name=N16 model=nmos_slvt nfin=2}
C {lab_pin.sym} 620 470 0 0 {name=l69 lab=xq2}
C {lab_pin.sym} 580 500 0 0 {name=l70 lab=xq6}
C {lab_pin.sym} 620 530 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l72 lab=vss}
C {devices/asap7_pfet.sym} 900 400 0 0 {name=N17 model=pmos_slvt nfin=2}
C {lab_pin.sym} 920 430 0 0 {name=l73 lab=xq6}
C {lab_pin.sym} 880 400 0 0 {name=l74 lab=xq2}
C {lab_pin.sym} 920 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l76 lab=vdd}
C {devices/asap7_nfet.sym} 900 500 0 0 {name=N18 model=nmos_slvt nfin=2}
C {lab_pin.sym} 920 470 0 0 {name=l77 lab=xq6}
C {lab_pin.sym} 880 500 0 0 {name=l78 lab=xq2}
C {lab_pin.sym} 920 530 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=l80 lab=vss}
C {devices/asap7_pfet.sym} 1200 400 0 0 {name=N19 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1220 430 0 0 {name=l81 lab=yq}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=xq6}
C {lab_pin.sym} 1220 370 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vdd}
C {devices/asap7_nfet.sym} 1200 500 0 0 {name=N20 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1220 470 0 0 {name=l85 lab=yq}
C {lab_pin.sym} 1180 500 0 0 {name=l86 lab=xq6}
C {lab_pin.sym} 1220 530 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l88 lab=vss}
C {devices/asap7_pfet.sym} 1500 400 0 0 {name=N31 model=pmos_slvt nfin=16}
C {lab_pin.sym} 1520 430 0 0 {name=l89 lab=clk_q}
C {lab_pin.sym} 1480 400 0 0 {name=l90 lab=yq}
C {lab_pin.sym} 1520 370 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1520 400 0 0 {name=l92 lab=vdd}
C {devices/asap7_nfet.sym} 1500 500 0 0 {name=N32 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1520 470 0 0 {name=l93 lab=clk_q}
C {lab_pin.sym} 1480 500 0 0 {name=l94 lab=yq}
C {lab_pin.sym} 1520 530 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l96 lab=vss}
C {capa.sym} -600 1200 0 0 {name=C1 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -600 1170 0 0 {name=l97 lab=ph0}
C {lab_pin.sym} -600 1230 0 0 {name=l98 lab=vss}
C {capa.sym} -700 1200 0 0 {name=C2 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -700 1170 0 0 {name=l99 lab=ph2}
C {lab_pin.sym} -700 1230 0 0 {name=l100 lab=vss}
C {capa.sym} -800 1200 0 0 {name=C3 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -800 1170 0 0 {name=l101 lab=ph4}
C {lab_pin.sym} -800 1230 0 0 {name=l102 lab=vss}
C {capa.sym} -900 1200 0 0 {name=C4 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -900 1170 0 0 {name=l103 lab=ph6}
C {lab_pin.sym} -900 1230 0 0 {name=l104 lab=vss}
C {capa.sym} -1000 1200 0 0 {name=C5 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -1000 1170 0 0 {name=l105 lab=clk_i}
C {lab_pin.sym} -1000 1230 0 0 {name=l106 lab=vss}
C {capa.sym} -1100 1200 0 0 {name=C6 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -1100 1170 0 0 {name=l107 lab=clk_q}
C {lab_pin.sym} -1100 1230 0 0 {name=l108 lab=vss}
C {capa.sym} -600 1320 0 0 {name=C7 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -600 1290 0 0 {name=l109 lab=xi0}
C {lab_pin.sym} -600 1350 0 0 {name=l110 lab=vss}
C {capa.sym} -700 1320 0 0 {name=C8 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -700 1290 0 0 {name=l111 lab=xi4}
C {lab_pin.sym} -700 1350 0 0 {name=l112 lab=vss}
C {capa.sym} -800 1320 0 0 {name=C9 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -800 1290 0 0 {name=l113 lab=yi}
C {lab_pin.sym} -800 1350 0 0 {name=l114 lab=vss}
C {capa.sym} -900 1320 0 0 {name=C10 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -900 1290 0 0 {name=l115 lab=xq2}
C {lab_pin.sym} -900 1350 0 0 {name=l116 lab=vss}
C {capa.sym} -1000 1320 0 0 {name=C11 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -1000 1290 0 0 {name=l117 lab=xq6}
C {lab_pin.sym} -1000 1350 0 0 {name=l118 lab=vss}
C {capa.sym} -1100 1320 0 0 {name=C12 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -1100 1290 0 0 {name=l119 lab=yq}
C {lab_pin.sym} -1100 1350 0 0 {name=l120 lab=vss}
