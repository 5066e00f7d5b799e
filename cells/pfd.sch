v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=fdiv}
C {opin.sym} -400 -520 0 0 {name=p3 lab=up}
C {opin.sym} -400 -480 0 0 {name=p4 lab=upb}
C {opin.sym} -400 -440 0 0 {name=p5 lab=dn}
C {opin.sym} -400 -400 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vss}
C {devices/asap7_pfet.sym} 0 0 0 0 {name=NU1 model=pmos_slvt nfin=2}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ref_top}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=reset}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins, blocks precharge while reset is high} 40 40 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 320 0 0 0 {name=NU2 model=pmos_slvt nfin=2}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=ref_armed}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 340 -30 0 0 {name=l7 lab=ref_top}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {2 fins, precharges the armed node while the clock is low} 360 40 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 640 0 0 0 {name=NU3 model=nmos_slvt nfin=4}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=ref_armed}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=reset}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {4 fins slvt, clears the armed node quickly on reset} 680 40 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 960 0 0 0 {name=NU4 model=pmos_slvt nfin=8}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=ref_latch_n}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=ref_armed}
C {lab_pin.sym} 980 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {8 fins slvt, sets the state node quickly on reset} 1000 40 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1280 0 0 0 {name=NU5 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=ref_latch_n}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=ref_foot}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {4 fins, evaluates on the rising clock edge} 1320 40 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1600 0 0 0 {name=NU6 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=ref_foot}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=ref_armed}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {4 fins, evaluates only while armed} 1640 40 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 0 260 0 0 {name=NU13 model=pmos_slvt nfin=1}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=ref_latch_n}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=ref_latch}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vdd}
T {1 fin, weak keeper for the idle state node} 40 300 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 320 260 0 0 {name=NU7 model=pmos_slvt nfin=4}
C {lab_pin.sym} 340 290 0 0 {name=l29 lab=ref_latch}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=ref_latch_n}
C {lab_pin.sym} 340 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 340 260 0 0 {name=l32 lab=vdd}
T {4 fins slvt, drives the NAND and the complement} 360 300 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 640 260 0 0 {name=NU8 model=nmos_slvt nfin=4}
C {lab_pin.sym} 660 230 0 0 {name=l33 lab=ref_latch}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=ref_latch_n}
C {lab_pin.sym} 660 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 660 260 0 0 {name=l36 lab=vss}
T {4 fins slvt, drives the NAND and the complement} 680 300 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 960 260 0 0 {name=NU9 model=pmos_slvt nfin=6}
C {lab_pin.sym} 980 290 0 0 {name=l37 lab=upb}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=ref_latch}
C {lab_pin.sym} 980 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 980 260 0 0 {name=l40 lab=vdd}
T {6 fins, drives a 16-fin switch gate} 1000 300 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1280 260 0 0 {name=NU10 model=nmos_slvt nfin=6}
C {lab_pin.sym} 1300 230 0 0 {name=l41 lab=upb}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=ref_latch}
C {lab_pin.sym} 1300 290 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1300 260 0 0 {name=l44 lab=vss}
T {6 fins, drives a 16-fin switch gate} 1320 300 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 1600 260 0 0 {name=NU11 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1620 290 0 0 {name=l45 lab=up}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=ref_latch_n}
C {lab_pin.sym} 1620 230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1620 260 0 0 {name=l48 lab=vdd}
T {8 fins slvt, drives a 16-fin switch gate one stage after the state node} 1640 300 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 0 520 0 0 {name=NU12 model=nmos_slvt nfin=8}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=up}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=ref_latch_n}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vss}
T {8 fins slvt, drives a 16-fin switch gate one stage after the state node} 40 560 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 320 520 0 0 {name=ND1 model=pmos_slvt nfin=2}
C {lab_pin.sym} 340 550 0 0 {name=l53 lab=div_top}
C {lab_pin.sym} 300 520 0 0 {name=l54 lab=reset}
C {lab_pin.sym} 340 490 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 340 520 0 0 {name=l56 lab=vdd}
T {2 fins, blocks precharge while reset is high} 360 560 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 640 520 0 0 {name=ND2 model=pmos_slvt nfin=2}
C {lab_pin.sym} 660 550 0 0 {name=l57 lab=div_armed}
C {lab_pin.sym} 620 520 0 0 {name=l58 lab=fdiv}
C {lab_pin.sym} 660 490 0 0 {name=l59 lab=div_top}
C {lab_pin.sym} 660 520 0 0 {name=l60 lab=vdd}
T {2 fins, precharges the armed node while the clock is low} 680 560 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 960 520 0 0 {name=ND3 model=nmos_slvt nfin=4}
C {lab_pin.sym} 980 490 0 0 {name=l61 lab=div_armed}
C {lab_pin.sym} 940 520 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 980 550 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 980 520 0 0 {name=l64 lab=vss}
T {4 fins slvt, clears the armed node quickly on reset} 1000 560 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 1280 520 0 0 {name=ND4 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1300 550 0 0 {name=l65 lab=div_latch_n}
C {lab_pin.sym} 1260 520 0 0 {name=l66 lab=div_armed}
C {lab_pin.sym} 1300 490 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1300 520 0 0 {name=l68 lab=vdd}
T {8 fins slvt, sets the state node quickly on reset} 1320 560 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1600 520 0 0 {name=ND5 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1620 490 0 0 {name=l69 lab=div_latch_n}
C {lab_pin.sym} 1580 520 0 0 {name=l70 lab=fdiv}
C {lab_pin.sym} 1620 550 0 0 {name=l71 lab=div_foot}
C {lab_pin.sym} 1620 520 0 0 {name=l72 lab=vss}
T {4 fins, evaluates on the rising clock edge} 1640 560 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 0 780 0 0 {name=ND6 model=nmos_slvt nfin=4}
C {lab_pin.sym} 20 750 0 0 {name=l73 lab=div_foot}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=div_armed}
C {lab_pin.sym} 20 810 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vss}
T {4 fins, evaluates only while armed} 40 820 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 320 780 0 0 {name=ND13 model=pmos_slvt nfin=1}
C {lab_pin.sym} 340 810 0 0 {name=l77 lab=div_latch_n}
C {lab_pin.sym} 300 780 0 0 {name=l78 lab=div_latch}
C {lab_pin.sym} 340 750 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 340 780 0 0 {name=l80 lab=vdd}
T {1 fin, weak keeper for the idle state node} 360 820 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 640 780 0 0 {name=ND7 model=pmos_slvt nfin=4}
C {lab_pin.sym} 660 810 0 0 {name=l81 lab=div_latch}
C {lab_pin.sym} 620 780 0 0 {name=l82 lab=div_latch_n}
C {lab_pin.sym} 660 750 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 660 780 0 0 {name=l84 lab=vdd}
T {4 fins slvt, drives the NAND and the complement} 680 820 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 960 780 0 0 {name=ND8 model=nmos_slvt nfin=4}
C {lab_pin.sym} 980 750 0 0 {name=l85 lab=div_latch}
C {lab_pin.sym} 940 780 0 0 {name=l86 lab=div_latch_n}
C {lab_pin.sym} 980 810 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 980 780 0 0 {name=l88 lab=vss}
T {4 fins slvt, drives the NAND and the complement} 1000 820 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 1280 780 0 0 {name=ND9 model=pmos_slvt nfin=6}
C {lab_pin.sym} 1300 810 0 0 {name=l89 lab=dnb}
C {lab_pin.sym} 1260 780 0 0 {name=l90 lab=div_latch}
C {lab_pin.sym} 1300 750 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1300 780 0 0 {name=l92 lab=vdd}
T {6 fins, drives a 16-fin switch gate} 1320 820 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1600 780 0 0 {name=ND10 model=nmos_slvt nfin=6}
C {lab_pin.sym} 1620 750 0 0 {name=l93 lab=dnb}
C {lab_pin.sym} 1580 780 0 0 {name=l94 lab=div_latch}
C {lab_pin.sym} 1620 810 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1620 780 0 0 {name=l96 lab=vss}
T {6 fins, drives a 16-fin switch gate} 1640 820 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 0 1040 0 0 {name=ND11 model=pmos_slvt nfin=8}
C {lab_pin.sym} 20 1070 0 0 {name=l97 lab=dn}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=div_latch_n}
C {lab_pin.sym} 20 1010 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l100 lab=vdd}
T {8 fins slvt, drives a 16-fin switch gate one stage after the state node} 40 1080 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 320 1040 0 0 {name=ND12 model=nmos_slvt nfin=8}
C {lab_pin.sym} 340 1010 0 0 {name=l101 lab=dn}
C {lab_pin.sym} 300 1040 0 0 {name=l102 lab=div_latch_n}
C {lab_pin.sym} 340 1070 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 340 1040 0 0 {name=l104 lab=vss}
T {8 fins slvt, drives a 16-fin switch gate one stage after the state node} 360 1080 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 640 1040 0 0 {name=NR1 model=pmos_slvt nfin=2}
C {lab_pin.sym} 660 1070 0 0 {name=l105 lab=both_n}
C {lab_pin.sym} 620 1040 0 0 {name=l106 lab=ref_latch}
C {lab_pin.sym} 660 1010 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 660 1040 0 0 {name=l108 lab=vdd}
T {2 fins, reset NAND} 680 1080 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 960 1040 0 0 {name=NR2 model=pmos_slvt nfin=2}
C {lab_pin.sym} 980 1070 0 0 {name=l109 lab=both_n}
C {lab_pin.sym} 940 1040 0 0 {name=l110 lab=div_latch}
C {lab_pin.sym} 980 1010 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 980 1040 0 0 {name=l112 lab=vdd}
T {2 fins, reset NAND} 1000 1080 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1280 1040 0 0 {name=NR3 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1300 1010 0 0 {name=l113 lab=both_n}
C {lab_pin.sym} 1260 1040 0 0 {name=l114 lab=ref_latch}
C {lab_pin.sym} 1300 1070 0 0 {name=l115 lab=nand_mid}
C {lab_pin.sym} 1300 1040 0 0 {name=l116 lab=vss}
T {1 fin, ref on top in one half of the symmetric NAND} 1320 1080 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1600 1040 0 0 {name=NR4 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1620 1010 0 0 {name=l117 lab=nand_mid}
C {lab_pin.sym} 1580 1040 0 0 {name=l118 lab=div_latch}
C {lab_pin.sym} 1620 1070 0 0 {name=l119 lab=nand_foot}
C {lab_pin.sym} 1620 1040 0 0 {name=l120 lab=vss}
T {1 fin, fdiv below in that half} 1640 1080 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 0 1300 0 0 {name=NR8 model=nmos_slvt nfin=1}
C {lab_pin.sym} 20 1270 0 0 {name=l121 lab=both_n}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=div_latch}
C {lab_pin.sym} 20 1330 0 0 {name=l123 lab=nand_swap}
C {lab_pin.sym} 20 1300 0 0 {name=l124 lab=vss}
T {1 fin, fdiv on top in the other half, so the reset does not depend on which edge came last} 40 1340 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 320 1300 0 0 {name=NR9 model=nmos_slvt nfin=1}
C {lab_pin.sym} 340 1270 0 0 {name=l125 lab=nand_swap}
C {lab_pin.sym} 300 1300 0 0 {name=l126 lab=ref_latch}
C {lab_pin.sym} 340 1330 0 0 {name=l127 lab=nand_foot}
C {lab_pin.sym} 340 1300 0 0 {name=l128 lab=vss}
T {1 fin, ref below in that half} 360 1340 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 640 1300 0 0 {name=NR7 model=nmos_slvt nfin=11}
C {lab_pin.sym} 660 1270 0 0 {name=l129 lab=nand_foot}
C {lab_pin.sym} 620 1300 0 0 {name=l130 lab=starve_bias}
C {lab_pin.sym} 660 1330 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 660 1300 0 0 {name=l132 lab=vss}
T {11 fins, starves the NAND, sets a reset delay that holds over the corners} 680 1340 0 0 0.2 0.2 {}
C {res.sym} 960 1300 0 0 {name=R1 value="\{504k*rscale\}" m=1}
C {lab_pin.sym} 960 1270 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 960 1330 0 0 {name=l134 lab=starve_bias}
T {upper leg, starve bias at 0.28 vdd where the delay spread over the corners is least} 1000 1340 0 0 0.2 0.2 {}
C {res.sym} 1280 1300 0 0 {name=R2 value="\{196k*rscale\}" m=1}
C {lab_pin.sym} 1280 1270 0 0 {name=l135 lab=starve_bias}
C {lab_pin.sym} 1280 1330 0 0 {name=l136 lab=vss}
T {lower leg of the starve divider} 1320 1340 0 0 0.2 0.2 {}
C {capa.sym} 1600 1300 0 0 {name=C2 value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 1600 1270 0 0 {name=l137 lab=starve_bias}
C {lab_pin.sym} 1600 1330 0 0 {name=l138 lab=vss}
T {holds the starve bias against gate kickback} 1640 1340 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 0 1560 0 0 {name=NR5 model=pmos_slvt nfin=6}
C {lab_pin.sym} 20 1590 0 0 {name=l139 lab=reset}
C {lab_pin.sym} -20 1560 0 0 {name=l140 lab=both_n}
C {lab_pin.sym} 20 1530 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 20 1560 0 0 {name=l142 lab=vdd}
T {6 fins slvt, drives both flip-flop resets} 40 1600 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 320 1560 0 0 {name=NR6 model=nmos_slvt nfin=2}
C {lab_pin.sym} 340 1530 0 0 {name=l143 lab=reset}
C {lab_pin.sym} 300 1560 0 0 {name=l144 lab=both_n}
C {lab_pin.sym} 340 1590 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 340 1560 0 0 {name=l146 lab=vss}
T {2 fins, releases the resets} 360 1600 0 0 0.2 0.2 {}
C {capa.sym} 0 1920 0 0 {name=CW1 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 1890 0 0 {name=l147 lab=ref_top}
C {lab_pin.sym} 0 1950 0 0 {name=l148 lab=vss}
C {capa.sym} 120 1920 0 0 {name=CW2 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 1890 0 0 {name=l149 lab=reset}
C {lab_pin.sym} 120 1950 0 0 {name=l150 lab=vss}
C {capa.sym} 240 1920 0 0 {name=CW3 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 1890 0 0 {name=l151 lab=ref_armed}
C {lab_pin.sym} 240 1950 0 0 {name=l152 lab=vss}
C {capa.sym} 360 1920 0 0 {name=CW4 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 1890 0 0 {name=l153 lab=ref}
C {lab_pin.sym} 360 1950 0 0 {name=l154 lab=vss}
C {capa.sym} 480 1920 0 0 {name=CW5 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 1890 0 0 {name=l155 lab=ref_latch_n}
C {lab_pin.sym} 480 1950 0 0 {name=l156 lab=vss}
C {capa.sym} 600 1920 0 0 {name=CW6 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 600 1890 0 0 {name=l157 lab=ref_foot}
C {lab_pin.sym} 600 1950 0 0 {name=l158 lab=vss}
C {capa.sym} 720 1920 0 0 {name=CW7 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 1890 0 0 {name=l159 lab=ref_latch}
C {lab_pin.sym} 720 1950 0 0 {name=l160 lab=vss}
C {capa.sym} 840 1920 0 0 {name=CW8 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 840 1890 0 0 {name=l161 lab=upb}
C {lab_pin.sym} 840 1950 0 0 {name=l162 lab=vss}
C {capa.sym} 960 1920 0 0 {name=CW9 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 960 1890 0 0 {name=l163 lab=up}
C {lab_pin.sym} 960 1950 0 0 {name=l164 lab=vss}
C {capa.sym} 1080 1920 0 0 {name=CW10 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1080 1890 0 0 {name=l165 lab=div_top}
C {lab_pin.sym} 1080 1950 0 0 {name=l166 lab=vss}
C {capa.sym} 0 2060 0 0 {name=CW11 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 2030 0 0 {name=l167 lab=div_armed}
C {lab_pin.sym} 0 2090 0 0 {name=l168 lab=vss}
C {capa.sym} 120 2060 0 0 {name=CW12 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 2030 0 0 {name=l169 lab=fdiv}
C {lab_pin.sym} 120 2090 0 0 {name=l170 lab=vss}
C {capa.sym} 240 2060 0 0 {name=CW13 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 2030 0 0 {name=l171 lab=div_latch_n}
C {lab_pin.sym} 240 2090 0 0 {name=l172 lab=vss}
C {capa.sym} 360 2060 0 0 {name=CW14 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 2030 0 0 {name=l173 lab=div_foot}
C {lab_pin.sym} 360 2090 0 0 {name=l174 lab=vss}
C {capa.sym} 480 2060 0 0 {name=CW15 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 2030 0 0 {name=l175 lab=div_latch}
C {lab_pin.sym} 480 2090 0 0 {name=l176 lab=vss}
C {capa.sym} 600 2060 0 0 {name=CW16 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 600 2030 0 0 {name=l177 lab=dnb}
C {lab_pin.sym} 600 2090 0 0 {name=l178 lab=vss}
C {capa.sym} 720 2060 0 0 {name=CW17 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 2030 0 0 {name=l179 lab=dn}
C {lab_pin.sym} 720 2090 0 0 {name=l180 lab=vss}
C {capa.sym} 840 2060 0 0 {name=CW18 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 840 2030 0 0 {name=l181 lab=both_n}
C {lab_pin.sym} 840 2090 0 0 {name=l182 lab=vss}
C {capa.sym} 960 2060 0 0 {name=CW19 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 960 2030 0 0 {name=l183 lab=nand_mid}
C {lab_pin.sym} 960 2090 0 0 {name=l184 lab=vss}
C {capa.sym} 1080 2060 0 0 {name=CW20 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1080 2030 0 0 {name=l185 lab=nand_foot}
C {lab_pin.sym} 1080 2090 0 0 {name=l186 lab=vss}
C {capa.sym} 0 2200 0 0 {name=CW21 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l187 lab=nand_swap}
C {lab_pin.sym} 0 2230 0 0 {name=l188 lab=vss}
C {capa.sym} 120 2200 0 0 {name=CW22 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 2170 0 0 {name=l189 lab=starve_bias}
C {lab_pin.sym} 120 2230 0 0 {name=l190 lab=vss}
