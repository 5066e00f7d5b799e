v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divider extension and modulus registers} -300 -700 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=fout1}
C {ipin.sym} -300 -440 0 0 {name=p2 lab=modout1}
C {ipin.sym} -300 -480 0 0 {name=p3 lab=modout2}
C {ipin.sym} -300 -520 0 0 {name=p4 lab=mod3}
C {ipin.sym} -300 -560 0 0 {name=p5 lab=mod2}
C {ipin.sym} -300 -600 0 0 {name=p6 lab=mod1}
C {ipin.sym} -300 -640 0 0 {name=p7 lab=mod0}
C {opin.sym} -150 -680 0 0 {name=p8 lab=clk2}
C {opin.sym} -150 -720 0 0 {name=p9 lab=modin1}
C {opin.sym} -150 -760 0 0 {name=p10 lab=p2}
C {opin.sym} -150 -800 0 0 {name=p11 lab=p1}
C {opin.sym} -150 -840 0 0 {name=p12 lab=p0}
C {opin.sym} -150 -880 0 0 {name=p13 lab=fdiv}
C {iopin.sym} -300 -920 0 0 {name=p14 lab=vdd}
C {iopin.sym} -300 -960 0 0 {name=p15 lab=vss}
C {devices/asap7_pfet.sym} 0 0 0 0 {name=NO1 model=pmos_rvt nfin=3}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=fdivn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=modout1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {3 fins, first inverter after the end-of-cycle flop of cell 1} 40 45 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 260 0 0 0 {name=NO2 model=nmos_rvt nfin=3}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=fdivn}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=modout1}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {3 fins, first inverter} 300 45 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 520 0 0 0 {name=NO3 model=pmos_rvt nfin=6}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=fdiv}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=fdivn}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {6 fins, drives the PFD and the clock tree of the logic} 560 45 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 780 0 0 0 {name=NO4 model=nmos_rvt nfin=6}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=fdiv}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=fdivn}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {6 fins, output driver} 820 45 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1040 0 0 0 {name=NO5 model=pmos_rvt nfin=4}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=rclk}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=fdivn}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {4 fins, clocks the four modulus registers, 36 fins of gate} 1080 45 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1300 0 0 0 {name=NO6 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=rclk}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=fdivn}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {4 fins, register clock} 1340 45 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 0 200 0 0 {name=NR31 model=pmos_rvt nfin=2}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=r3x}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=mod3}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=r3u}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {stage-1 pull-up, 2 fins, extension bit register} 40 245 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 260 200 0 0 {name=NR32 model=pmos_rvt nfin=2}
C {lab_pin.sym} 280 230 0 1 {name=l29 lab=r3u}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=rclk}
C {lab_pin.sym} 280 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=vdd}
T {2 fins, cuts stage 1 while the clock is high} 300 245 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 520 200 0 0 {name=NR33 model=nmos_rvt nfin=2}
C {lab_pin.sym} 540 170 0 1 {name=l33 lab=r3x}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=mod3}
C {lab_pin.sym} 540 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=vss}
T {2 fins, stage-1 pull-down} 560 245 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 780 200 0 0 {name=NR36 model=pmos_rvt nfin=2}
C {lab_pin.sym} 800 230 0 1 {name=l37 lab=r3y}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=rclk}
C {lab_pin.sym} 800 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=vdd}
T {2 fins, precharges the evaluate node while the clock is low} 820 245 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1040 200 0 0 {name=NR37 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1060 170 0 1 {name=l41 lab=r3y}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=r3x}
C {lab_pin.sym} 1060 230 0 1 {name=l43 lab=r3e}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=vss}
T {2 fins, evaluates on the rising clock} 1080 245 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1300 200 0 0 {name=NR38 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1320 170 0 1 {name=l45 lab=r3e}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=rclk}
C {lab_pin.sym} 1320 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=vss}
T {2 fins, clocked foot} 1340 245 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 0 400 0 0 {name=NR39 model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=r3y}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=extn}
C {lab_pin.sym} 20 370 0 1 {name=l51 lab=r3k}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {one fin, half of a two-gate stack, weak keeper that holds the evaluate node high against leakage} 40 445 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 260 400 0 0 {name=NR310 model=pmos_rvt nfin=1}
C {lab_pin.sym} 280 430 0 1 {name=l53 lab=r3k}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=extn}
C {lab_pin.sym} 280 370 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 280 400 0 1 {name=l56 lab=vdd}
T {one fin, other half of the weak keeper stack} 300 445 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 520 400 0 0 {name=NR311 model=nmos_rvt nfin=1}
C {lab_pin.sym} 540 370 0 1 {name=l57 lab=r3y}
C {lab_pin.sym} 500 400 0 0 {name=l58 lab=extn}
C {lab_pin.sym} 540 430 0 1 {name=l59 lab=r3e}
C {lab_pin.sym} 540 400 0 1 {name=l60 lab=vss}
T {one fin, holds the evaluate node low while the clock is high} 560 445 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 780 400 0 0 {name=NR312 model=pmos_rvt nfin=2}
C {lab_pin.sym} 800 430 0 1 {name=l61 lab=extn}
C {lab_pin.sym} 760 400 0 0 {name=l62 lab=r3y}
C {lab_pin.sym} 800 370 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 800 400 0 1 {name=l64 lab=vdd}
T {2 fins, stage-3 pull-up} 820 445 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1040 400 0 0 {name=NR313 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1060 370 0 1 {name=l65 lab=extn}
C {lab_pin.sym} 1020 400 0 0 {name=l66 lab=rclk}
C {lab_pin.sym} 1060 430 0 1 {name=l67 lab=r3d}
C {lab_pin.sym} 1060 400 0 1 {name=l68 lab=vss}
T {2 fins, clock device on top so the state node never shares charge} 1080 445 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1300 400 0 0 {name=NR314 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1320 370 0 1 {name=l69 lab=r3d}
C {lab_pin.sym} 1280 400 0 0 {name=l70 lab=r3y}
C {lab_pin.sym} 1320 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l72 lab=vss}
T {2 fins, stage-3 pull-down} 1340 445 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 0 600 0 0 {name=NR315 model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=extn}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=ext}
C {lab_pin.sym} 20 570 0 1 {name=l75 lab=r3h}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vdd}
T {one fin, weak keeper of the state while the clock is low} 40 645 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 260 600 0 0 {name=NR316 model=pmos_rvt nfin=1}
C {lab_pin.sym} 280 630 0 1 {name=l77 lab=r3h}
C {lab_pin.sym} 240 600 0 0 {name=l78 lab=rclk}
C {lab_pin.sym} 280 570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 280 600 0 1 {name=l80 lab=vdd}
T {one fin, turns the pull-up keeper off while the clock is high} 300 645 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 520 600 0 0 {name=NR317 model=nmos_rvt nfin=1}
C {lab_pin.sym} 540 570 0 1 {name=l81 lab=extn}
C {lab_pin.sym} 500 600 0 0 {name=l82 lab=ext}
C {lab_pin.sym} 540 630 0 1 {name=l83 lab=r3d}
C {lab_pin.sym} 540 600 0 1 {name=l84 lab=vss}
T {one fin, keeps a low state through the stage-3 foot, so it lets go as soon as the evaluate node falls} 560 645 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 780 600 0 0 {name=NR318 model=pmos_rvt nfin=2}
C {lab_pin.sym} 800 630 0 1 {name=l85 lab=ext}
C {lab_pin.sym} 760 600 0 0 {name=l86 lab=extn}
C {lab_pin.sym} 800 570 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 800 600 0 1 {name=l88 lab=vdd}
T {2 fins, drives the gates of cell 2} 820 645 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1040 600 0 0 {name=NR319 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1060 570 0 1 {name=l89 lab=ext}
C {lab_pin.sym} 1020 600 0 0 {name=l90 lab=extn}
C {lab_pin.sym} 1060 630 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l92 lab=vss}
T {2 fins, drives the gates of cell 2} 1080 645 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1300 600 0 0 {name=NR21 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1320 630 0 1 {name=l93 lab=r2x}
C {lab_pin.sym} 1280 600 0 0 {name=l94 lab=mod2}
C {lab_pin.sym} 1320 570 0 1 {name=l95 lab=r2u}
C {lab_pin.sym} 1320 600 0 1 {name=l96 lab=vdd}
T {stage-1 pull-up, 2 fins, program bit of cell 2} 1340 645 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 0 800 0 0 {name=NR22 model=pmos_rvt nfin=2}
C {lab_pin.sym} 20 830 0 1 {name=l97 lab=r2u}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=rclk}
C {lab_pin.sym} 20 770 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vdd}
T {2 fins, cuts stage 1 while the clock is high} 40 845 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 260 800 0 0 {name=NR23 model=nmos_rvt nfin=2}
C {lab_pin.sym} 280 770 0 1 {name=l101 lab=r2x}
C {lab_pin.sym} 240 800 0 0 {name=l102 lab=mod2}
C {lab_pin.sym} 280 830 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 280 800 0 1 {name=l104 lab=vss}
T {2 fins, stage-1 pull-down} 300 845 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 520 800 0 0 {name=NR26 model=pmos_rvt nfin=2}
C {lab_pin.sym} 540 830 0 1 {name=l105 lab=r2y}
C {lab_pin.sym} 500 800 0 0 {name=l106 lab=rclk}
C {lab_pin.sym} 540 770 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 540 800 0 1 {name=l108 lab=vdd}
T {2 fins, precharges the evaluate node while the clock is low} 560 845 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 780 800 0 0 {name=NR27 model=nmos_rvt nfin=2}
C {lab_pin.sym} 800 770 0 1 {name=l109 lab=r2y}
C {lab_pin.sym} 760 800 0 0 {name=l110 lab=r2x}
C {lab_pin.sym} 800 830 0 1 {name=l111 lab=r2e}
C {lab_pin.sym} 800 800 0 1 {name=l112 lab=vss}
T {2 fins, evaluates on the rising clock} 820 845 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1040 800 0 0 {name=NR28 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1060 770 0 1 {name=l113 lab=r2e}
C {lab_pin.sym} 1020 800 0 0 {name=l114 lab=rclk}
C {lab_pin.sym} 1060 830 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l116 lab=vss}
T {2 fins, clocked foot} 1080 845 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1300 800 0 0 {name=NR29 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1320 830 0 1 {name=l117 lab=r2y}
C {lab_pin.sym} 1280 800 0 0 {name=l118 lab=p2n}
C {lab_pin.sym} 1320 770 0 1 {name=l119 lab=r2k}
C {lab_pin.sym} 1320 800 0 1 {name=l120 lab=vdd}
T {one fin, half of a two-gate stack, weak keeper that holds the evaluate node high against leakage} 1340 845 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 0 1000 0 0 {name=NR210 model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 1030 0 1 {name=l121 lab=r2k}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=p2n}
C {lab_pin.sym} 20 970 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=vdd}
T {one fin, other half of the weak keeper stack} 40 1045 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 260 1000 0 0 {name=NR211 model=nmos_rvt nfin=1}
C {lab_pin.sym} 280 970 0 1 {name=l125 lab=r2y}
C {lab_pin.sym} 240 1000 0 0 {name=l126 lab=p2n}
C {lab_pin.sym} 280 1030 0 1 {name=l127 lab=r2e}
C {lab_pin.sym} 280 1000 0 1 {name=l128 lab=vss}
T {one fin, holds the evaluate node low while the clock is high} 300 1045 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 520 1000 0 0 {name=NR212 model=pmos_rvt nfin=2}
C {lab_pin.sym} 540 1030 0 1 {name=l129 lab=p2n}
C {lab_pin.sym} 500 1000 0 0 {name=l130 lab=r2y}
C {lab_pin.sym} 540 970 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 540 1000 0 1 {name=l132 lab=vdd}
T {2 fins, stage-3 pull-up} 560 1045 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 780 1000 0 0 {name=NR213 model=nmos_rvt nfin=2}
C {lab_pin.sym} 800 970 0 1 {name=l133 lab=p2n}
C {lab_pin.sym} 760 1000 0 0 {name=l134 lab=rclk}
C {lab_pin.sym} 800 1030 0 1 {name=l135 lab=r2d}
C {lab_pin.sym} 800 1000 0 1 {name=l136 lab=vss}
T {2 fins, clock device on top so the state node never shares charge} 820 1045 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1040 1000 0 0 {name=NR214 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1060 970 0 1 {name=l137 lab=r2d}
C {lab_pin.sym} 1020 1000 0 0 {name=l138 lab=r2y}
C {lab_pin.sym} 1060 1030 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1060 1000 0 1 {name=l140 lab=vss}
T {2 fins, stage-3 pull-down} 1080 1045 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1300 1000 0 0 {name=NR215 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1320 1030 0 1 {name=l141 lab=p2n}
C {lab_pin.sym} 1280 1000 0 0 {name=l142 lab=p2}
C {lab_pin.sym} 1320 970 0 1 {name=l143 lab=r2h}
C {lab_pin.sym} 1320 1000 0 1 {name=l144 lab=vdd}
T {one fin, weak keeper of the state while the clock is low} 1340 1045 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 0 1200 0 0 {name=NR216 model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 1230 0 1 {name=l145 lab=r2h}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=rclk}
C {lab_pin.sym} 20 1170 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l148 lab=vdd}
T {one fin, turns the pull-up keeper off while the clock is high} 40 1245 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 260 1200 0 0 {name=NR217 model=nmos_rvt nfin=1}
C {lab_pin.sym} 280 1170 0 1 {name=l149 lab=p2n}
C {lab_pin.sym} 240 1200 0 0 {name=l150 lab=p2}
C {lab_pin.sym} 280 1230 0 1 {name=l151 lab=r2d}
C {lab_pin.sym} 280 1200 0 1 {name=l152 lab=vss}
T {one fin, keeps a low state through the stage-3 foot, so it lets go as soon as the evaluate node falls} 300 1245 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 520 1200 0 0 {name=NR218 model=pmos_rvt nfin=2}
C {lab_pin.sym} 540 1230 0 1 {name=l153 lab=p2}
C {lab_pin.sym} 500 1200 0 0 {name=l154 lab=p2n}
C {lab_pin.sym} 540 1170 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 540 1200 0 1 {name=l156 lab=vdd}
T {2 fins, drives the swallow NAND of cell 2} 560 1245 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 780 1200 0 0 {name=NR219 model=nmos_rvt nfin=2}
C {lab_pin.sym} 800 1170 0 1 {name=l157 lab=p2}
C {lab_pin.sym} 760 1200 0 0 {name=l158 lab=p2n}
C {lab_pin.sym} 800 1230 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 800 1200 0 1 {name=l160 lab=vss}
T {2 fins, drives the swallow NAND of cell 2} 820 1245 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1040 1200 0 0 {name=NR11 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1060 1230 0 1 {name=l161 lab=r1x}
C {lab_pin.sym} 1020 1200 0 0 {name=l162 lab=mod1}
C {lab_pin.sym} 1060 1170 0 1 {name=l163 lab=r1u}
C {lab_pin.sym} 1060 1200 0 1 {name=l164 lab=vdd}
T {stage-1 pull-up, 2 fins, program bit of cell 1} 1080 1245 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1300 1200 0 0 {name=NR12 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1320 1230 0 1 {name=l165 lab=r1u}
C {lab_pin.sym} 1280 1200 0 0 {name=l166 lab=rclk}
C {lab_pin.sym} 1320 1170 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1320 1200 0 1 {name=l168 lab=vdd}
T {2 fins, cuts stage 1 while the clock is high} 1340 1245 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 0 1400 0 0 {name=NR13 model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 1370 0 1 {name=l169 lab=r1x}
C {lab_pin.sym} -20 1400 0 0 {name=l170 lab=mod1}
C {lab_pin.sym} 20 1430 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l172 lab=vss}
T {2 fins, stage-1 pull-down} 40 1445 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 260 1400 0 0 {name=NR16 model=pmos_rvt nfin=2}
C {lab_pin.sym} 280 1430 0 1 {name=l173 lab=r1y}
C {lab_pin.sym} 240 1400 0 0 {name=l174 lab=rclk}
C {lab_pin.sym} 280 1370 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 280 1400 0 1 {name=l176 lab=vdd}
T {2 fins, precharges the evaluate node while the clock is low} 300 1445 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 520 1400 0 0 {name=NR17 model=nmos_rvt nfin=2}
C {lab_pin.sym} 540 1370 0 1 {name=l177 lab=r1y}
C {lab_pin.sym} 500 1400 0 0 {name=l178 lab=r1x}
C {lab_pin.sym} 540 1430 0 1 {name=l179 lab=r1e}
C {lab_pin.sym} 540 1400 0 1 {name=l180 lab=vss}
T {2 fins, evaluates on the rising clock} 560 1445 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 780 1400 0 0 {name=NR18 model=nmos_rvt nfin=2}
C {lab_pin.sym} 800 1370 0 1 {name=l181 lab=r1e}
C {lab_pin.sym} 760 1400 0 0 {name=l182 lab=rclk}
C {lab_pin.sym} 800 1430 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 800 1400 0 1 {name=l184 lab=vss}
T {2 fins, clocked foot} 820 1445 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1040 1400 0 0 {name=NR19 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 1430 0 1 {name=l185 lab=r1y}
C {lab_pin.sym} 1020 1400 0 0 {name=l186 lab=p1n}
C {lab_pin.sym} 1060 1370 0 1 {name=l187 lab=r1k}
C {lab_pin.sym} 1060 1400 0 1 {name=l188 lab=vdd}
T {one fin, half of a two-gate stack, weak keeper that holds the evaluate node high against leakage} 1080 1445 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1300 1400 0 0 {name=NR110 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1320 1430 0 1 {name=l189 lab=r1k}
C {lab_pin.sym} 1280 1400 0 0 {name=l190 lab=p1n}
C {lab_pin.sym} 1320 1370 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1320 1400 0 1 {name=l192 lab=vdd}
T {one fin, other half of the weak keeper stack} 1340 1445 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 0 1600 0 0 {name=NR111 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 1570 0 1 {name=l193 lab=r1y}
C {lab_pin.sym} -20 1600 0 0 {name=l194 lab=p1n}
C {lab_pin.sym} 20 1630 0 1 {name=l195 lab=r1e}
C {lab_pin.sym} 20 1600 0 1 {name=l196 lab=vss}
T {one fin, holds the evaluate node low while the clock is high} 40 1645 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 260 1600 0 0 {name=NR112 model=pmos_rvt nfin=2}
C {lab_pin.sym} 280 1630 0 1 {name=l197 lab=p1n}
C {lab_pin.sym} 240 1600 0 0 {name=l198 lab=r1y}
C {lab_pin.sym} 280 1570 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 280 1600 0 1 {name=l200 lab=vdd}
T {2 fins, stage-3 pull-up} 300 1645 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 520 1600 0 0 {name=NR113 model=nmos_rvt nfin=2}
C {lab_pin.sym} 540 1570 0 1 {name=l201 lab=p1n}
C {lab_pin.sym} 500 1600 0 0 {name=l202 lab=rclk}
C {lab_pin.sym} 540 1630 0 1 {name=l203 lab=r1d}
C {lab_pin.sym} 540 1600 0 1 {name=l204 lab=vss}
T {2 fins, clock device on top so the state node never shares charge} 560 1645 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 780 1600 0 0 {name=NR114 model=nmos_rvt nfin=2}
C {lab_pin.sym} 800 1570 0 1 {name=l205 lab=r1d}
C {lab_pin.sym} 760 1600 0 0 {name=l206 lab=r1y}
C {lab_pin.sym} 800 1630 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 800 1600 0 1 {name=l208 lab=vss}
T {2 fins, stage-3 pull-down} 820 1645 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1040 1600 0 0 {name=NR115 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 1630 0 1 {name=l209 lab=p1n}
C {lab_pin.sym} 1020 1600 0 0 {name=l210 lab=p1}
C {lab_pin.sym} 1060 1570 0 1 {name=l211 lab=r1h}
C {lab_pin.sym} 1060 1600 0 1 {name=l212 lab=vdd}
T {one fin, weak keeper of the state while the clock is low} 1080 1645 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1300 1600 0 0 {name=NR116 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1320 1630 0 1 {name=l213 lab=r1h}
C {lab_pin.sym} 1280 1600 0 0 {name=l214 lab=rclk}
C {lab_pin.sym} 1320 1570 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1320 1600 0 1 {name=l216 lab=vdd}
T {one fin, turns the pull-up keeper off while the clock is high} 1340 1645 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 0 1800 0 0 {name=NR117 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 1770 0 1 {name=l217 lab=p1n}
C {lab_pin.sym} -20 1800 0 0 {name=l218 lab=p1}
C {lab_pin.sym} 20 1830 0 1 {name=l219 lab=r1d}
C {lab_pin.sym} 20 1800 0 1 {name=l220 lab=vss}
T {one fin, keeps a low state through the stage-3 foot, so it lets go as soon as the evaluate node falls} 40 1845 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 260 1800 0 0 {name=NR118 model=pmos_rvt nfin=2}
C {lab_pin.sym} 280 1830 0 1 {name=l221 lab=p1}
C {lab_pin.sym} 240 1800 0 0 {name=l222 lab=p1n}
C {lab_pin.sym} 280 1770 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 280 1800 0 1 {name=l224 lab=vdd}
T {2 fins, drives the swallow NAND of cell 1} 300 1845 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 520 1800 0 0 {name=NR119 model=nmos_rvt nfin=2}
C {lab_pin.sym} 540 1770 0 1 {name=l225 lab=p1}
C {lab_pin.sym} 500 1800 0 0 {name=l226 lab=p1n}
C {lab_pin.sym} 540 1830 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 540 1800 0 1 {name=l228 lab=vss}
T {2 fins, drives the swallow NAND of cell 1} 560 1845 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 780 1800 0 0 {name=NR01 model=pmos_rvt nfin=2}
C {lab_pin.sym} 800 1830 0 1 {name=l229 lab=r0x}
C {lab_pin.sym} 760 1800 0 0 {name=l230 lab=mod0}
C {lab_pin.sym} 800 1770 0 1 {name=l231 lab=r0u}
C {lab_pin.sym} 800 1800 0 1 {name=l232 lab=vdd}
T {stage-1 pull-up, 2 fins, program bit of cell 0} 820 1845 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1040 1800 0 0 {name=NR02 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1060 1830 0 1 {name=l233 lab=r0u}
C {lab_pin.sym} 1020 1800 0 0 {name=l234 lab=rclk}
C {lab_pin.sym} 1060 1770 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1060 1800 0 1 {name=l236 lab=vdd}
T {2 fins, cuts stage 1 while the clock is high} 1080 1845 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1300 1800 0 0 {name=NR03 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1320 1770 0 1 {name=l237 lab=r0x}
C {lab_pin.sym} 1280 1800 0 0 {name=l238 lab=mod0}
C {lab_pin.sym} 1320 1830 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1320 1800 0 1 {name=l240 lab=vss}
T {2 fins, stage-1 pull-down} 1340 1845 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 0 2000 0 0 {name=NR06 model=pmos_rvt nfin=2}
C {lab_pin.sym} 20 2030 0 1 {name=l241 lab=r0y}
C {lab_pin.sym} -20 2000 0 0 {name=l242 lab=rclk}
C {lab_pin.sym} 20 1970 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l244 lab=vdd}
T {2 fins, precharges the evaluate node while the clock is low} 40 2045 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 260 2000 0 0 {name=NR07 model=nmos_rvt nfin=2}
C {lab_pin.sym} 280 1970 0 1 {name=l245 lab=r0y}
C {lab_pin.sym} 240 2000 0 0 {name=l246 lab=r0x}
C {lab_pin.sym} 280 2030 0 1 {name=l247 lab=r0e}
C {lab_pin.sym} 280 2000 0 1 {name=l248 lab=vss}
T {2 fins, evaluates on the rising clock} 300 2045 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 520 2000 0 0 {name=NR08 model=nmos_rvt nfin=2}
C {lab_pin.sym} 540 1970 0 1 {name=l249 lab=r0e}
C {lab_pin.sym} 500 2000 0 0 {name=l250 lab=rclk}
C {lab_pin.sym} 540 2030 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 540 2000 0 1 {name=l252 lab=vss}
T {2 fins, clocked foot} 560 2045 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 780 2000 0 0 {name=NR09 model=pmos_rvt nfin=1}
C {lab_pin.sym} 800 2030 0 1 {name=l253 lab=r0y}
C {lab_pin.sym} 760 2000 0 0 {name=l254 lab=p0n}
C {lab_pin.sym} 800 1970 0 1 {name=l255 lab=r0k}
C {lab_pin.sym} 800 2000 0 1 {name=l256 lab=vdd}
T {one fin, half of a two-gate stack, weak keeper that holds the evaluate node high against leakage} 820 2045 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1040 2000 0 0 {name=NR010 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 2030 0 1 {name=l257 lab=r0k}
C {lab_pin.sym} 1020 2000 0 0 {name=l258 lab=p0n}
C {lab_pin.sym} 1060 1970 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 1060 2000 0 1 {name=l260 lab=vdd}
T {one fin, other half of the weak keeper stack} 1080 2045 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1300 2000 0 0 {name=NR011 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1320 1970 0 1 {name=l261 lab=r0y}
C {lab_pin.sym} 1280 2000 0 0 {name=l262 lab=p0n}
C {lab_pin.sym} 1320 2030 0 1 {name=l263 lab=r0e}
C {lab_pin.sym} 1320 2000 0 1 {name=l264 lab=vss}
T {one fin, holds the evaluate node low while the clock is high} 1340 2045 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 0 2200 0 0 {name=NR012 model=pmos_rvt nfin=2}
C {lab_pin.sym} 20 2230 0 1 {name=l265 lab=p0n}
C {lab_pin.sym} -20 2200 0 0 {name=l266 lab=r0y}
C {lab_pin.sym} 20 2170 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 20 2200 0 1 {name=l268 lab=vdd}
T {2 fins, stage-3 pull-up} 40 2245 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 260 2200 0 0 {name=NR013 model=nmos_rvt nfin=2}
C {lab_pin.sym} 280 2170 0 1 {name=l269 lab=p0n}
C {lab_pin.sym} 240 2200 0 0 {name=l270 lab=rclk}
C {lab_pin.sym} 280 2230 0 1 {name=l271 lab=r0d}
C {lab_pin.sym} 280 2200 0 1 {name=l272 lab=vss}
T {2 fins, clock device on top so the state node never shares charge} 300 2245 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 520 2200 0 0 {name=NR014 model=nmos_rvt nfin=2}
C {lab_pin.sym} 540 2170 0 1 {name=l273 lab=r0d}
C {lab_pin.sym} 500 2200 0 0 {name=l274 lab=r0y}
C {lab_pin.sym} 540 2230 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 540 2200 0 1 {name=l276 lab=vss}
T {2 fins, stage-3 pull-down} 560 2245 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 780 2200 0 0 {name=NR015 model=pmos_rvt nfin=1}
C {lab_pin.sym} 800 2230 0 1 {name=l277 lab=p0n}
C {lab_pin.sym} 760 2200 0 0 {name=l278 lab=p0}
C {lab_pin.sym} 800 2170 0 1 {name=l279 lab=r0h}
C {lab_pin.sym} 800 2200 0 1 {name=l280 lab=vdd}
T {one fin, weak keeper of the state while the clock is low} 820 2245 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1040 2200 0 0 {name=NR016 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 2230 0 1 {name=l281 lab=r0h}
C {lab_pin.sym} 1020 2200 0 0 {name=l282 lab=rclk}
C {lab_pin.sym} 1060 2170 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1060 2200 0 1 {name=l284 lab=vdd}
T {one fin, turns the pull-up keeper off while the clock is high} 1080 2245 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1300 2200 0 0 {name=NR017 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1320 2170 0 1 {name=l285 lab=p0n}
C {lab_pin.sym} 1280 2200 0 0 {name=l286 lab=p0}
C {lab_pin.sym} 1320 2230 0 1 {name=l287 lab=r0d}
C {lab_pin.sym} 1320 2200 0 1 {name=l288 lab=vss}
T {one fin, keeps a low state through the stage-3 foot, so it lets go as soon as the evaluate node falls} 1340 2245 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 0 2400 0 0 {name=NR018 model=pmos_rvt nfin=2}
C {lab_pin.sym} 20 2430 0 1 {name=l289 lab=p0}
C {lab_pin.sym} -20 2400 0 0 {name=l290 lab=p0n}
C {lab_pin.sym} 20 2370 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l292 lab=vdd}
T {2 fins, drives the swallow NAND of cell 0} 40 2445 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 260 2400 0 0 {name=NR019 model=nmos_rvt nfin=2}
C {lab_pin.sym} 280 2370 0 1 {name=l293 lab=p0}
C {lab_pin.sym} 240 2400 0 0 {name=l294 lab=p0n}
C {lab_pin.sym} 280 2430 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 280 2400 0 1 {name=l296 lab=vss}
T {2 fins, drives the swallow NAND of cell 0} 300 2445 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 520 2400 0 0 {name=NE1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 540 2430 0 1 {name=l297 lab=orn}
C {lab_pin.sym} 500 2400 0 0 {name=l298 lab=modout2}
C {lab_pin.sym} 540 2370 0 1 {name=l299 lab=eo1}
C {lab_pin.sym} 540 2400 0 1 {name=l300 lab=vdd}
T {2 fins, NOR stack, end of cycle of cell 2} 560 2445 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 780 2400 0 0 {name=NE2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 800 2430 0 1 {name=l301 lab=eo1}
C {lab_pin.sym} 760 2400 0 0 {name=l302 lab=extn}
C {lab_pin.sym} 800 2370 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 800 2400 0 1 {name=l304 lab=vdd}
T {2 fins, NOR stack, extension bit} 820 2445 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1040 2400 0 0 {name=NE3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1060 2370 0 1 {name=l305 lab=orn}
C {lab_pin.sym} 1020 2400 0 0 {name=l306 lab=modout2}
C {lab_pin.sym} 1060 2430 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1060 2400 0 1 {name=l308 lab=vss}
T {one fin, NOR pull-down} 1080 2445 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1300 2400 0 0 {name=NE4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1320 2370 0 1 {name=l309 lab=orn}
C {lab_pin.sym} 1280 2400 0 0 {name=l310 lab=extn}
C {lab_pin.sym} 1320 2430 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1320 2400 0 1 {name=l312 lab=vss}
T {one fin, NOR pull-down} 1340 2445 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 0 2600 0 0 {name=NE5 model=pmos_rvt nfin=2}
C {lab_pin.sym} 20 2630 0 1 {name=l313 lab=modin1}
C {lab_pin.sym} -20 2600 0 0 {name=l314 lab=orn}
C {lab_pin.sym} 20 2570 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 20 2600 0 1 {name=l316 lab=vdd}
T {2 fins, drives the end-of-cycle NAND of cell 1} 40 2645 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 260 2600 0 0 {name=NE6 model=nmos_rvt nfin=2}
C {lab_pin.sym} 280 2570 0 1 {name=l317 lab=modin1}
C {lab_pin.sym} 240 2600 0 0 {name=l318 lab=orn}
C {lab_pin.sym} 280 2630 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 280 2600 0 1 {name=l320 lab=vss}
T {2 fins, drives the end-of-cycle NAND of cell 1} 300 2645 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 520 2600 0 0 {name=NG1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 540 2630 0 1 {name=l321 lab=gn}
C {lab_pin.sym} 500 2600 0 0 {name=l322 lab=fout1}
C {lab_pin.sym} 540 2570 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 540 2600 0 1 {name=l324 lab=vdd}
T {2 fins, clock gate NAND} 560 2645 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 780 2600 0 0 {name=NG2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 800 2630 0 1 {name=l325 lab=gn}
C {lab_pin.sym} 760 2600 0 0 {name=l326 lab=ext}
C {lab_pin.sym} 800 2570 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 800 2600 0 1 {name=l328 lab=vdd}
T {2 fins, clock gate NAND} 820 2645 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1040 2600 0 0 {name=NG3 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1060 2570 0 1 {name=l329 lab=gn}
C {lab_pin.sym} 1020 2600 0 0 {name=l330 lab=fout1}
C {lab_pin.sym} 1060 2630 0 1 {name=l331 lab=g1}
C {lab_pin.sym} 1060 2600 0 1 {name=l332 lab=vss}
T {3 fins, clock gate NAND stack} 1080 2645 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1300 2600 0 0 {name=NG4 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1320 2570 0 1 {name=l333 lab=g1}
C {lab_pin.sym} 1280 2600 0 0 {name=l334 lab=ext}
C {lab_pin.sym} 1320 2630 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1320 2600 0 1 {name=l336 lab=vss}
T {3 fins, clock gate NAND stack} 1340 2645 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 0 2800 0 0 {name=NG5 model=pmos_rvt nfin=4}
C {lab_pin.sym} 20 2830 0 1 {name=l337 lab=clk2}
C {lab_pin.sym} -20 2800 0 0 {name=l338 lab=gn}
C {lab_pin.sym} 20 2770 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 20 2800 0 1 {name=l340 lab=vdd}
T {4 fins, drives the clock of cell 2, 27 fins of gate} 40 2845 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 260 2800 0 0 {name=NG6 model=nmos_rvt nfin=4}
C {lab_pin.sym} 280 2770 0 1 {name=l341 lab=clk2}
C {lab_pin.sym} 240 2800 0 0 {name=l342 lab=gn}
C {lab_pin.sym} 280 2830 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 280 2800 0 1 {name=l344 lab=vss}
T {4 fins, clock driver of cell 2} 300 2845 0 0 0.15 0.15 {}
C {capa.sym} 0 3100 0 0 {name=C1 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 3070 0 0 {name=l345 lab=fdivn}
C {lab_pin.sym} 0 3130 0 0 {name=l346 lab=vss}
C {capa.sym} 120 3100 0 0 {name=C2 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 3070 0 0 {name=l347 lab=modout1}
C {lab_pin.sym} 120 3130 0 0 {name=l348 lab=vss}
C {capa.sym} 240 3100 0 0 {name=C3 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 3070 0 0 {name=l349 lab=fdiv}
C {lab_pin.sym} 240 3130 0 0 {name=l350 lab=vss}
C {capa.sym} 360 3100 0 0 {name=C4 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 3070 0 0 {name=l351 lab=rclk}
C {lab_pin.sym} 360 3130 0 0 {name=l352 lab=vss}
C {capa.sym} 480 3100 0 0 {name=C5 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 3070 0 0 {name=l353 lab=r3x}
C {lab_pin.sym} 480 3130 0 0 {name=l354 lab=vss}
C {capa.sym} 600 3100 0 0 {name=C6 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 600 3070 0 0 {name=l355 lab=mod3}
C {lab_pin.sym} 600 3130 0 0 {name=l356 lab=vss}
C {capa.sym} 720 3100 0 0 {name=C7 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 3070 0 0 {name=l357 lab=r3u}
C {lab_pin.sym} 720 3130 0 0 {name=l358 lab=vss}
C {capa.sym} 840 3100 0 0 {name=C8 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 840 3070 0 0 {name=l359 lab=r3y}
C {lab_pin.sym} 840 3130 0 0 {name=l360 lab=vss}
C {capa.sym} 960 3100 0 0 {name=C9 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 960 3070 0 0 {name=l361 lab=r3e}
C {lab_pin.sym} 960 3130 0 0 {name=l362 lab=vss}
C {capa.sym} 1080 3100 0 0 {name=C10 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1080 3070 0 0 {name=l363 lab=extn}
C {lab_pin.sym} 1080 3130 0 0 {name=l364 lab=vss}
C {capa.sym} 0 3240 0 0 {name=C11 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 3210 0 0 {name=l365 lab=r3k}
C {lab_pin.sym} 0 3270 0 0 {name=l366 lab=vss}
C {capa.sym} 120 3240 0 0 {name=C12 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 3210 0 0 {name=l367 lab=r3d}
C {lab_pin.sym} 120 3270 0 0 {name=l368 lab=vss}
C {capa.sym} 240 3240 0 0 {name=C13 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 3210 0 0 {name=l369 lab=ext}
C {lab_pin.sym} 240 3270 0 0 {name=l370 lab=vss}
C {capa.sym} 360 3240 0 0 {name=C14 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 3210 0 0 {name=l371 lab=r3h}
C {lab_pin.sym} 360 3270 0 0 {name=l372 lab=vss}
C {capa.sym} 480 3240 0 0 {name=C15 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 3210 0 0 {name=l373 lab=r2x}
C {lab_pin.sym} 480 3270 0 0 {name=l374 lab=vss}
C {capa.sym} 600 3240 0 0 {name=C16 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 600 3210 0 0 {name=l375 lab=mod2}
C {lab_pin.sym} 600 3270 0 0 {name=l376 lab=vss}
C {capa.sym} 720 3240 0 0 {name=C17 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 3210 0 0 {name=l377 lab=r2u}
C {lab_pin.sym} 720 3270 0 0 {name=l378 lab=vss}
C {capa.sym} 840 3240 0 0 {name=C18 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 840 3210 0 0 {name=l379 lab=r2y}
C {lab_pin.sym} 840 3270 0 0 {name=l380 lab=vss}
C {capa.sym} 960 3240 0 0 {name=C19 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 960 3210 0 0 {name=l381 lab=r2e}
C {lab_pin.sym} 960 3270 0 0 {name=l382 lab=vss}
C {capa.sym} 1080 3240 0 0 {name=C20 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1080 3210 0 0 {name=l383 lab=p2n}
C {lab_pin.sym} 1080 3270 0 0 {name=l384 lab=vss}
C {capa.sym} 0 3380 0 0 {name=C21 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 3350 0 0 {name=l385 lab=r2k}
C {lab_pin.sym} 0 3410 0 0 {name=l386 lab=vss}
C {capa.sym} 120 3380 0 0 {name=C22 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 3350 0 0 {name=l387 lab=r2d}
C {lab_pin.sym} 120 3410 0 0 {name=l388 lab=vss}
C {capa.sym} 240 3380 0 0 {name=C23 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 3350 0 0 {name=l389 lab=p2}
C {lab_pin.sym} 240 3410 0 0 {name=l390 lab=vss}
C {capa.sym} 360 3380 0 0 {name=C24 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 3350 0 0 {name=l391 lab=r2h}
C {lab_pin.sym} 360 3410 0 0 {name=l392 lab=vss}
C {capa.sym} 480 3380 0 0 {name=C25 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 3350 0 0 {name=l393 lab=r1x}
C {lab_pin.sym} 480 3410 0 0 {name=l394 lab=vss}
C {capa.sym} 600 3380 0 0 {name=C26 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 600 3350 0 0 {name=l395 lab=mod1}
C {lab_pin.sym} 600 3410 0 0 {name=l396 lab=vss}
C {capa.sym} 720 3380 0 0 {name=C27 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 3350 0 0 {name=l397 lab=r1u}
C {lab_pin.sym} 720 3410 0 0 {name=l398 lab=vss}
C {capa.sym} 840 3380 0 0 {name=C28 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 840 3350 0 0 {name=l399 lab=r1y}
C {lab_pin.sym} 840 3410 0 0 {name=l400 lab=vss}
C {capa.sym} 960 3380 0 0 {name=C29 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 960 3350 0 0 {name=l401 lab=r1e}
C {lab_pin.sym} 960 3410 0 0 {name=l402 lab=vss}
C {capa.sym} 1080 3380 0 0 {name=C30 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1080 3350 0 0 {name=l403 lab=p1n}
C {lab_pin.sym} 1080 3410 0 0 {name=l404 lab=vss}
C {capa.sym} 0 3520 0 0 {name=C31 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 3490 0 0 {name=l405 lab=r1k}
C {lab_pin.sym} 0 3550 0 0 {name=l406 lab=vss}
C {capa.sym} 120 3520 0 0 {name=C32 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 3490 0 0 {name=l407 lab=r1d}
C {lab_pin.sym} 120 3550 0 0 {name=l408 lab=vss}
C {capa.sym} 240 3520 0 0 {name=C33 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 3490 0 0 {name=l409 lab=p1}
C {lab_pin.sym} 240 3550 0 0 {name=l410 lab=vss}
C {capa.sym} 360 3520 0 0 {name=C34 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 3490 0 0 {name=l411 lab=r1h}
C {lab_pin.sym} 360 3550 0 0 {name=l412 lab=vss}
C {capa.sym} 480 3520 0 0 {name=C35 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 3490 0 0 {name=l413 lab=r0x}
C {lab_pin.sym} 480 3550 0 0 {name=l414 lab=vss}
C {capa.sym} 600 3520 0 0 {name=C36 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 600 3490 0 0 {name=l415 lab=mod0}
C {lab_pin.sym} 600 3550 0 0 {name=l416 lab=vss}
C {capa.sym} 720 3520 0 0 {name=C37 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 3490 0 0 {name=l417 lab=r0u}
C {lab_pin.sym} 720 3550 0 0 {name=l418 lab=vss}
C {capa.sym} 840 3520 0 0 {name=C38 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 840 3490 0 0 {name=l419 lab=r0y}
C {lab_pin.sym} 840 3550 0 0 {name=l420 lab=vss}
C {capa.sym} 960 3520 0 0 {name=C39 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 960 3490 0 0 {name=l421 lab=r0e}
C {lab_pin.sym} 960 3550 0 0 {name=l422 lab=vss}
C {capa.sym} 1080 3520 0 0 {name=C40 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1080 3490 0 0 {name=l423 lab=p0n}
C {lab_pin.sym} 1080 3550 0 0 {name=l424 lab=vss}
C {capa.sym} 0 3660 0 0 {name=C41 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 3630 0 0 {name=l425 lab=r0k}
C {lab_pin.sym} 0 3690 0 0 {name=l426 lab=vss}
C {capa.sym} 120 3660 0 0 {name=C42 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 3630 0 0 {name=l427 lab=r0d}
C {lab_pin.sym} 120 3690 0 0 {name=l428 lab=vss}
C {capa.sym} 240 3660 0 0 {name=C43 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 3630 0 0 {name=l429 lab=p0}
C {lab_pin.sym} 240 3690 0 0 {name=l430 lab=vss}
C {capa.sym} 360 3660 0 0 {name=C44 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 3630 0 0 {name=l431 lab=r0h}
C {lab_pin.sym} 360 3690 0 0 {name=l432 lab=vss}
C {capa.sym} 480 3660 0 0 {name=C45 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 3630 0 0 {name=l433 lab=orn}
C {lab_pin.sym} 480 3690 0 0 {name=l434 lab=vss}
C {capa.sym} 600 3660 0 0 {name=C46 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 600 3630 0 0 {name=l435 lab=modout2}
C {lab_pin.sym} 600 3690 0 0 {name=l436 lab=vss}
C {capa.sym} 720 3660 0 0 {name=C47 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 3630 0 0 {name=l437 lab=eo1}
C {lab_pin.sym} 720 3690 0 0 {name=l438 lab=vss}
C {capa.sym} 840 3660 0 0 {name=C48 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 840 3630 0 0 {name=l439 lab=modin1}
C {lab_pin.sym} 840 3690 0 0 {name=l440 lab=vss}
C {capa.sym} 960 3660 0 0 {name=C49 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 960 3630 0 0 {name=l441 lab=gn}
C {lab_pin.sym} 960 3690 0 0 {name=l442 lab=vss}
C {capa.sym} 1080 3660 0 0 {name=C50 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1080 3630 0 0 {name=l443 lab=fout1}
C {lab_pin.sym} 1080 3690 0 0 {name=l444 lab=vss}
C {capa.sym} 0 3800 0 0 {name=C51 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 3770 0 0 {name=l445 lab=g1}
C {lab_pin.sym} 0 3830 0 0 {name=l446 lab=vss}
C {capa.sym} 120 3800 0 0 {name=C52 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 3770 0 0 {name=l447 lab=clk2}
C {lab_pin.sym} 120 3830 0 0 {name=l448 lab=vss}
