v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-2/3 cell} -300 -700 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=fin}
C {ipin.sym} -300 -440 0 0 {name=p2 lab=modin}
C {ipin.sym} -300 -480 0 0 {name=p3 lab=p}
C {opin.sym} -150 -520 0 0 {name=p4 lab=fout}
C {opin.sym} -150 -560 0 0 {name=p5 lab=modout}
C {iopin.sym} -300 -600 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -640 0 0 {name=p7 lab=vss}
C {devices/asap7_pfet.sym} 0 0 0 0 {name=NA1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ax}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=an}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=au}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 fins, NAND input, prescaler state} 40 45 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 260 0 0 0 {name=NA2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=ax}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=swn}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=au}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {2 fins, NAND input} 300 45 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 520 0 0 0 {name=NA3 model=pmos_rvt nfin=2}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=au}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=fin}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {2 fins, cuts stage 1 while the clock is high} 560 45 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 780 0 0 0 {name=NA4 model=nmos_rvt nfin=2}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=ax}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=an}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=as}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {2 fins, series pull-down of the NAND} 820 45 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1040 0 0 0 {name=NA5 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=as}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=swn}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {2 fins, series pull-down of the NAND} 1080 45 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1300 0 0 0 {name=NA6 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=ay}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=fin}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
T {2 fins, precharges the evaluate node while the clock is low} 1340 45 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 0 200 0 0 {name=NA7 model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=ay}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=ax}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=ae}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {2 fins, evaluates on the rising clock} 40 245 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 260 200 0 0 {name=NA8 model=nmos_rvt nfin=2}
C {lab_pin.sym} 280 170 0 1 {name=l29 lab=ae}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=fin}
C {lab_pin.sym} 280 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=vss}
T {2 fins, clocked foot} 300 245 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 520 200 0 0 {name=NA9 model=pmos_rvt nfin=1}
C {lab_pin.sym} 540 230 0 1 {name=l33 lab=ay}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=an}
C {lab_pin.sym} 540 170 0 1 {name=l35 lab=ak}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=vdd}
T {one fin, half of a two-gate stack, weak keeper that holds the evaluate node high against leakage} 560 245 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 780 200 0 0 {name=NA10 model=pmos_rvt nfin=1}
C {lab_pin.sym} 800 230 0 1 {name=l37 lab=ak}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=an}
C {lab_pin.sym} 800 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=vdd}
T {one fin, other half of the weak keeper stack} 820 245 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1040 200 0 0 {name=NA11 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1060 170 0 1 {name=l41 lab=ay}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=an}
C {lab_pin.sym} 1060 230 0 1 {name=l43 lab=ae}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=vss}
T {one fin, holds the evaluate node low while the clock is high} 1080 245 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1300 200 0 0 {name=NA12 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1320 230 0 1 {name=l45 lab=an}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=ay}
C {lab_pin.sym} 1320 170 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=vdd}
T {2 fins, stage-3 pull-up} 1340 245 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 0 400 0 0 {name=NA13 model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=an}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=fin}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=ad}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
T {2 fins, clock device on top so the state node never shares charge} 40 445 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 260 400 0 0 {name=NA14 model=nmos_rvt nfin=2}
C {lab_pin.sym} 280 370 0 1 {name=l53 lab=ad}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=ay}
C {lab_pin.sym} 280 430 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 280 400 0 1 {name=l56 lab=vss}
T {2 fins, stage-3 pull-down} 300 445 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 520 400 0 0 {name=NA15 model=pmos_rvt nfin=1}
C {lab_pin.sym} 540 430 0 1 {name=l57 lab=an}
C {lab_pin.sym} 500 400 0 0 {name=l58 lab=fout}
C {lab_pin.sym} 540 370 0 1 {name=l59 lab=ah}
C {lab_pin.sym} 540 400 0 1 {name=l60 lab=vdd}
T {one fin, weak keeper of the state while the clock is low} 560 445 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 780 400 0 0 {name=NA16 model=pmos_rvt nfin=1}
C {lab_pin.sym} 800 430 0 1 {name=l61 lab=ah}
C {lab_pin.sym} 760 400 0 0 {name=l62 lab=fin}
C {lab_pin.sym} 800 370 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 800 400 0 1 {name=l64 lab=vdd}
T {one fin, turns the pull-up keeper off while the clock is high} 820 445 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1040 400 0 0 {name=NA17 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1060 370 0 1 {name=l65 lab=an}
C {lab_pin.sym} 1020 400 0 0 {name=l66 lab=fout}
C {lab_pin.sym} 1060 430 0 1 {name=l67 lab=ad}
C {lab_pin.sym} 1060 400 0 1 {name=l68 lab=vss}
T {one fin, keeps a low state through the stage-3 foot, so it lets go as soon as the evaluate node falls} 1080 445 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1300 400 0 0 {name=NA18 model=pmos_rvt nfin=4}
C {lab_pin.sym} 1320 430 0 1 {name=l69 lab=fout}
C {lab_pin.sym} 1280 400 0 0 {name=l70 lab=an}
C {lab_pin.sym} 1320 370 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1320 400 0 1 {name=l72 lab=vdd}
T {4 fins, drives the clock of the next cell, 27 fins of gate} 1340 445 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 0 600 0 0 {name=NA19 model=nmos_rvt nfin=4}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=fout}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=an}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vss}
T {4 fins, drives the clock of the next cell, 27 fins of gate} 40 645 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 260 600 0 0 {name=NB1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 280 630 0 1 {name=l77 lab=bx}
C {lab_pin.sym} 240 600 0 0 {name=l78 lab=fout}
C {lab_pin.sym} 280 570 0 1 {name=l79 lab=bu}
C {lab_pin.sym} 280 600 0 1 {name=l80 lab=vdd}
T {stage-1 pull-up, 2 fins, delayed prescaler state} 300 645 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 520 600 0 0 {name=NB2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 540 630 0 1 {name=l81 lab=bu}
C {lab_pin.sym} 500 600 0 0 {name=l82 lab=fin}
C {lab_pin.sym} 540 570 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 540 600 0 1 {name=l84 lab=vdd}
T {2 fins, cuts stage 1 while the clock is high} 560 645 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 780 600 0 0 {name=NB3 model=nmos_rvt nfin=2}
C {lab_pin.sym} 800 570 0 1 {name=l85 lab=bx}
C {lab_pin.sym} 760 600 0 0 {name=l86 lab=fout}
C {lab_pin.sym} 800 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 800 600 0 1 {name=l88 lab=vss}
T {2 fins, stage-1 pull-down} 820 645 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1040 600 0 0 {name=NB6 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1060 630 0 1 {name=l89 lab=by}
C {lab_pin.sym} 1020 600 0 0 {name=l90 lab=fin}
C {lab_pin.sym} 1060 570 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1060 600 0 1 {name=l92 lab=vdd}
T {2 fins, precharges the evaluate node while the clock is low} 1080 645 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1300 600 0 0 {name=NB7 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1320 570 0 1 {name=l93 lab=by}
C {lab_pin.sym} 1280 600 0 0 {name=l94 lab=bx}
C {lab_pin.sym} 1320 630 0 1 {name=l95 lab=be}
C {lab_pin.sym} 1320 600 0 1 {name=l96 lab=vss}
T {2 fins, evaluates on the rising clock} 1340 645 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 0 800 0 0 {name=NB8 model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=be}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=fin}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vss}
T {2 fins, clocked foot} 40 845 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 260 800 0 0 {name=NB9 model=pmos_rvt nfin=1}
C {lab_pin.sym} 280 830 0 1 {name=l101 lab=by}
C {lab_pin.sym} 240 800 0 0 {name=l102 lab=bn}
C {lab_pin.sym} 280 770 0 1 {name=l103 lab=bk}
C {lab_pin.sym} 280 800 0 1 {name=l104 lab=vdd}
T {one fin, half of a two-gate stack, weak keeper that holds the evaluate node high against leakage} 300 845 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 520 800 0 0 {name=NB10 model=pmos_rvt nfin=1}
C {lab_pin.sym} 540 830 0 1 {name=l105 lab=bk}
C {lab_pin.sym} 500 800 0 0 {name=l106 lab=bn}
C {lab_pin.sym} 540 770 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 540 800 0 1 {name=l108 lab=vdd}
T {one fin, other half of the weak keeper stack} 560 845 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 780 800 0 0 {name=NB11 model=nmos_rvt nfin=1}
C {lab_pin.sym} 800 770 0 1 {name=l109 lab=by}
C {lab_pin.sym} 760 800 0 0 {name=l110 lab=bn}
C {lab_pin.sym} 800 830 0 1 {name=l111 lab=be}
C {lab_pin.sym} 800 800 0 1 {name=l112 lab=vss}
T {one fin, holds the evaluate node low while the clock is high} 820 845 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1040 800 0 0 {name=NB12 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1060 830 0 1 {name=l113 lab=bn}
C {lab_pin.sym} 1020 800 0 0 {name=l114 lab=by}
C {lab_pin.sym} 1060 770 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1060 800 0 1 {name=l116 lab=vdd}
T {2 fins, stage-3 pull-up} 1080 845 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1300 800 0 0 {name=NB13 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1320 770 0 1 {name=l117 lab=bn}
C {lab_pin.sym} 1280 800 0 0 {name=l118 lab=fin}
C {lab_pin.sym} 1320 830 0 1 {name=l119 lab=bd}
C {lab_pin.sym} 1320 800 0 1 {name=l120 lab=vss}
T {2 fins, clock device on top so the state node never shares charge} 1340 845 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 0 1000 0 0 {name=NB14 model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=bd}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=by}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=vss}
T {2 fins, stage-3 pull-down} 40 1045 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 260 1000 0 0 {name=NB15 model=pmos_rvt nfin=1}
C {lab_pin.sym} 280 1030 0 1 {name=l125 lab=bn}
C {lab_pin.sym} 240 1000 0 0 {name=l126 lab=b}
C {lab_pin.sym} 280 970 0 1 {name=l127 lab=bh}
C {lab_pin.sym} 280 1000 0 1 {name=l128 lab=vdd}
T {one fin, weak keeper of the state while the clock is low} 300 1045 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 520 1000 0 0 {name=NB16 model=pmos_rvt nfin=1}
C {lab_pin.sym} 540 1030 0 1 {name=l129 lab=bh}
C {lab_pin.sym} 500 1000 0 0 {name=l130 lab=fin}
C {lab_pin.sym} 540 970 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 540 1000 0 1 {name=l132 lab=vdd}
T {one fin, turns the pull-up keeper off while the clock is high} 560 1045 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 780 1000 0 0 {name=NB17 model=nmos_rvt nfin=1}
C {lab_pin.sym} 800 970 0 1 {name=l133 lab=bn}
C {lab_pin.sym} 760 1000 0 0 {name=l134 lab=b}
C {lab_pin.sym} 800 1030 0 1 {name=l135 lab=bd}
C {lab_pin.sym} 800 1000 0 1 {name=l136 lab=vss}
T {one fin, keeps a low state through the stage-3 foot, so it lets go as soon as the evaluate node falls} 820 1045 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1040 1000 0 0 {name=NB18 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1060 1030 0 1 {name=l137 lab=b}
C {lab_pin.sym} 1020 1000 0 0 {name=l138 lab=bn}
C {lab_pin.sym} 1060 970 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1060 1000 0 1 {name=l140 lab=vdd}
T {2 fins, drives the swallow NAND} 1080 1045 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1300 1000 0 0 {name=NB19 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1320 970 0 1 {name=l141 lab=b}
C {lab_pin.sym} 1280 1000 0 0 {name=l142 lab=bn}
C {lab_pin.sym} 1320 1030 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1320 1000 0 1 {name=l144 lab=vss}
T {2 fins, drives the swallow NAND} 1340 1045 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 0 1200 0 0 {name=NM1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 20 1230 0 1 {name=l145 lab=mx}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=modin}
C {lab_pin.sym} 20 1170 0 1 {name=l147 lab=mu}
C {lab_pin.sym} 20 1200 0 1 {name=l148 lab=vdd}
T {2 fins, NAND input, end of cycle} 40 1245 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 260 1200 0 0 {name=NM2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 280 1230 0 1 {name=l149 lab=mx}
C {lab_pin.sym} 240 1200 0 0 {name=l150 lab=fout}
C {lab_pin.sym} 280 1170 0 1 {name=l151 lab=mu}
C {lab_pin.sym} 280 1200 0 1 {name=l152 lab=vdd}
T {2 fins, NAND input} 300 1245 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 520 1200 0 0 {name=NM3 model=pmos_rvt nfin=2}
C {lab_pin.sym} 540 1230 0 1 {name=l153 lab=mu}
C {lab_pin.sym} 500 1200 0 0 {name=l154 lab=fin}
C {lab_pin.sym} 540 1170 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 540 1200 0 1 {name=l156 lab=vdd}
T {2 fins, cuts stage 1 while the clock is high} 560 1245 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 780 1200 0 0 {name=NM4 model=nmos_rvt nfin=2}
C {lab_pin.sym} 800 1170 0 1 {name=l157 lab=mx}
C {lab_pin.sym} 760 1200 0 0 {name=l158 lab=modin}
C {lab_pin.sym} 800 1230 0 1 {name=l159 lab=ms}
C {lab_pin.sym} 800 1200 0 1 {name=l160 lab=vss}
T {2 fins, series pull-down of the NAND} 820 1245 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1040 1200 0 0 {name=NM5 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1060 1170 0 1 {name=l161 lab=ms}
C {lab_pin.sym} 1020 1200 0 0 {name=l162 lab=fout}
C {lab_pin.sym} 1060 1230 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1060 1200 0 1 {name=l164 lab=vss}
T {2 fins, series pull-down of the NAND} 1080 1245 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1300 1200 0 0 {name=NM6 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1320 1230 0 1 {name=l165 lab=my}
C {lab_pin.sym} 1280 1200 0 0 {name=l166 lab=fin}
C {lab_pin.sym} 1320 1170 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1320 1200 0 1 {name=l168 lab=vdd}
T {2 fins, precharges the evaluate node while the clock is low} 1340 1245 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 0 1400 0 0 {name=NM7 model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 1370 0 1 {name=l169 lab=my}
C {lab_pin.sym} -20 1400 0 0 {name=l170 lab=mx}
C {lab_pin.sym} 20 1430 0 1 {name=l171 lab=me}
C {lab_pin.sym} 20 1400 0 1 {name=l172 lab=vss}
T {2 fins, evaluates on the rising clock} 40 1445 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 260 1400 0 0 {name=NM8 model=nmos_rvt nfin=2}
C {lab_pin.sym} 280 1370 0 1 {name=l173 lab=me}
C {lab_pin.sym} 240 1400 0 0 {name=l174 lab=fin}
C {lab_pin.sym} 280 1430 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 280 1400 0 1 {name=l176 lab=vss}
T {2 fins, clocked foot} 300 1445 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 520 1400 0 0 {name=NM9 model=pmos_rvt nfin=1}
C {lab_pin.sym} 540 1430 0 1 {name=l177 lab=my}
C {lab_pin.sym} 500 1400 0 0 {name=l178 lab=mn}
C {lab_pin.sym} 540 1370 0 1 {name=l179 lab=mk}
C {lab_pin.sym} 540 1400 0 1 {name=l180 lab=vdd}
T {one fin, half of a two-gate stack, weak keeper that holds the evaluate node high against leakage} 560 1445 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 780 1400 0 0 {name=NM10 model=pmos_rvt nfin=1}
C {lab_pin.sym} 800 1430 0 1 {name=l181 lab=mk}
C {lab_pin.sym} 760 1400 0 0 {name=l182 lab=mn}
C {lab_pin.sym} 800 1370 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 800 1400 0 1 {name=l184 lab=vdd}
T {one fin, other half of the weak keeper stack} 820 1445 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1040 1400 0 0 {name=NM11 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1060 1370 0 1 {name=l185 lab=my}
C {lab_pin.sym} 1020 1400 0 0 {name=l186 lab=mn}
C {lab_pin.sym} 1060 1430 0 1 {name=l187 lab=me}
C {lab_pin.sym} 1060 1400 0 1 {name=l188 lab=vss}
T {one fin, holds the evaluate node low while the clock is high} 1080 1445 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1300 1400 0 0 {name=NM12 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1320 1430 0 1 {name=l189 lab=mn}
C {lab_pin.sym} 1280 1400 0 0 {name=l190 lab=my}
C {lab_pin.sym} 1320 1370 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1320 1400 0 1 {name=l192 lab=vdd}
T {2 fins, stage-3 pull-up} 1340 1445 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 0 1600 0 0 {name=NM13 model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 1570 0 1 {name=l193 lab=mn}
C {lab_pin.sym} -20 1600 0 0 {name=l194 lab=fin}
C {lab_pin.sym} 20 1630 0 1 {name=l195 lab=md}
C {lab_pin.sym} 20 1600 0 1 {name=l196 lab=vss}
T {2 fins, clock device on top so the state node never shares charge} 40 1645 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 260 1600 0 0 {name=NM14 model=nmos_rvt nfin=2}
C {lab_pin.sym} 280 1570 0 1 {name=l197 lab=md}
C {lab_pin.sym} 240 1600 0 0 {name=l198 lab=my}
C {lab_pin.sym} 280 1630 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 280 1600 0 1 {name=l200 lab=vss}
T {2 fins, stage-3 pull-down} 300 1645 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 520 1600 0 0 {name=NM15 model=pmos_rvt nfin=1}
C {lab_pin.sym} 540 1630 0 1 {name=l201 lab=mn}
C {lab_pin.sym} 500 1600 0 0 {name=l202 lab=modout}
C {lab_pin.sym} 540 1570 0 1 {name=l203 lab=mh}
C {lab_pin.sym} 540 1600 0 1 {name=l204 lab=vdd}
T {one fin, weak keeper of the state while the clock is low} 560 1645 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 780 1600 0 0 {name=NM16 model=pmos_rvt nfin=1}
C {lab_pin.sym} 800 1630 0 1 {name=l205 lab=mh}
C {lab_pin.sym} 760 1600 0 0 {name=l206 lab=fin}
C {lab_pin.sym} 800 1570 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 800 1600 0 1 {name=l208 lab=vdd}
T {one fin, turns the pull-up keeper off while the clock is high} 820 1645 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1040 1600 0 0 {name=NM17 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1060 1570 0 1 {name=l209 lab=mn}
C {lab_pin.sym} 1020 1600 0 0 {name=l210 lab=modout}
C {lab_pin.sym} 1060 1630 0 1 {name=l211 lab=md}
C {lab_pin.sym} 1060 1600 0 1 {name=l212 lab=vss}
T {one fin, keeps a low state through the stage-3 foot, so it lets go as soon as the evaluate node falls} 1080 1645 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1300 1600 0 0 {name=NM18 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1320 1630 0 1 {name=l213 lab=modout}
C {lab_pin.sym} 1280 1600 0 0 {name=l214 lab=mn}
C {lab_pin.sym} 1320 1570 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1320 1600 0 1 {name=l216 lab=vdd}
T {3 fins, drives the previous cell and the extension logic} 1340 1645 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 0 1800 0 0 {name=NM19 model=nmos_rvt nfin=3}
C {lab_pin.sym} 20 1770 0 1 {name=l217 lab=modout}
C {lab_pin.sym} -20 1800 0 0 {name=l218 lab=mn}
C {lab_pin.sym} 20 1830 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l220 lab=vss}
T {3 fins, drives the previous cell and the extension logic} 40 1845 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 260 1800 0 0 {name=NS1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 280 1830 0 1 {name=l221 lab=swn}
C {lab_pin.sym} 240 1800 0 0 {name=l222 lab=b}
C {lab_pin.sym} 280 1770 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 280 1800 0 1 {name=l224 lab=vdd}
T {2 fins, swallow NAND, on the setup path of the prescaler} 300 1845 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 520 1800 0 0 {name=NS2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 540 1830 0 1 {name=l225 lab=swn}
C {lab_pin.sym} 500 1800 0 0 {name=l226 lab=modout}
C {lab_pin.sym} 540 1770 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 540 1800 0 1 {name=l228 lab=vdd}
T {2 fins, swallow NAND, on the setup path of the prescaler} 560 1845 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 780 1800 0 0 {name=NS3 model=pmos_rvt nfin=2}
C {lab_pin.sym} 800 1830 0 1 {name=l229 lab=swn}
C {lab_pin.sym} 760 1800 0 0 {name=l230 lab=p}
C {lab_pin.sym} 800 1770 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 800 1800 0 1 {name=l232 lab=vdd}
T {2 fins, swallow NAND, on the setup path of the prescaler} 820 1845 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1040 1800 0 0 {name=NS4 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1060 1770 0 1 {name=l233 lab=swn}
C {lab_pin.sym} 1020 1800 0 0 {name=l234 lab=b}
C {lab_pin.sym} 1060 1830 0 1 {name=l235 lab=sn1}
C {lab_pin.sym} 1060 1800 0 1 {name=l236 lab=vss}
T {3 fins, three-high stack of the swallow NAND} 1080 1845 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1300 1800 0 0 {name=NS5 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1320 1770 0 1 {name=l237 lab=sn1}
C {lab_pin.sym} 1280 1800 0 0 {name=l238 lab=modout}
C {lab_pin.sym} 1320 1830 0 1 {name=l239 lab=sn2}
C {lab_pin.sym} 1320 1800 0 1 {name=l240 lab=vss}
T {3 fins, three-high stack} 1340 1845 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 0 2000 0 0 {name=NS6 model=nmos_rvt nfin=3}
C {lab_pin.sym} 20 1970 0 1 {name=l241 lab=sn2}
C {lab_pin.sym} -20 2000 0 0 {name=l242 lab=p}
C {lab_pin.sym} 20 2030 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l244 lab=vss}
T {3 fins, program bit at the bottom as it changes least} 40 2045 0 0 0.15 0.15 {}
C {capa.sym} 0 2300 0 0 {name=C1 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 2270 0 0 {name=l245 lab=ax}
C {lab_pin.sym} 0 2330 0 0 {name=l246 lab=vss}
C {capa.sym} 120 2300 0 0 {name=C2 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 2270 0 0 {name=l247 lab=an}
C {lab_pin.sym} 120 2330 0 0 {name=l248 lab=vss}
C {capa.sym} 240 2300 0 0 {name=C3 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 2270 0 0 {name=l249 lab=au}
C {lab_pin.sym} 240 2330 0 0 {name=l250 lab=vss}
C {capa.sym} 360 2300 0 0 {name=C4 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 2270 0 0 {name=l251 lab=swn}
C {lab_pin.sym} 360 2330 0 0 {name=l252 lab=vss}
C {capa.sym} 480 2300 0 0 {name=C5 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 2270 0 0 {name=l253 lab=fin}
C {lab_pin.sym} 480 2330 0 0 {name=l254 lab=vss}
C {capa.sym} 600 2300 0 0 {name=C6 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 600 2270 0 0 {name=l255 lab=as}
C {lab_pin.sym} 600 2330 0 0 {name=l256 lab=vss}
C {capa.sym} 720 2300 0 0 {name=C7 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 2270 0 0 {name=l257 lab=ay}
C {lab_pin.sym} 720 2330 0 0 {name=l258 lab=vss}
C {capa.sym} 840 2300 0 0 {name=C8 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 840 2270 0 0 {name=l259 lab=ae}
C {lab_pin.sym} 840 2330 0 0 {name=l260 lab=vss}
C {capa.sym} 960 2300 0 0 {name=C9 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 960 2270 0 0 {name=l261 lab=ak}
C {lab_pin.sym} 960 2330 0 0 {name=l262 lab=vss}
C {capa.sym} 1080 2300 0 0 {name=C10 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1080 2270 0 0 {name=l263 lab=ad}
C {lab_pin.sym} 1080 2330 0 0 {name=l264 lab=vss}
C {capa.sym} 0 2440 0 0 {name=C11 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 2410 0 0 {name=l265 lab=fout}
C {lab_pin.sym} 0 2470 0 0 {name=l266 lab=vss}
C {capa.sym} 120 2440 0 0 {name=C12 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 2410 0 0 {name=l267 lab=ah}
C {lab_pin.sym} 120 2470 0 0 {name=l268 lab=vss}
C {capa.sym} 240 2440 0 0 {name=C13 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 2410 0 0 {name=l269 lab=bx}
C {lab_pin.sym} 240 2470 0 0 {name=l270 lab=vss}
C {capa.sym} 360 2440 0 0 {name=C14 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 2410 0 0 {name=l271 lab=bu}
C {lab_pin.sym} 360 2470 0 0 {name=l272 lab=vss}
C {capa.sym} 480 2440 0 0 {name=C15 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 2410 0 0 {name=l273 lab=by}
C {lab_pin.sym} 480 2470 0 0 {name=l274 lab=vss}
C {capa.sym} 600 2440 0 0 {name=C16 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 600 2410 0 0 {name=l275 lab=be}
C {lab_pin.sym} 600 2470 0 0 {name=l276 lab=vss}
C {capa.sym} 720 2440 0 0 {name=C17 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 2410 0 0 {name=l277 lab=bn}
C {lab_pin.sym} 720 2470 0 0 {name=l278 lab=vss}
C {capa.sym} 840 2440 0 0 {name=C18 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 840 2410 0 0 {name=l279 lab=bk}
C {lab_pin.sym} 840 2470 0 0 {name=l280 lab=vss}
C {capa.sym} 960 2440 0 0 {name=C19 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 960 2410 0 0 {name=l281 lab=bd}
C {lab_pin.sym} 960 2470 0 0 {name=l282 lab=vss}
C {capa.sym} 1080 2440 0 0 {name=C20 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1080 2410 0 0 {name=l283 lab=b}
C {lab_pin.sym} 1080 2470 0 0 {name=l284 lab=vss}
C {capa.sym} 0 2580 0 0 {name=C21 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 2550 0 0 {name=l285 lab=bh}
C {lab_pin.sym} 0 2610 0 0 {name=l286 lab=vss}
C {capa.sym} 120 2580 0 0 {name=C22 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 2550 0 0 {name=l287 lab=mx}
C {lab_pin.sym} 120 2610 0 0 {name=l288 lab=vss}
C {capa.sym} 240 2580 0 0 {name=C23 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 2550 0 0 {name=l289 lab=modin}
C {lab_pin.sym} 240 2610 0 0 {name=l290 lab=vss}
C {capa.sym} 360 2580 0 0 {name=C24 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 2550 0 0 {name=l291 lab=mu}
C {lab_pin.sym} 360 2610 0 0 {name=l292 lab=vss}
C {capa.sym} 480 2580 0 0 {name=C25 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 2550 0 0 {name=l293 lab=ms}
C {lab_pin.sym} 480 2610 0 0 {name=l294 lab=vss}
C {capa.sym} 600 2580 0 0 {name=C26 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 600 2550 0 0 {name=l295 lab=my}
C {lab_pin.sym} 600 2610 0 0 {name=l296 lab=vss}
C {capa.sym} 720 2580 0 0 {name=C27 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 2550 0 0 {name=l297 lab=me}
C {lab_pin.sym} 720 2610 0 0 {name=l298 lab=vss}
C {capa.sym} 840 2580 0 0 {name=C28 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 840 2550 0 0 {name=l299 lab=mn}
C {lab_pin.sym} 840 2610 0 0 {name=l300 lab=vss}
C {capa.sym} 960 2580 0 0 {name=C29 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 960 2550 0 0 {name=l301 lab=mk}
C {lab_pin.sym} 960 2610 0 0 {name=l302 lab=vss}
C {capa.sym} 1080 2580 0 0 {name=C30 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1080 2550 0 0 {name=l303 lab=md}
C {lab_pin.sym} 1080 2610 0 0 {name=l304 lab=vss}
C {capa.sym} 0 2720 0 0 {name=C31 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 2690 0 0 {name=l305 lab=modout}
C {lab_pin.sym} 0 2750 0 0 {name=l306 lab=vss}
C {capa.sym} 120 2720 0 0 {name=C32 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 2690 0 0 {name=l307 lab=mh}
C {lab_pin.sym} 120 2750 0 0 {name=l308 lab=vss}
C {capa.sym} 240 2720 0 0 {name=C33 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 2690 0 0 {name=l309 lab=p}
C {lab_pin.sym} 240 2750 0 0 {name=l310 lab=vss}
C {capa.sym} 360 2720 0 0 {name=C34 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 2690 0 0 {name=l311 lab=sn1}
C {lab_pin.sym} 360 2750 0 0 {name=l312 lab=vss}
C {capa.sym} 480 2720 0 0 {name=C35 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 2690 0 0 {name=l313 lab=sn2}
C {lab_pin.sym} 480 2750 0 0 {name=l314 lab=vss}
