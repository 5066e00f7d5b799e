v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-2/3 cell} -200 -160 0 0 0.4 0.4 {}
T {first flop} 100 -60 0 0 0.3 0.3 {}
T {second flop} 100 840 0 0 0.3 0.3 {}
T {swallow NAND} 2200 960 0 0 0.3 0.3 {}
T {modulus flop} 100 1740 0 0 0.3 0.3 {}
C {ipin.sym} -200 200 0 0 {name=p1 lab=fin}
C {ipin.sym} -200 2170 0 0 {name=p2 lab=modin}
C {ipin.sym} -200 1100 0 0 {name=p3 lab=p}
C {opin.sym} 2100 340 0 0 {name=p4 lab=fout}
C {opin.sym} 2100 2140 0 0 {name=p5 lab=modout}
C {iopin.sym} -200 0 0 1 {name=p6 lab=vdd}
C {iopin.sym} -200 700 0 1 {name=p7 lab=vss}
N -200 200 -120 200 {lab=fin}
C {capa.sym} -120 230 0 0 {name=C5 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -120 260 0 0 {name=l1 lab=vss}
N -200 1100 -120 1100 {lab=p}
C {capa.sym} -120 1130 0 0 {name=C33 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -120 1160 0 0 {name=l2 lab=vss}
N -200 2170 -120 2170 {lab=modin}
N -120 2170 60 2170 {lab=modin}
C {capa.sym} -120 2200 0 0 {name=C23 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -120 2230 0 0 {name=l3 lab=vss}
N -200 0 120 0 {lab=vdd}
N 120 0 680 0 {lab=vdd}
N 680 0 880 0 {lab=vdd}
N 880 0 1240 0 {lab=vdd}
N 1240 0 1540 0 {lab=vdd}
N 1540 0 1820 0 {lab=vdd}
N -200 700 120 700 {lab=vss}
N 120 700 680 700 {lab=vss}
N 680 700 1240 700 {lab=vss}
N 1240 700 1820 700 {lab=vss}
C {lab_pin.sym} -200 900 0 0 {name=l4 lab=vdd}
N -200 900 120 900 {lab=vdd}
N 120 900 680 900 {lab=vdd}
N 680 900 880 900 {lab=vdd}
N 880 900 1240 900 {lab=vdd}
N 1240 900 1540 900 {lab=vdd}
N 1540 900 1820 900 {lab=vdd}
N 1820 900 2220 900 {lab=vdd}
N 2220 900 2480 900 {lab=vdd}
N 2480 900 2740 900 {lab=vdd}
C {lab_pin.sym} -200 1600 0 0 {name=l5 lab=vss}
N -200 1600 120 1600 {lab=vss}
N 120 1600 680 1600 {lab=vss}
N 680 1600 1240 1600 {lab=vss}
N 1240 1600 1820 1600 {lab=vss}
N 1820 1600 2220 1600 {lab=vss}
C {lab_pin.sym} -200 1800 0 0 {name=l6 lab=vdd}
N -200 1800 120 1800 {lab=vdd}
N 120 1800 680 1800 {lab=vdd}
N 680 1800 880 1800 {lab=vdd}
N 880 1800 1240 1800 {lab=vdd}
N 1240 1800 1540 1800 {lab=vdd}
N 1540 1800 1820 1800 {lab=vdd}
C {lab_pin.sym} -200 2500 0 0 {name=l7 lab=vss}
N -200 2500 120 2500 {lab=vss}
N 120 2500 680 2500 {lab=vss}
N 680 2500 1240 2500 {lab=vss}
N 1240 2500 1820 2500 {lab=vss}
C {devices/asap7_pfet.sym} 100 100 0 0 {name=NA3 model=pmos_rvt nfin=2}
C {lab_pin.sym} 80 100 0 0 {name=l10 lab=fin}
C {lab_pin.sym} 120 100 0 1 {name=l11 lab=vdd}
T {2 fins, cuts stage 1 while
the clock is high} 160 110 0 0 0.15 0.15 {}
N 120 70 120 0 {lab=vdd}
C {devices/asap7_pfet.sym} 100 260 0 0 {name=NA1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 120 260 0 1 {name=l12 lab=vdd}
T {2 fins, NAND input,
prescaler state} 160 270 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 380 260 0 0 {name=NA2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 360 260 0 0 {name=l13 lab=swn}
C {lab_pin.sym} 400 260 0 1 {name=l14 lab=vdd}
T {2 fins, NAND input} 440 270 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 100 420 0 0 {name=NA4 model=nmos_rvt nfin=2}
C {lab_pin.sym} 120 420 0 1 {name=l15 lab=vss}
T {2 fins, series pull-down
of the NAND} 160 430 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 100 580 0 0 {name=NA5 model=nmos_rvt nfin=2}
C {lab_pin.sym} 80 580 0 0 {name=l16 lab=swn}
C {lab_pin.sym} 120 580 0 1 {name=l17 lab=vss}
T {2 fins, series pull-down
of the NAND} 160 590 0 0 0.15 0.15 {}
N 120 610 120 700 {lab=vss}
N 80 260 60 260 {lab=an}
N 60 260 60 370 {lab=an}
N 60 370 60 420 {lab=an}
N 60 420 80 420 {lab=an}
N 60 370 0 370 {lab=an}
C {lab_pin.sym} 0 370 0 0 {name=l18 lab=an}
N 120 130 120 160 {lab=au}
N 120 160 120 230 {lab=au}
N 120 160 260 160 {lab=au}
N 260 160 400 160 {lab=au}
N 400 160 400 230 {lab=au}
C {lab_wire.sym} 240 160 0 0 {name=l19 lab=au}
C {capa.sym} 260 190 0 0 {name=C3 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 260 220 0 0 {name=l20 lab=vss}
N 120 290 120 320 {lab=ax}
N 120 320 120 390 {lab=ax}
N 120 320 400 320 {lab=ax}
N 400 320 400 290 {lab=ax}
N 400 320 460 320 {lab=ax}
N 460 320 560 320 {lab=ax}
N 560 320 560 420 {lab=ax}
N 560 420 640 420 {lab=ax}
C {lab_wire.sym} 540 320 0 0 {name=l21 lab=ax}
C {capa.sym} 460 350 0 0 {name=C1 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 460 380 0 0 {name=l22 lab=vss}
N 120 450 120 480 {lab=as}
N 120 480 120 550 {lab=as}
N 120 480 260 480 {lab=as}
C {lab_wire.sym} 240 480 0 0 {name=l23 lab=as}
C {capa.sym} 260 510 0 0 {name=C6 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 260 540 0 0 {name=l24 lab=vss}
C {devices/asap7_pfet.sym} 660 100 0 0 {name=NA6 model=pmos_rvt nfin=2}
C {lab_pin.sym} 640 100 0 0 {name=l25 lab=fin}
C {lab_pin.sym} 680 100 0 1 {name=l26 lab=vdd}
T {2 fins, precharges the
evaluate node while the
clock is low} 720 110 0 0 0.15 0.15 {}
N 680 70 680 0 {lab=vdd}
C {devices/asap7_nfet.sym} 660 420 0 0 {name=NA7 model=nmos_rvt nfin=2}
C {lab_pin.sym} 680 420 0 1 {name=l27 lab=vss}
T {2 fins, evaluates on
the rising clock} 720 430 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 660 580 0 0 {name=NA8 model=nmos_rvt nfin=2}
C {lab_pin.sym} 640 580 0 0 {name=l28 lab=fin}
C {lab_pin.sym} 680 580 0 1 {name=l29 lab=vss}
T {2 fins, clocked foot} 720 590 0 0 0.15 0.15 {}
N 680 610 680 700 {lab=vss}
C {devices/asap7_pfet.sym} 900 100 0 1 {name=NA10 model=pmos_rvt nfin=1}
C {lab_pin.sym} 880 100 0 0 {name=l30 lab=vdd}
T {one fin, other half of the
weak keeper stack} 980 110 0 0 0.15 0.15 {}
N 880 70 880 0 {lab=vdd}
C {devices/asap7_pfet.sym} 900 260 0 1 {name=NA9 model=pmos_rvt nfin=1}
C {lab_pin.sym} 880 260 0 0 {name=l31 lab=vdd}
T {one fin, half of a two-gate
stack, weak keeper that
holds the evaluate node
high against leakage} 980 270 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 900 420 0 1 {name=NA11 model=nmos_rvt nfin=1}
C {lab_pin.sym} 920 420 0 1 {name=l32 lab=an}
C {lab_pin.sym} 880 420 0 0 {name=l33 lab=vss}
T {one fin, holds the evaluate
node low while the clock
is high} 970 430 0 0 0.15 0.15 {}
N 680 130 680 320 {lab=ay}
N 680 320 680 390 {lab=ay}
N 680 320 780 320 {lab=ay}
N 780 320 880 320 {lab=ay}
N 880 290 880 320 {lab=ay}
N 880 320 880 340 {lab=ay}
N 880 340 880 390 {lab=ay}
N 880 340 1180 340 {lab=ay}
C {lab_wire.sym} 860 320 0 0 {name=l34 lab=ay}
C {capa.sym} 780 350 0 0 {name=C7 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 780 380 0 0 {name=l35 lab=vss}
N 880 130 880 160 {lab=ak}
N 880 160 880 230 {lab=ak}
N 880 160 780 160 {lab=ak}
C {lab_wire.sym} 840 160 0 0 {name=l36 lab=ak}
C {capa.sym} 780 190 0 0 {name=C9 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 780 220 0 0 {name=l37 lab=vss}
N 680 450 680 480 {lab=ae}
N 680 480 680 550 {lab=ae}
N 680 480 780 480 {lab=ae}
N 780 480 880 480 {lab=ae}
N 880 480 880 450 {lab=ae}
C {lab_wire.sym} 860 480 0 0 {name=l38 lab=ae}
C {capa.sym} 780 510 0 0 {name=C8 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 780 540 0 0 {name=l39 lab=vss}
N 920 100 960 100 {lab=an}
N 960 100 960 180 {lab=an}
N 960 180 960 260 {lab=an}
N 960 260 920 260 {lab=an}
N 960 180 1000 180 {lab=an}
C {lab_pin.sym} 1000 180 0 1 {name=l40 lab=an}
C {devices/asap7_pfet.sym} 1220 260 0 0 {name=NA12 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1240 260 0 1 {name=l41 lab=vdd}
T {2 fins, stage-3 pull-up} 1280 270 0 0 0.15 0.15 {}
N 1240 230 1240 0 {lab=vdd}
C {devices/asap7_nfet.sym} 1260 420 0 1 {name=NA13 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1280 420 0 1 {name=l42 lab=fin}
C {lab_pin.sym} 1240 420 0 0 {name=l43 lab=vss}
T {2 fins, clock device on
top so the state node
never shares charge} 1330 430 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1220 580 0 0 {name=NA14 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1240 580 0 1 {name=l44 lab=vss}
T {2 fins, stage-3 pull-down} 1280 590 0 0 0.15 0.15 {}
N 1240 610 1240 700 {lab=vss}
N 1180 260 1200 260 {lab=ay}
N 1180 260 1180 340 {lab=ay}
N 1180 340 1180 580 {lab=ay}
N 1180 580 1200 580 {lab=ay}
N 1240 290 1240 320 {lab=an}
N 1240 320 1240 390 {lab=an}
N 1240 320 1400 320 {lab=an}
N 1400 320 1540 320 {lab=an}
N 1540 290 1540 320 {lab=an}
N 1540 320 1540 340 {lab=an}
N 1540 340 1540 390 {lab=an}
N 1540 340 1760 340 {lab=an}
C {lab_wire.sym} 1380 320 0 0 {name=l45 lab=an}
C {capa.sym} 1400 350 0 0 {name=C2 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1400 380 0 0 {name=l46 lab=vss}
N 1240 450 1240 480 {lab=ad}
N 1240 480 1240 550 {lab=ad}
N 1240 480 1400 480 {lab=ad}
N 1400 480 1540 480 {lab=ad}
N 1540 480 1540 450 {lab=ad}
C {lab_wire.sym} 1380 480 0 0 {name=l47 lab=ad}
C {capa.sym} 1400 510 0 0 {name=C10 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1400 540 0 0 {name=l48 lab=vss}
C {devices/asap7_pfet.sym} 1560 100 0 1 {name=NA16 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1580 100 0 1 {name=l49 lab=fin}
C {lab_pin.sym} 1540 100 0 0 {name=l50 lab=vdd}
T {one fin, turns the pull-up
keeper off while the clock
is high} 1630 110 0 0 0.15 0.15 {}
N 1540 70 1540 0 {lab=vdd}
C {devices/asap7_pfet.sym} 1560 260 0 1 {name=NA15 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1580 260 0 1 {name=l51 lab=fout}
C {lab_pin.sym} 1540 260 0 0 {name=l52 lab=vdd}
T {one fin, weak keeper of
the state while the clock
is low} 1640 270 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1560 420 0 1 {name=NA17 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1580 420 0 1 {name=l53 lab=fout}
C {lab_pin.sym} 1540 420 0 0 {name=l54 lab=vss}
T {one fin, keeps a low state
through the stage-3 foot,
so it lets go as soon as
the evaluate node falls} 1640 430 0 0 0.15 0.15 {}
N 1540 130 1540 160 {lab=ah}
N 1540 160 1540 230 {lab=ah}
N 1540 160 1440 160 {lab=ah}
C {lab_wire.sym} 1500 160 0 0 {name=l55 lab=ah}
C {capa.sym} 1440 190 0 0 {name=C12 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1440 220 0 0 {name=l56 lab=vss}
N 1760 260 1780 260 {lab=an}
N 1760 260 1760 340 {lab=an}
N 1760 340 1760 420 {lab=an}
N 1760 420 1780 420 {lab=an}
C {devices/asap7_pfet.sym} 1800 260 0 0 {name=NA18 model=pmos_rvt nfin=4}
C {lab_pin.sym} 1820 260 0 1 {name=l57 lab=vdd}
T {4 fins, drives the clock of
the next cell, 27 fins of
gate} 1860 270 0 0 0.15 0.15 {}
N 1820 230 1820 0 {lab=vdd}
C {devices/asap7_nfet.sym} 1800 420 0 0 {name=NA19 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1820 420 0 1 {name=l58 lab=vss}
T {4 fins, drives the clock of
the next cell, 27 fins of
gate} 1860 430 0 0 0.15 0.15 {}
N 1820 450 1820 700 {lab=vss}
N 1820 290 1820 340 {lab=fout}
N 1820 340 1820 390 {lab=fout}
N 1820 340 1960 340 {lab=fout}
N 1960 340 2100 340 {lab=fout}
C {capa.sym} 1960 370 0 0 {name=C11 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1960 400 0 0 {name=l59 lab=vss}
C {devices/asap7_pfet.sym} 100 1000 0 0 {name=NB2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 80 1000 0 0 {name=l60 lab=fin}
C {lab_pin.sym} 120 1000 0 1 {name=l61 lab=vdd}
T {2 fins, cuts stage 1 while
the clock is high} 160 1010 0 0 0.15 0.15 {}
N 120 970 120 900 {lab=vdd}
C {devices/asap7_pfet.sym} 100 1160 0 0 {name=NB1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 120 1160 0 1 {name=l62 lab=vdd}
T {stage-1 pull-up, 2 fins,
delayed prescaler state} 160 1170 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 100 1320 0 0 {name=NB3 model=nmos_rvt nfin=2}
C {lab_pin.sym} 120 1320 0 1 {name=l63 lab=vss}
T {2 fins, stage-1 pull-down} 160 1330 0 0 0.15 0.15 {}
N 120 1350 120 1600 {lab=vss}
N 80 1160 60 1160 {lab=fout}
N 60 1160 60 1270 {lab=fout}
N 60 1270 60 1320 {lab=fout}
N 60 1320 80 1320 {lab=fout}
N 60 1270 0 1270 {lab=fout}
C {lab_pin.sym} 0 1270 0 0 {name=l64 lab=fout}
N 120 1030 120 1060 {lab=bu}
N 120 1060 120 1130 {lab=bu}
N 120 1060 260 1060 {lab=bu}
C {lab_wire.sym} 240 1060 0 0 {name=l65 lab=bu}
C {capa.sym} 260 1090 0 0 {name=C14 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 260 1120 0 0 {name=l66 lab=vss}
N 120 1190 120 1220 {lab=bx}
N 120 1220 120 1290 {lab=bx}
N 120 1220 460 1220 {lab=bx}
N 460 1220 560 1220 {lab=bx}
N 560 1220 560 1320 {lab=bx}
N 560 1320 640 1320 {lab=bx}
C {lab_wire.sym} 540 1220 0 0 {name=l67 lab=bx}
C {capa.sym} 460 1250 0 0 {name=C13 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 460 1280 0 0 {name=l68 lab=vss}
C {devices/asap7_pfet.sym} 660 1000 0 0 {name=NB6 model=pmos_rvt nfin=2}
C {lab_pin.sym} 640 1000 0 0 {name=l69 lab=fin}
C {lab_pin.sym} 680 1000 0 1 {name=l70 lab=vdd}
T {2 fins, precharges the
evaluate node while the
clock is low} 720 1010 0 0 0.15 0.15 {}
N 680 970 680 900 {lab=vdd}
C {devices/asap7_nfet.sym} 660 1320 0 0 {name=NB7 model=nmos_rvt nfin=2}
C {lab_pin.sym} 680 1320 0 1 {name=l71 lab=vss}
T {2 fins, evaluates on
the rising clock} 720 1330 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 660 1480 0 0 {name=NB8 model=nmos_rvt nfin=2}
C {lab_pin.sym} 640 1480 0 0 {name=l72 lab=fin}
C {lab_pin.sym} 680 1480 0 1 {name=l73 lab=vss}
T {2 fins, clocked foot} 720 1490 0 0 0.15 0.15 {}
N 680 1510 680 1600 {lab=vss}
C {devices/asap7_pfet.sym} 900 1000 0 1 {name=NB10 model=pmos_rvt nfin=1}
C {lab_pin.sym} 880 1000 0 0 {name=l74 lab=vdd}
T {one fin, other half of the
weak keeper stack} 980 1010 0 0 0.15 0.15 {}
N 880 970 880 900 {lab=vdd}
C {devices/asap7_pfet.sym} 900 1160 0 1 {name=NB9 model=pmos_rvt nfin=1}
C {lab_pin.sym} 880 1160 0 0 {name=l75 lab=vdd}
T {one fin, half of a two-gate
stack, weak keeper that
holds the evaluate node
high against leakage} 980 1170 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 900 1320 0 1 {name=NB11 model=nmos_rvt nfin=1}
C {lab_pin.sym} 920 1320 0 1 {name=l76 lab=bn}
C {lab_pin.sym} 880 1320 0 0 {name=l77 lab=vss}
T {one fin, holds the evaluate
node low while the clock
is high} 970 1330 0 0 0.15 0.15 {}
N 680 1030 680 1220 {lab=by}
N 680 1220 680 1290 {lab=by}
N 680 1220 780 1220 {lab=by}
N 780 1220 880 1220 {lab=by}
N 880 1190 880 1220 {lab=by}
N 880 1220 880 1240 {lab=by}
N 880 1240 880 1290 {lab=by}
N 880 1240 1180 1240 {lab=by}
C {lab_wire.sym} 860 1220 0 0 {name=l78 lab=by}
C {capa.sym} 780 1250 0 0 {name=C15 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 780 1280 0 0 {name=l79 lab=vss}
N 880 1030 880 1060 {lab=bk}
N 880 1060 880 1130 {lab=bk}
N 880 1060 780 1060 {lab=bk}
C {lab_wire.sym} 840 1060 0 0 {name=l80 lab=bk}
C {capa.sym} 780 1090 0 0 {name=C18 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 780 1120 0 0 {name=l81 lab=vss}
N 680 1350 680 1380 {lab=be}
N 680 1380 680 1450 {lab=be}
N 680 1380 780 1380 {lab=be}
N 780 1380 880 1380 {lab=be}
N 880 1380 880 1350 {lab=be}
C {lab_wire.sym} 860 1380 0 0 {name=l82 lab=be}
C {capa.sym} 780 1410 0 0 {name=C16 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 780 1440 0 0 {name=l83 lab=vss}
N 920 1000 960 1000 {lab=bn}
N 960 1000 960 1080 {lab=bn}
N 960 1080 960 1160 {lab=bn}
N 960 1160 920 1160 {lab=bn}
N 960 1080 1000 1080 {lab=bn}
C {lab_pin.sym} 1000 1080 0 1 {name=l84 lab=bn}
C {devices/asap7_pfet.sym} 1220 1160 0 0 {name=NB12 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1240 1160 0 1 {name=l85 lab=vdd}
T {2 fins, stage-3 pull-up} 1280 1170 0 0 0.15 0.15 {}
N 1240 1130 1240 900 {lab=vdd}
C {devices/asap7_nfet.sym} 1260 1320 0 1 {name=NB13 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1280 1320 0 1 {name=l86 lab=fin}
C {lab_pin.sym} 1240 1320 0 0 {name=l87 lab=vss}
T {2 fins, clock device on
top so the state node
never shares charge} 1330 1330 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1220 1480 0 0 {name=NB14 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1240 1480 0 1 {name=l88 lab=vss}
T {2 fins, stage-3 pull-down} 1280 1490 0 0 0.15 0.15 {}
N 1240 1510 1240 1600 {lab=vss}
N 1180 1160 1200 1160 {lab=by}
N 1180 1160 1180 1240 {lab=by}
N 1180 1240 1180 1480 {lab=by}
N 1180 1480 1200 1480 {lab=by}
N 1240 1190 1240 1220 {lab=bn}
N 1240 1220 1240 1290 {lab=bn}
N 1240 1220 1400 1220 {lab=bn}
N 1400 1220 1540 1220 {lab=bn}
N 1540 1190 1540 1220 {lab=bn}
N 1540 1220 1540 1240 {lab=bn}
N 1540 1240 1540 1290 {lab=bn}
N 1540 1240 1760 1240 {lab=bn}
C {lab_wire.sym} 1380 1220 0 0 {name=l89 lab=bn}
C {capa.sym} 1400 1250 0 0 {name=C17 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1400 1280 0 0 {name=l90 lab=vss}
N 1240 1350 1240 1380 {lab=bd}
N 1240 1380 1240 1450 {lab=bd}
N 1240 1380 1400 1380 {lab=bd}
N 1400 1380 1540 1380 {lab=bd}
N 1540 1380 1540 1350 {lab=bd}
C {lab_wire.sym} 1380 1380 0 0 {name=l91 lab=bd}
C {capa.sym} 1400 1410 0 0 {name=C19 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1400 1440 0 0 {name=l92 lab=vss}
C {devices/asap7_pfet.sym} 1560 1000 0 1 {name=NB16 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1580 1000 0 1 {name=l93 lab=fin}
C {lab_pin.sym} 1540 1000 0 0 {name=l94 lab=vdd}
T {one fin, turns the pull-up
keeper off while the clock
is high} 1630 1010 0 0 0.15 0.15 {}
N 1540 970 1540 900 {lab=vdd}
C {devices/asap7_pfet.sym} 1560 1160 0 1 {name=NB15 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1580 1160 0 1 {name=l95 lab=b}
C {lab_pin.sym} 1540 1160 0 0 {name=l96 lab=vdd}
T {one fin, weak keeper of
the state while the clock
is low} 1640 1170 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1560 1320 0 1 {name=NB17 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1580 1320 0 1 {name=l97 lab=b}
C {lab_pin.sym} 1540 1320 0 0 {name=l98 lab=vss}
T {one fin, keeps a low state
through the stage-3 foot,
so it lets go as soon as
the evaluate node falls} 1640 1330 0 0 0.15 0.15 {}
N 1540 1030 1540 1060 {lab=bh}
N 1540 1060 1540 1130 {lab=bh}
N 1540 1060 1440 1060 {lab=bh}
C {lab_wire.sym} 1500 1060 0 0 {name=l99 lab=bh}
C {capa.sym} 1440 1090 0 0 {name=C21 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1440 1120 0 0 {name=l100 lab=vss}
N 1760 1160 1780 1160 {lab=bn}
N 1760 1160 1760 1240 {lab=bn}
N 1760 1240 1760 1320 {lab=bn}
N 1760 1320 1780 1320 {lab=bn}
C {devices/asap7_pfet.sym} 1800 1160 0 0 {name=NB18 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1820 1160 0 1 {name=l101 lab=vdd}
T {2 fins, drives the
swallow NAND} 1860 1170 0 0 0.15 0.15 {}
N 1820 1130 1820 900 {lab=vdd}
C {devices/asap7_nfet.sym} 1800 1320 0 0 {name=NB19 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1820 1320 0 1 {name=l102 lab=vss}
T {2 fins, drives the
swallow NAND} 1860 1330 0 0 0.15 0.15 {}
N 1820 1350 1820 1600 {lab=vss}
N 1820 1190 1820 1240 {lab=b}
N 1820 1240 1820 1290 {lab=b}
N 1820 1240 1960 1240 {lab=b}
N 1960 1240 2160 1240 {lab=b}
C {lab_wire.sym} 2100 1240 0 0 {name=l103 lab=b}
C {capa.sym} 1960 1270 0 0 {name=C20 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1960 1300 0 0 {name=l104 lab=vss}
C {devices/asap7_pfet.sym} 2200 1160 0 0 {name=NS1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2220 1160 0 1 {name=l105 lab=vdd}
T {2 fins, swallow NAND, on
the setup path of the
prescaler} 2260 1170 0 0 0.15 0.15 {}
N 2220 1130 2220 900 {lab=vdd}
C {devices/asap7_pfet.sym} 2460 1160 0 0 {name=NS2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2440 1160 0 0 {name=l106 lab=modout}
C {lab_pin.sym} 2480 1160 0 1 {name=l107 lab=vdd}
T {2 fins, swallow NAND, on
the setup path of the
prescaler} 2520 1170 0 0 0.15 0.15 {}
N 2480 1130 2480 900 {lab=vdd}
C {devices/asap7_pfet.sym} 2720 1160 0 0 {name=NS3 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2700 1160 0 0 {name=l108 lab=p}
C {lab_pin.sym} 2740 1160 0 1 {name=l109 lab=vdd}
T {2 fins, swallow NAND, on
the setup path of the
prescaler} 2780 1170 0 0 0.15 0.15 {}
N 2740 1130 2740 900 {lab=vdd}
C {devices/asap7_nfet.sym} 2200 1300 0 0 {name=NS4 model=nmos_rvt nfin=3}
C {lab_pin.sym} 2220 1300 0 1 {name=l110 lab=vss}
T {3 fins, three-high stack
of the swallow NAND} 2260 1310 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 2200 1400 0 0 {name=NS5 model=nmos_rvt nfin=3}
C {lab_pin.sym} 2180 1400 0 0 {name=l111 lab=modout}
C {lab_pin.sym} 2220 1400 0 1 {name=l112 lab=vss}
T {3 fins, three-high stack} 2260 1410 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 2200 1500 0 0 {name=NS6 model=nmos_rvt nfin=3}
C {lab_pin.sym} 2180 1500 0 0 {name=l113 lab=p}
C {lab_pin.sym} 2220 1500 0 1 {name=l114 lab=vss}
T {3 fins, program bit at the
bottom as it changes least} 2260 1510 0 0 0.15 0.15 {}
N 2220 1530 2220 1600 {lab=vss}
N 2180 1160 2160 1160 {lab=b}
N 2160 1160 2160 1240 {lab=b}
N 2160 1240 2160 1300 {lab=b}
N 2160 1300 2180 1300 {lab=b}
N 2220 1190 2220 1220 {lab=swn}
N 2220 1220 2220 1270 {lab=swn}
N 2220 1220 2480 1220 {lab=swn}
N 2480 1220 2480 1190 {lab=swn}
N 2480 1220 2740 1220 {lab=swn}
N 2740 1220 2740 1190 {lab=swn}
N 2740 1220 2800 1220 {lab=swn}
N 2800 1220 2860 1220 {lab=swn}
C {lab_pin.sym} 2860 1220 0 1 {name=l115 lab=swn}
C {capa.sym} 2800 1250 0 0 {name=C4 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2800 1280 0 0 {name=l116 lab=vss}
N 2220 1330 2220 1350 {lab=sn1}
N 2220 1350 2220 1370 {lab=sn1}
N 2220 1350 2440 1350 {lab=sn1}
C {lab_wire.sym} 2420 1350 0 0 {name=l117 lab=sn1}
C {capa.sym} 2440 1380 0 0 {name=C34 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2440 1410 0 0 {name=l118 lab=vss}
N 2220 1430 2220 1450 {lab=sn2}
N 2220 1450 2220 1470 {lab=sn2}
N 2220 1450 2440 1450 {lab=sn2}
C {lab_wire.sym} 2420 1450 0 0 {name=l119 lab=sn2}
C {capa.sym} 2440 1480 0 0 {name=C35 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2440 1510 0 0 {name=l120 lab=vss}
C {devices/asap7_pfet.sym} 100 1900 0 0 {name=NM3 model=pmos_rvt nfin=2}
C {lab_pin.sym} 80 1900 0 0 {name=l121 lab=fin}
C {lab_pin.sym} 120 1900 0 1 {name=l122 lab=vdd}
T {2 fins, cuts stage 1 while
the clock is high} 160 1910 0 0 0.15 0.15 {}
N 120 1870 120 1800 {lab=vdd}
C {devices/asap7_pfet.sym} 100 2060 0 0 {name=NM1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 120 2060 0 1 {name=l123 lab=vdd}
T {2 fins, NAND input,
end of cycle} 160 2070 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 380 2060 0 0 {name=NM2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 360 2060 0 0 {name=l124 lab=fout}
C {lab_pin.sym} 400 2060 0 1 {name=l125 lab=vdd}
T {2 fins, NAND input} 440 2070 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 100 2220 0 0 {name=NM4 model=nmos_rvt nfin=2}
C {lab_pin.sym} 120 2220 0 1 {name=l126 lab=vss}
T {2 fins, series pull-down
of the NAND} 160 2230 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 100 2380 0 0 {name=NM5 model=nmos_rvt nfin=2}
C {lab_pin.sym} 80 2380 0 0 {name=l127 lab=fout}
C {lab_pin.sym} 120 2380 0 1 {name=l128 lab=vss}
T {2 fins, series pull-down
of the NAND} 160 2390 0 0 0.15 0.15 {}
N 120 2410 120 2500 {lab=vss}
N 80 2060 60 2060 {lab=modin}
N 60 2060 60 2170 {lab=modin}
N 60 2170 60 2220 {lab=modin}
N 60 2220 80 2220 {lab=modin}
N 120 1930 120 1960 {lab=mu}
N 120 1960 120 2030 {lab=mu}
N 120 1960 260 1960 {lab=mu}
N 260 1960 400 1960 {lab=mu}
N 400 1960 400 2030 {lab=mu}
C {lab_wire.sym} 240 1960 0 0 {name=l129 lab=mu}
C {capa.sym} 260 1990 0 0 {name=C24 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 260 2020 0 0 {name=l130 lab=vss}
N 120 2090 120 2120 {lab=mx}
N 120 2120 120 2190 {lab=mx}
N 120 2120 400 2120 {lab=mx}
N 400 2120 400 2090 {lab=mx}
N 400 2120 460 2120 {lab=mx}
N 460 2120 560 2120 {lab=mx}
N 560 2120 560 2220 {lab=mx}
N 560 2220 640 2220 {lab=mx}
C {lab_wire.sym} 540 2120 0 0 {name=l131 lab=mx}
C {capa.sym} 460 2150 0 0 {name=C22 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 460 2180 0 0 {name=l132 lab=vss}
N 120 2250 120 2280 {lab=ms}
N 120 2280 120 2350 {lab=ms}
N 120 2280 260 2280 {lab=ms}
C {lab_wire.sym} 240 2280 0 0 {name=l133 lab=ms}
C {capa.sym} 260 2310 0 0 {name=C25 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 260 2340 0 0 {name=l134 lab=vss}
C {devices/asap7_pfet.sym} 660 1900 0 0 {name=NM6 model=pmos_rvt nfin=2}
C {lab_pin.sym} 640 1900 0 0 {name=l135 lab=fin}
C {lab_pin.sym} 680 1900 0 1 {name=l136 lab=vdd}
T {2 fins, precharges the
evaluate node while the
clock is low} 720 1910 0 0 0.15 0.15 {}
N 680 1870 680 1800 {lab=vdd}
C {devices/asap7_nfet.sym} 660 2220 0 0 {name=NM7 model=nmos_rvt nfin=2}
C {lab_pin.sym} 680 2220 0 1 {name=l137 lab=vss}
T {2 fins, evaluates on
the rising clock} 720 2230 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 660 2380 0 0 {name=NM8 model=nmos_rvt nfin=2}
C {lab_pin.sym} 640 2380 0 0 {name=l138 lab=fin}
C {lab_pin.sym} 680 2380 0 1 {name=l139 lab=vss}
T {2 fins, clocked foot} 720 2390 0 0 0.15 0.15 {}
N 680 2410 680 2500 {lab=vss}
C {devices/asap7_pfet.sym} 900 1900 0 1 {name=NM10 model=pmos_rvt nfin=1}
C {lab_pin.sym} 880 1900 0 0 {name=l140 lab=vdd}
T {one fin, other half of the
weak keeper stack} 980 1910 0 0 0.15 0.15 {}
N 880 1870 880 1800 {lab=vdd}
C {devices/asap7_pfet.sym} 900 2060 0 1 {name=NM9 model=pmos_rvt nfin=1}
C {lab_pin.sym} 880 2060 0 0 {name=l141 lab=vdd}
T {one fin, half of a two-gate
stack, weak keeper that
holds the evaluate node
high against leakage} 980 2070 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 900 2220 0 1 {name=NM11 model=nmos_rvt nfin=1}
C {lab_pin.sym} 920 2220 0 1 {name=l142 lab=mn}
C {lab_pin.sym} 880 2220 0 0 {name=l143 lab=vss}
T {one fin, holds the evaluate
node low while the clock
is high} 970 2230 0 0 0.15 0.15 {}
N 680 1930 680 2120 {lab=my}
N 680 2120 680 2190 {lab=my}
N 680 2120 780 2120 {lab=my}
N 780 2120 880 2120 {lab=my}
N 880 2090 880 2120 {lab=my}
N 880 2120 880 2140 {lab=my}
N 880 2140 880 2190 {lab=my}
N 880 2140 1180 2140 {lab=my}
C {lab_wire.sym} 860 2120 0 0 {name=l144 lab=my}
C {capa.sym} 780 2150 0 0 {name=C26 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 780 2180 0 0 {name=l145 lab=vss}
N 880 1930 880 1960 {lab=mk}
N 880 1960 880 2030 {lab=mk}
N 880 1960 780 1960 {lab=mk}
C {lab_wire.sym} 840 1960 0 0 {name=l146 lab=mk}
C {capa.sym} 780 1990 0 0 {name=C29 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 780 2020 0 0 {name=l147 lab=vss}
N 680 2250 680 2280 {lab=me}
N 680 2280 680 2350 {lab=me}
N 680 2280 780 2280 {lab=me}
N 780 2280 880 2280 {lab=me}
N 880 2280 880 2250 {lab=me}
C {lab_wire.sym} 860 2280 0 0 {name=l148 lab=me}
C {capa.sym} 780 2310 0 0 {name=C27 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 780 2340 0 0 {name=l149 lab=vss}
N 920 1900 960 1900 {lab=mn}
N 960 1900 960 1980 {lab=mn}
N 960 1980 960 2060 {lab=mn}
N 960 2060 920 2060 {lab=mn}
N 960 1980 1000 1980 {lab=mn}
C {lab_pin.sym} 1000 1980 0 1 {name=l150 lab=mn}
C {devices/asap7_pfet.sym} 1220 2060 0 0 {name=NM12 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1240 2060 0 1 {name=l151 lab=vdd}
T {2 fins, stage-3 pull-up} 1280 2070 0 0 0.15 0.15 {}
N 1240 2030 1240 1800 {lab=vdd}
C {devices/asap7_nfet.sym} 1260 2220 0 1 {name=NM13 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1280 2220 0 1 {name=l152 lab=fin}
C {lab_pin.sym} 1240 2220 0 0 {name=l153 lab=vss}
T {2 fins, clock device on
top so the state node
never shares charge} 1330 2230 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1220 2380 0 0 {name=NM14 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1240 2380 0 1 {name=l154 lab=vss}
T {2 fins, stage-3 pull-down} 1280 2390 0 0 0.15 0.15 {}
N 1240 2410 1240 2500 {lab=vss}
N 1180 2060 1200 2060 {lab=my}
N 1180 2060 1180 2140 {lab=my}
N 1180 2140 1180 2380 {lab=my}
N 1180 2380 1200 2380 {lab=my}
N 1240 2090 1240 2120 {lab=mn}
N 1240 2120 1240 2190 {lab=mn}
N 1240 2120 1400 2120 {lab=mn}
N 1400 2120 1540 2120 {lab=mn}
N 1540 2090 1540 2120 {lab=mn}
N 1540 2120 1540 2140 {lab=mn}
N 1540 2140 1540 2190 {lab=mn}
N 1540 2140 1760 2140 {lab=mn}
C {lab_wire.sym} 1380 2120 0 0 {name=l155 lab=mn}
C {capa.sym} 1400 2150 0 0 {name=C28 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1400 2180 0 0 {name=l156 lab=vss}
N 1240 2250 1240 2280 {lab=md}
N 1240 2280 1240 2350 {lab=md}
N 1240 2280 1400 2280 {lab=md}
N 1400 2280 1540 2280 {lab=md}
N 1540 2280 1540 2250 {lab=md}
C {lab_wire.sym} 1380 2280 0 0 {name=l157 lab=md}
C {capa.sym} 1400 2310 0 0 {name=C30 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1400 2340 0 0 {name=l158 lab=vss}
C {devices/asap7_pfet.sym} 1560 1900 0 1 {name=NM16 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1580 1900 0 1 {name=l159 lab=fin}
C {lab_pin.sym} 1540 1900 0 0 {name=l160 lab=vdd}
T {one fin, turns the pull-up
keeper off while the clock
is high} 1630 1910 0 0 0.15 0.15 {}
N 1540 1870 1540 1800 {lab=vdd}
C {devices/asap7_pfet.sym} 1560 2060 0 1 {name=NM15 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1580 2060 0 1 {name=l161 lab=modout}
C {lab_pin.sym} 1540 2060 0 0 {name=l162 lab=vdd}
T {one fin, weak keeper of
the state while the clock
is low} 1640 2070 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1560 2220 0 1 {name=NM17 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1580 2220 0 1 {name=l163 lab=modout}
C {lab_pin.sym} 1540 2220 0 0 {name=l164 lab=vss}
T {one fin, keeps a low state
through the stage-3 foot,
so it lets go as soon as
the evaluate node falls} 1640 2230 0 0 0.15 0.15 {}
N 1540 1930 1540 1960 {lab=mh}
N 1540 1960 1540 2030 {lab=mh}
N 1540 1960 1440 1960 {lab=mh}
C {lab_wire.sym} 1500 1960 0 0 {name=l165 lab=mh}
C {capa.sym} 1440 1990 0 0 {name=C32 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1440 2020 0 0 {name=l166 lab=vss}
N 1760 2060 1780 2060 {lab=mn}
N 1760 2060 1760 2140 {lab=mn}
N 1760 2140 1760 2220 {lab=mn}
N 1760 2220 1780 2220 {lab=mn}
C {devices/asap7_pfet.sym} 1800 2060 0 0 {name=NM18 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1820 2060 0 1 {name=l167 lab=vdd}
T {3 fins, drives the previous
cell and the extension
logic} 1860 2070 0 0 0.15 0.15 {}
N 1820 2030 1820 1800 {lab=vdd}
C {devices/asap7_nfet.sym} 1800 2220 0 0 {name=NM19 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1820 2220 0 1 {name=l168 lab=vss}
T {3 fins, drives the previous
cell and the extension
logic} 1860 2230 0 0 0.15 0.15 {}
N 1820 2250 1820 2500 {lab=vss}
N 1820 2090 1820 2140 {lab=modout}
N 1820 2140 1820 2190 {lab=modout}
N 1820 2140 1960 2140 {lab=modout}
N 1960 2140 2100 2140 {lab=modout}
C {capa.sym} 1960 2170 0 0 {name=C31 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1960 2200 0 0 {name=l169 lab=vss}
