v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=hold}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=trim4}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=trim3}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=trim2}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=trim1}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=trim0}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=ibias}
C {opin.sym} -400 -160 0 0 {name=p12 lab=vcp}
C {iopin.sym} -400 -120 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p14 lab=vss}
C {devices/asap7_nfet.sym} 0 0 0 0 {name=NB1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ibias_mid}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {4 fins, takes ibias as four quarter units} 40 40 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 320 0 0 0 {name=NB2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=ibias_mid}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {4 fins, second gate of the long input diode} 360 40 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 640 0 0 0 {name=NDfixed1 model=nmos_lvt nfin=10}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=source_gate}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=fixed_top}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {10 fins, always on, matches the trim switches} 680 40 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 960 0 0 0 {name=NDfixed2 model=nmos_lvt nfin=10}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=fixed_top}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=fixed_mid}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {10 fins, 10 quarter units of the DAC} 1000 40 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1280 0 0 0 {name=NDfixed3 model=nmos_lvt nfin=10}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=fixed_mid}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {second gate of the DAC unit} 1320 40 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1600 0 0 0 {name=NDbit01 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=source_gate}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=trim0}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=bit0_top}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {1 fin, switch of trim weight 1} 1640 40 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 0 260 0 0 {name=NDbit02 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=bit0_top}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=bit0_mid}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {1 fin, one quarter unit of the DAC} 40 300 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 320 260 0 0 {name=NDbit03 model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 230 0 0 {name=l29 lab=bit0_mid}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 340 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 340 260 0 0 {name=l32 lab=vss}
T {second gate of the DAC unit} 360 300 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 640 260 0 0 {name=NDbit11 model=nmos_lvt nfin=2}
C {lab_pin.sym} 660 230 0 0 {name=l33 lab=source_gate}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=trim1}
C {lab_pin.sym} 660 290 0 0 {name=l35 lab=bit1_top}
C {lab_pin.sym} 660 260 0 0 {name=l36 lab=vss}
T {2 fins, switch of trim weight 2} 680 300 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 960 260 0 0 {name=NDbit12 model=nmos_lvt nfin=2}
C {lab_pin.sym} 980 230 0 0 {name=l37 lab=bit1_top}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 980 290 0 0 {name=l39 lab=bit1_mid}
C {lab_pin.sym} 980 260 0 0 {name=l40 lab=vss}
T {2 fins, 2 quarter units of the DAC} 1000 300 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1280 260 0 0 {name=NDbit13 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1300 230 0 0 {name=l41 lab=bit1_mid}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 1300 290 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1300 260 0 0 {name=l44 lab=vss}
T {second gate of the DAC unit} 1320 300 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1600 260 0 0 {name=NDbit21 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1620 230 0 0 {name=l45 lab=source_gate}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=trim2}
C {lab_pin.sym} 1620 290 0 0 {name=l47 lab=bit2_top}
C {lab_pin.sym} 1620 260 0 0 {name=l48 lab=vss}
T {4 fins, switch of trim weight 4} 1640 300 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 0 520 0 0 {name=NDbit22 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=bit2_top}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=bit2_mid}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vss}
T {4 fins, 4 quarter units of the DAC} 40 560 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 320 520 0 0 {name=NDbit23 model=nmos_lvt nfin=4}
C {lab_pin.sym} 340 490 0 0 {name=l53 lab=bit2_mid}
C {lab_pin.sym} 300 520 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 340 550 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 340 520 0 0 {name=l56 lab=vss}
T {second gate of the DAC unit} 360 560 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 640 520 0 0 {name=NDbit31 model=nmos_lvt nfin=8}
C {lab_pin.sym} 660 490 0 0 {name=l57 lab=source_gate}
C {lab_pin.sym} 620 520 0 0 {name=l58 lab=trim3}
C {lab_pin.sym} 660 550 0 0 {name=l59 lab=bit3_top}
C {lab_pin.sym} 660 520 0 0 {name=l60 lab=vss}
T {8 fins, switch of trim weight 8} 680 560 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 960 520 0 0 {name=NDbit32 model=nmos_lvt nfin=8}
C {lab_pin.sym} 980 490 0 0 {name=l61 lab=bit3_top}
C {lab_pin.sym} 940 520 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 980 550 0 0 {name=l63 lab=bit3_mid}
C {lab_pin.sym} 980 520 0 0 {name=l64 lab=vss}
T {8 fins, 8 quarter units of the DAC} 1000 560 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1280 520 0 0 {name=NDbit33 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1300 490 0 0 {name=l65 lab=bit3_mid}
C {lab_pin.sym} 1260 520 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 1300 550 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1300 520 0 0 {name=l68 lab=vss}
T {second gate of the DAC unit} 1320 560 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1600 520 0 0 {name=NDbit41 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1620 490 0 0 {name=l69 lab=source_gate}
C {lab_pin.sym} 1580 520 0 0 {name=l70 lab=trim4}
C {lab_pin.sym} 1620 550 0 0 {name=l71 lab=bit4_top}
C {lab_pin.sym} 1620 520 0 0 {name=l72 lab=vss}
T {16 fins, switch of trim weight 16} 1640 560 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 0 780 0 0 {name=NDbit42 model=nmos_lvt nfin=16}
C {lab_pin.sym} 20 750 0 0 {name=l73 lab=bit4_top}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=ibias}
C {lab_pin.sym} 20 810 0 0 {name=l75 lab=bit4_mid}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vss}
T {16 fins, 16 quarter units of the DAC} 40 820 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 320 780 0 0 {name=NDbit43 model=nmos_lvt nfin=16}
C {lab_pin.sym} 340 750 0 0 {name=l77 lab=bit4_mid}
C {lab_pin.sym} 300 780 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 340 810 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 340 780 0 0 {name=l80 lab=vss}
T {second gate of the DAC unit} 360 820 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 640 780 0 0 {name=NP1 model=pmos_lvt nfin=8}
C {lab_pin.sym} 660 810 0 0 {name=l81 lab=diode_mid}
C {lab_pin.sym} 620 780 0 0 {name=l82 lab=source_gate}
C {lab_pin.sym} 660 750 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 660 780 0 0 {name=l84 lab=vdd}
T {8 fins, DAC diode, a quarter of the up source} 680 820 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 960 780 0 0 {name=NP2 model=pmos_lvt nfin=8}
C {lab_pin.sym} 980 810 0 0 {name=l85 lab=source_gate}
C {lab_pin.sym} 940 780 0 0 {name=l86 lab=source_gate}
C {lab_pin.sym} 980 750 0 0 {name=l87 lab=diode_mid}
C {lab_pin.sym} 980 780 0 0 {name=l88 lab=vdd}
T {second gate of the DAC diode} 1000 820 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 1280 780 0 0 {name=NP3 model=pmos_lvt nfin=32}
C {lab_pin.sym} 1300 810 0 0 {name=l89 lab=up_mid}
C {lab_pin.sym} 1260 780 0 0 {name=l90 lab=up_gate}
C {lab_pin.sym} 1300 750 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1300 780 0 0 {name=l92 lab=vdd}
T {32 fins, up source, four times the DAC diode} 1320 820 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 1600 780 0 0 {name=NP4 model=pmos_lvt nfin=32}
C {lab_pin.sym} 1620 810 0 0 {name=l93 lab=up_node}
C {lab_pin.sym} 1580 780 0 0 {name=l94 lab=up_gate}
C {lab_pin.sym} 1620 750 0 0 {name=l95 lab=up_mid}
C {lab_pin.sym} 1620 780 0 0 {name=l96 lab=vdd}
T {second gate of the up source} 1640 820 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 0 1040 0 0 {name=NP5 model=pmos_lvt nfin=16}
C {lab_pin.sym} 20 1070 0 0 {name=l97 lab=vcp}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=upb}
C {lab_pin.sym} 20 1010 0 0 {name=l99 lab=up_node}
C {lab_pin.sym} 20 1040 0 0 {name=l100 lab=vdd}
T {16 fins, up steering switch, small drop at 148 uA} 40 1080 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 320 1040 0 0 {name=NP6 model=pmos_lvt nfin=16}
C {lab_pin.sym} 340 1070 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 300 1040 0 0 {name=l102 lab=up}
C {lab_pin.sym} 340 1010 0 0 {name=l103 lab=up_node}
C {lab_pin.sym} 340 1040 0 0 {name=l104 lab=vdd}
T {16 fins, dumps the up current while idle} 360 1080 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 640 1040 0 0 {name=NN1 model=nmos_lvt nfin=32}
C {lab_pin.sym} 660 1010 0 0 {name=l105 lab=vcp}
C {lab_pin.sym} 620 1040 0 0 {name=l106 lab=dn}
C {lab_pin.sym} 660 1070 0 0 {name=l107 lab=down_node}
C {lab_pin.sym} 660 1040 0 0 {name=l108 lab=vss}
T {32 fins, down steering switch, 34 mV drop at 125 uA} 680 1080 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 960 1040 0 0 {name=NN2 model=nmos_lvt nfin=32}
C {lab_pin.sym} 980 1010 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 940 1040 0 0 {name=l110 lab=dnb}
C {lab_pin.sym} 980 1070 0 0 {name=l111 lab=down_node}
C {lab_pin.sym} 980 1040 0 0 {name=l112 lab=vss}
T {32 fins like NN1, feeds the down sink while idle} 1000 1080 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1280 1040 0 0 {name=NN3 model=nmos_lvt nfin=48}
C {lab_pin.sym} 1300 1010 0 0 {name=l113 lab=down_node}
C {lab_pin.sym} 1260 1040 0 0 {name=l114 lab=sink_gate}
C {lab_pin.sym} 1300 1070 0 0 {name=l115 lab=down_mid}
C {lab_pin.sym} 1300 1040 0 0 {name=l116 lab=vss}
T {48 fins, down sink, four times the replica} 1320 1080 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1600 1040 0 0 {name=NN4 model=nmos_lvt nfin=48}
C {lab_pin.sym} 1620 1010 0 0 {name=l117 lab=down_mid}
C {lab_pin.sym} 1580 1040 0 0 {name=l118 lab=sink_gate}
C {lab_pin.sym} 1620 1070 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1620 1040 0 0 {name=l120 lab=vss}
T {second gate of the down sink} 1640 1080 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 0 1300 0 0 {name=NQ1 model=pmos_lvt nfin=8}
C {lab_pin.sym} 20 1330 0 0 {name=l121 lab=replica_up_mid}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=source_gate}
C {lab_pin.sym} 20 1270 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=l124 lab=vdd}
T {8 fins, replica up source at a quarter scale} 40 1340 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 320 1300 0 0 {name=NQ2 model=pmos_lvt nfin=8}
C {lab_pin.sym} 340 1330 0 0 {name=l125 lab=replica_up}
C {lab_pin.sym} 300 1300 0 0 {name=l126 lab=source_gate}
C {lab_pin.sym} 340 1270 0 0 {name=l127 lab=replica_up_mid}
C {lab_pin.sym} 340 1300 0 0 {name=l128 lab=vdd}
T {second gate of the replica up source} 360 1340 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 640 1300 0 0 {name=NQ3 model=pmos_lvt nfin=4}
C {lab_pin.sym} 660 1330 0 0 {name=l129 lab=replica}
C {lab_pin.sym} 620 1300 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 660 1270 0 0 {name=l131 lab=replica_up}
C {lab_pin.sym} 660 1300 0 0 {name=l132 lab=vdd}
T {4 fins, always-on copy of the up switch} 680 1340 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 960 1300 0 0 {name=NQ4 model=nmos_lvt nfin=8}
C {lab_pin.sym} 980 1270 0 0 {name=l133 lab=replica}
C {lab_pin.sym} 940 1300 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 980 1330 0 0 {name=l135 lab=replica_down}
C {lab_pin.sym} 980 1300 0 0 {name=l136 lab=vss}
T {8 fins, always-on copy of the down switch} 1000 1340 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1280 1300 0 0 {name=NQ5 model=nmos_lvt nfin=12}
C {lab_pin.sym} 1300 1270 0 0 {name=l137 lab=replica_down}
C {lab_pin.sym} 1260 1300 0 0 {name=l138 lab=amp_out}
C {lab_pin.sym} 1300 1330 0 0 {name=l139 lab=replica_down_mid}
C {lab_pin.sym} 1300 1300 0 0 {name=l140 lab=vss}
T {12 fins, replica sink at a quarter scale} 1320 1340 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1600 1300 0 0 {name=NQ6 model=nmos_lvt nfin=12}
C {lab_pin.sym} 1620 1270 0 0 {name=l141 lab=replica_down_mid}
C {lab_pin.sym} 1580 1300 0 0 {name=l142 lab=amp_out}
C {lab_pin.sym} 1620 1330 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1620 1300 0 0 {name=l144 lab=vss}
T {second gate of the replica sink} 1640 1340 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 0 1560 0 0 {name=NA1 model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 1530 0 0 {name=l145 lab=amp_mirror_p}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=replica}
C {lab_pin.sym} 20 1590 0 0 {name=l147 lab=amp_tail_n}
C {lab_pin.sym} 20 1560 0 0 {name=l148 lab=vss}
T {2 fins rvt, low tail leaves amp_out room at high vcp} 40 1600 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 320 1560 0 0 {name=NA2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 340 1530 0 0 {name=l149 lab=amp_out}
C {lab_pin.sym} 300 1560 0 0 {name=l150 lab=vcp}
C {lab_pin.sym} 340 1590 0 0 {name=l151 lab=amp_tail_n}
C {lab_pin.sym} 340 1560 0 0 {name=l152 lab=vss}
T {2 fins rvt, takes over from the PMOS pair near 0.35 V} 360 1600 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 640 1560 0 0 {name=NA3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 660 1530 0 0 {name=l153 lab=amp_tail_n}
C {lab_pin.sym} 620 1560 0 0 {name=l154 lab=ibias}
C {lab_pin.sym} 660 1590 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 660 1560 0 0 {name=l156 lab=vss}
T {2 fins on one gate, tail of the NMOS pair} 680 1600 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 960 1560 0 0 {name=NA4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 980 1590 0 0 {name=l157 lab=amp_mirror_p}
C {lab_pin.sym} 940 1560 0 0 {name=l158 lab=amp_mirror_p}
C {lab_pin.sym} 980 1530 0 0 {name=l159 lab=load_p_mid}
C {lab_pin.sym} 980 1560 0 0 {name=l160 lab=vdd}
T {2 fins, mirror load, two gates for gain} 1000 1600 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 1280 1560 0 0 {name=NA11 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1300 1590 0 0 {name=l161 lab=load_p_mid}
C {lab_pin.sym} 1260 1560 0 0 {name=l162 lab=amp_mirror_p}
C {lab_pin.sym} 1300 1530 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1300 1560 0 0 {name=l164 lab=vdd}
T {second gate of the mirror load} 1320 1600 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 1600 1560 0 0 {name=NA5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1620 1590 0 0 {name=l165 lab=amp_out}
C {lab_pin.sym} 1580 1560 0 0 {name=l166 lab=amp_mirror_p}
C {lab_pin.sym} 1620 1530 0 0 {name=l167 lab=out_p_mid}
C {lab_pin.sym} 1620 1560 0 0 {name=l168 lab=vdd}
T {2 fins, mirror load, two gates for gain} 1640 1600 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 0 1820 0 0 {name=NA12 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 1850 0 0 {name=l169 lab=out_p_mid}
C {lab_pin.sym} -20 1820 0 0 {name=l170 lab=amp_mirror_p}
C {lab_pin.sym} 20 1790 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 20 1820 0 0 {name=l172 lab=vdd}
T {second gate of the mirror load} 40 1860 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 320 1820 0 0 {name=NA6 model=pmos_rvt nfin=4}
C {lab_pin.sym} 340 1850 0 0 {name=l173 lab=amp_mirror_n}
C {lab_pin.sym} 300 1820 0 0 {name=l174 lab=replica}
C {lab_pin.sym} 340 1790 0 0 {name=l175 lab=amp_tail_p}
C {lab_pin.sym} 340 1820 0 0 {name=l176 lab=vdd}
T {4 fins rvt, works up to a replica of 0.45 V} 360 1860 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 640 1820 0 0 {name=NA7 model=pmos_rvt nfin=4}
C {lab_pin.sym} 660 1850 0 0 {name=l177 lab=amp_out}
C {lab_pin.sym} 620 1820 0 0 {name=l178 lab=vcp}
C {lab_pin.sym} 660 1790 0 0 {name=l179 lab=amp_tail_p}
C {lab_pin.sym} 660 1820 0 0 {name=l180 lab=vdd}
T {4 fins rvt, works up to a vcp of 0.45 V} 680 1860 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 960 1820 0 0 {name=NA8 model=pmos_lvt nfin=2}
C {lab_pin.sym} 980 1850 0 0 {name=l181 lab=amp_tail_p}
C {lab_pin.sym} 940 1820 0 0 {name=l182 lab=source_gate}
C {lab_pin.sym} 980 1790 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 980 1820 0 0 {name=l184 lab=vdd}
T {2 fins, a quarter of the DAC current for the pair} 1000 1860 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1280 1820 0 0 {name=NA9 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1300 1790 0 0 {name=l185 lab=amp_mirror_n}
C {lab_pin.sym} 1260 1820 0 0 {name=l186 lab=amp_mirror_n}
C {lab_pin.sym} 1300 1850 0 0 {name=l187 lab=load_n_mid}
C {lab_pin.sym} 1300 1820 0 0 {name=l188 lab=vss}
T {2 fins, mirror load, two gates for gain} 1320 1860 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1600 1820 0 0 {name=NA13 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1620 1790 0 0 {name=l189 lab=load_n_mid}
C {lab_pin.sym} 1580 1820 0 0 {name=l190 lab=amp_mirror_n}
C {lab_pin.sym} 1620 1850 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1620 1820 0 0 {name=l192 lab=vss}
T {second gate of the mirror load} 1640 1860 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 0 2080 0 0 {name=NA10 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 2050 0 0 {name=l193 lab=amp_out}
C {lab_pin.sym} -20 2080 0 0 {name=l194 lab=amp_mirror_n}
C {lab_pin.sym} 20 2110 0 0 {name=l195 lab=out_n_mid}
C {lab_pin.sym} 20 2080 0 0 {name=l196 lab=vss}
T {2 fins, mirror load, two gates for gain} 40 2120 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 320 2080 0 0 {name=NA14 model=nmos_lvt nfin=2}
C {lab_pin.sym} 340 2050 0 0 {name=l197 lab=out_n_mid}
C {lab_pin.sym} 300 2080 0 0 {name=l198 lab=amp_mirror_n}
C {lab_pin.sym} 340 2110 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 340 2080 0 0 {name=l200 lab=vss}
T {second gate of the mirror load} 360 2120 0 0 0.2 0.2 {}
C {capa.sym} 640 2080 0 0 {name=C1 value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 640 2050 0 0 {name=l201 lab=amp_out}
C {lab_pin.sym} 640 2110 0 0 {name=l202 lab=vss}
T {dominant pole of the replica loop} 680 2120 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 960 2080 0 0 {name=NH1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 980 2110 0 0 {name=l203 lab=hold_n}
C {lab_pin.sym} 940 2080 0 0 {name=l204 lab=hold}
C {lab_pin.sym} 980 2050 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 980 2080 0 0 {name=l206 lab=vdd}
T {2 fins, hold inverter} 1000 2120 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1280 2080 0 0 {name=NH2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1300 2050 0 0 {name=l207 lab=hold_n}
C {lab_pin.sym} 1260 2080 0 0 {name=l208 lab=hold}
C {lab_pin.sym} 1300 2110 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1300 2080 0 0 {name=l210 lab=vss}
T {2 fins, hold inverter} 1320 2120 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1600 2080 0 0 {name=NH3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1620 2050 0 0 {name=l211 lab=up_gate}
C {lab_pin.sym} 1580 2080 0 0 {name=l212 lab=hold_n}
C {lab_pin.sym} 1620 2110 0 0 {name=l213 lab=source_gate}
C {lab_pin.sym} 1620 2080 0 0 {name=l214 lab=vss}
T {2 fins, passes the up source bias} 1640 2120 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 0 2340 0 0 {name=NH4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 2370 0 0 {name=l215 lab=up_gate}
C {lab_pin.sym} -20 2340 0 0 {name=l216 lab=hold}
C {lab_pin.sym} 20 2310 0 0 {name=l217 lab=source_gate}
C {lab_pin.sym} 20 2340 0 0 {name=l218 lab=vdd}
T {2 fins, passes the up source bias} 40 2380 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 320 2340 0 0 {name=NH5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 340 2370 0 0 {name=l219 lab=up_gate}
C {lab_pin.sym} 300 2340 0 0 {name=l220 lab=hold_n}
C {lab_pin.sym} 340 2310 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 340 2340 0 0 {name=l222 lab=vdd}
T {2 fins, turns the up source off in hold} 360 2380 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 640 2340 0 0 {name=NH6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 660 2310 0 0 {name=l223 lab=sink_gate}
C {lab_pin.sym} 620 2340 0 0 {name=l224 lab=hold_n}
C {lab_pin.sym} 660 2370 0 0 {name=l225 lab=amp_out}
C {lab_pin.sym} 660 2340 0 0 {name=l226 lab=vss}
T {2 fins, passes the sink bias} 680 2380 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 960 2340 0 0 {name=NH7 model=pmos_lvt nfin=2}
C {lab_pin.sym} 980 2370 0 0 {name=l227 lab=sink_gate}
C {lab_pin.sym} 940 2340 0 0 {name=l228 lab=hold}
C {lab_pin.sym} 980 2310 0 0 {name=l229 lab=amp_out}
C {lab_pin.sym} 980 2340 0 0 {name=l230 lab=vdd}
T {2 fins, passes the sink bias} 1000 2380 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1280 2340 0 0 {name=NH8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1300 2310 0 0 {name=l231 lab=sink_gate}
C {lab_pin.sym} 1260 2340 0 0 {name=l232 lab=hold}
C {lab_pin.sym} 1300 2370 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 1300 2340 0 0 {name=l234 lab=vss}
T {2 fins, turns the down sink off in hold} 1320 2380 0 0 0.2 0.2 {}
C {capa.sym} 0 2700 0 0 {name=CW1 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 2670 0 0 {name=l235 lab=ibias}
C {lab_pin.sym} 0 2730 0 0 {name=l236 lab=vss}
C {capa.sym} 120 2700 0 0 {name=CW2 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 2670 0 0 {name=l237 lab=ibias_mid}
C {lab_pin.sym} 120 2730 0 0 {name=l238 lab=vss}
C {capa.sym} 240 2700 0 0 {name=CW3 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 2670 0 0 {name=l239 lab=source_gate}
C {lab_pin.sym} 240 2730 0 0 {name=l240 lab=vss}
C {capa.sym} 360 2700 0 0 {name=CW4 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 2670 0 0 {name=l241 lab=fixed_top}
C {lab_pin.sym} 360 2730 0 0 {name=l242 lab=vss}
C {capa.sym} 480 2700 0 0 {name=CW5 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 2670 0 0 {name=l243 lab=fixed_mid}
C {lab_pin.sym} 480 2730 0 0 {name=l244 lab=vss}
C {capa.sym} 600 2700 0 0 {name=CW6 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 600 2670 0 0 {name=l245 lab=trim0}
C {lab_pin.sym} 600 2730 0 0 {name=l246 lab=vss}
C {capa.sym} 720 2700 0 0 {name=CW7 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 2670 0 0 {name=l247 lab=bit0_top}
C {lab_pin.sym} 720 2730 0 0 {name=l248 lab=vss}
C {capa.sym} 840 2700 0 0 {name=CW8 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 840 2670 0 0 {name=l249 lab=bit0_mid}
C {lab_pin.sym} 840 2730 0 0 {name=l250 lab=vss}
C {capa.sym} 960 2700 0 0 {name=CW9 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 960 2670 0 0 {name=l251 lab=trim1}
C {lab_pin.sym} 960 2730 0 0 {name=l252 lab=vss}
C {capa.sym} 1080 2700 0 0 {name=CW10 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1080 2670 0 0 {name=l253 lab=bit1_top}
C {lab_pin.sym} 1080 2730 0 0 {name=l254 lab=vss}
C {capa.sym} 0 2840 0 0 {name=CW11 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 2810 0 0 {name=l255 lab=bit1_mid}
C {lab_pin.sym} 0 2870 0 0 {name=l256 lab=vss}
C {capa.sym} 120 2840 0 0 {name=CW12 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 2810 0 0 {name=l257 lab=trim2}
C {lab_pin.sym} 120 2870 0 0 {name=l258 lab=vss}
C {capa.sym} 240 2840 0 0 {name=CW13 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 2810 0 0 {name=l259 lab=bit2_top}
C {lab_pin.sym} 240 2870 0 0 {name=l260 lab=vss}
C {capa.sym} 360 2840 0 0 {name=CW14 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 2810 0 0 {name=l261 lab=bit2_mid}
C {lab_pin.sym} 360 2870 0 0 {name=l262 lab=vss}
C {capa.sym} 480 2840 0 0 {name=CW15 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 2810 0 0 {name=l263 lab=trim3}
C {lab_pin.sym} 480 2870 0 0 {name=l264 lab=vss}
C {capa.sym} 600 2840 0 0 {name=CW16 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 600 2810 0 0 {name=l265 lab=bit3_top}
C {lab_pin.sym} 600 2870 0 0 {name=l266 lab=vss}
C {capa.sym} 720 2840 0 0 {name=CW17 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 2810 0 0 {name=l267 lab=bit3_mid}
C {lab_pin.sym} 720 2870 0 0 {name=l268 lab=vss}
C {capa.sym} 840 2840 0 0 {name=CW18 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 840 2810 0 0 {name=l269 lab=trim4}
C {lab_pin.sym} 840 2870 0 0 {name=l270 lab=vss}
C {capa.sym} 960 2840 0 0 {name=CW19 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 960 2810 0 0 {name=l271 lab=bit4_top}
C {lab_pin.sym} 960 2870 0 0 {name=l272 lab=vss}
C {capa.sym} 1080 2840 0 0 {name=CW20 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1080 2810 0 0 {name=l273 lab=bit4_mid}
C {lab_pin.sym} 1080 2870 0 0 {name=l274 lab=vss}
C {capa.sym} 0 2980 0 0 {name=CW21 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 2950 0 0 {name=l275 lab=diode_mid}
C {lab_pin.sym} 0 3010 0 0 {name=l276 lab=vss}
C {capa.sym} 120 2980 0 0 {name=CW22 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 2950 0 0 {name=l277 lab=up_mid}
C {lab_pin.sym} 120 3010 0 0 {name=l278 lab=vss}
C {capa.sym} 240 2980 0 0 {name=CW23 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 2950 0 0 {name=l279 lab=up_gate}
C {lab_pin.sym} 240 3010 0 0 {name=l280 lab=vss}
C {capa.sym} 360 2980 0 0 {name=CW24 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 2950 0 0 {name=l281 lab=up_node}
C {lab_pin.sym} 360 3010 0 0 {name=l282 lab=vss}
C {capa.sym} 480 2980 0 0 {name=CW25 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 2950 0 0 {name=l283 lab=vcp}
C {lab_pin.sym} 480 3010 0 0 {name=l284 lab=vss}
C {capa.sym} 600 2980 0 0 {name=CW26 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 600 2950 0 0 {name=l285 lab=upb}
C {lab_pin.sym} 600 3010 0 0 {name=l286 lab=vss}
C {capa.sym} 720 2980 0 0 {name=CW27 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 2950 0 0 {name=l287 lab=up}
C {lab_pin.sym} 720 3010 0 0 {name=l288 lab=vss}
C {capa.sym} 840 2980 0 0 {name=CW28 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 840 2950 0 0 {name=l289 lab=dn}
C {lab_pin.sym} 840 3010 0 0 {name=l290 lab=vss}
C {capa.sym} 960 2980 0 0 {name=CW29 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 960 2950 0 0 {name=l291 lab=down_node}
C {lab_pin.sym} 960 3010 0 0 {name=l292 lab=vss}
C {capa.sym} 1080 2980 0 0 {name=CW30 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1080 2950 0 0 {name=l293 lab=dnb}
C {lab_pin.sym} 1080 3010 0 0 {name=l294 lab=vss}
C {capa.sym} 0 3120 0 0 {name=CW31 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 3090 0 0 {name=l295 lab=sink_gate}
C {lab_pin.sym} 0 3150 0 0 {name=l296 lab=vss}
C {capa.sym} 120 3120 0 0 {name=CW32 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 3090 0 0 {name=l297 lab=down_mid}
C {lab_pin.sym} 120 3150 0 0 {name=l298 lab=vss}
C {capa.sym} 240 3120 0 0 {name=CW33 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 3090 0 0 {name=l299 lab=replica_up_mid}
C {lab_pin.sym} 240 3150 0 0 {name=l300 lab=vss}
C {capa.sym} 360 3120 0 0 {name=CW34 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 3090 0 0 {name=l301 lab=replica_up}
C {lab_pin.sym} 360 3150 0 0 {name=l302 lab=vss}
C {capa.sym} 480 3120 0 0 {name=CW35 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 3090 0 0 {name=l303 lab=replica}
C {lab_pin.sym} 480 3150 0 0 {name=l304 lab=vss}
C {capa.sym} 600 3120 0 0 {name=CW36 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 600 3090 0 0 {name=l305 lab=replica_down}
C {lab_pin.sym} 600 3150 0 0 {name=l306 lab=vss}
C {capa.sym} 720 3120 0 0 {name=CW37 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 3090 0 0 {name=l307 lab=amp_out}
C {lab_pin.sym} 720 3150 0 0 {name=l308 lab=vss}
C {capa.sym} 840 3120 0 0 {name=CW38 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 840 3090 0 0 {name=l309 lab=replica_down_mid}
C {lab_pin.sym} 840 3150 0 0 {name=l310 lab=vss}
C {capa.sym} 960 3120 0 0 {name=CW39 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 960 3090 0 0 {name=l311 lab=amp_mirror_p}
C {lab_pin.sym} 960 3150 0 0 {name=l312 lab=vss}
C {capa.sym} 1080 3120 0 0 {name=CW40 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1080 3090 0 0 {name=l313 lab=amp_tail_n}
C {lab_pin.sym} 1080 3150 0 0 {name=l314 lab=vss}
C {capa.sym} 0 3260 0 0 {name=CW41 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 3230 0 0 {name=l315 lab=load_p_mid}
C {lab_pin.sym} 0 3290 0 0 {name=l316 lab=vss}
C {capa.sym} 120 3260 0 0 {name=CW42 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 3230 0 0 {name=l317 lab=out_p_mid}
C {lab_pin.sym} 120 3290 0 0 {name=l318 lab=vss}
C {capa.sym} 240 3260 0 0 {name=CW43 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 3230 0 0 {name=l319 lab=amp_mirror_n}
C {lab_pin.sym} 240 3290 0 0 {name=l320 lab=vss}
C {capa.sym} 360 3260 0 0 {name=CW44 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 3230 0 0 {name=l321 lab=amp_tail_p}
C {lab_pin.sym} 360 3290 0 0 {name=l322 lab=vss}
C {capa.sym} 480 3260 0 0 {name=CW45 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 3230 0 0 {name=l323 lab=load_n_mid}
C {lab_pin.sym} 480 3290 0 0 {name=l324 lab=vss}
C {capa.sym} 600 3260 0 0 {name=CW46 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 600 3230 0 0 {name=l325 lab=out_n_mid}
C {lab_pin.sym} 600 3290 0 0 {name=l326 lab=vss}
C {capa.sym} 720 3260 0 0 {name=CW47 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 3230 0 0 {name=l327 lab=hold_n}
C {lab_pin.sym} 720 3290 0 0 {name=l328 lab=vss}
C {capa.sym} 840 3260 0 0 {name=CW48 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 840 3230 0 0 {name=l329 lab=hold}
C {lab_pin.sym} 840 3290 0 0 {name=l330 lab=vss}
