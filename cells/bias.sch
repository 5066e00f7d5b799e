v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=en}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=preset}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vctrl}
C {opin.sym} -400 -480 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
C {devices/asap7_nfet.sym} 0 0 0 0 {name=NM1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=bias_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bias_n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=diode_mid}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2 fins, unit diode of the beta multiplier} 40 40 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 320 0 0 0 {name=NM2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=diode_mid}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=bias_n}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {second gate of the unit diode} 360 40 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 640 0 0 0 {name=NM3 model=nmos_lvt nfin=16}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=bias_p}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=bias_n}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=wide_mid}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {16 fins, eight times the unit diode} 680 40 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 960 0 0 0 {name=NM4 model=nmos_lvt nfin=16}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=wide_mid}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=bias_n}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=degenerate}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {second gate of the wide device} 1000 40 0 0 0.2 0.2 {}
C {res.sym} 1280 0 0 0 {name=R1 value="\{25k*rscale\}" m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l17 lab=degenerate}
C {lab_pin.sym} 1280 30 0 0 {name=l18 lab=vss}
T {sets the reference current} 1320 40 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 1600 0 0 0 {name=NM5 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=load_mid}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=bias_p}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l22 lab=vdd}
T {4 fins, diode of the PMOS mirror} 1640 40 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 0 260 0 0 {name=NM6 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=bias_p}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=bias_p}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=load_mid}
C {lab_pin.sym} 20 260 0 0 {name=l26 lab=vdd}
T {second gate of the mirror diode} 40 300 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 320 260 0 0 {name=NM7 model=pmos_lvt nfin=4}
C {lab_pin.sym} 340 290 0 0 {name=l27 lab=feed_mid}
C {lab_pin.sym} 300 260 0 0 {name=l28 lab=bias_p}
C {lab_pin.sym} 340 230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 340 260 0 0 {name=l30 lab=vdd}
T {4 fins, feeds the unit diode 1:1} 360 300 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 640 260 0 0 {name=NM8 model=pmos_lvt nfin=4}
C {lab_pin.sym} 660 290 0 0 {name=l31 lab=bias_n}
C {lab_pin.sym} 620 260 0 0 {name=l32 lab=bias_p}
C {lab_pin.sym} 660 230 0 0 {name=l33 lab=feed_mid}
C {lab_pin.sym} 660 260 0 0 {name=l34 lab=vdd}
T {second gate of the feed device} 680 300 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 960 260 0 0 {name=NM9 model=pmos_lvt nfin=4}
C {lab_pin.sym} 980 290 0 0 {name=l35 lab=out_mid}
C {lab_pin.sym} 940 260 0 0 {name=l36 lab=bias_p}
C {lab_pin.sym} 980 230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 980 260 0 0 {name=l38 lab=vdd}
T {4 fins, ibias output 1:1} 1000 300 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 1280 260 0 0 {name=NM10 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1300 290 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 1260 260 0 0 {name=l40 lab=bias_p}
C {lab_pin.sym} 1300 230 0 0 {name=l41 lab=out_mid}
C {lab_pin.sym} 1300 260 0 0 {name=l42 lab=vdd}
T {second gate of the ibias output} 1320 300 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 1600 260 0 0 {name=NE1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1620 290 0 0 {name=l43 lab=en_n}
C {lab_pin.sym} 1580 260 0 0 {name=l44 lab=en}
C {lab_pin.sym} 1620 230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1620 260 0 0 {name=l46 lab=vdd}
T {2 fins, enable inverter} 1640 300 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 0 520 0 0 {name=NE2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 490 0 0 {name=l47 lab=en_n}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=en}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=vss}
T {2 fins, enable inverter} 40 560 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 320 520 0 0 {name=NE3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 340 550 0 0 {name=l51 lab=bias_p}
C {lab_pin.sym} 300 520 0 0 {name=l52 lab=en}
C {lab_pin.sym} 340 490 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 340 520 0 0 {name=l54 lab=vdd}
T {2 fins, holds the mirror off while disabled} 360 560 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 640 520 0 0 {name=NE4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 660 490 0 0 {name=l55 lab=bias_n}
C {lab_pin.sym} 620 520 0 0 {name=l56 lab=en_n}
C {lab_pin.sym} 660 550 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 660 520 0 0 {name=l58 lab=vss}
T {2 fins, holds the diode off while disabled} 680 560 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 960 520 0 0 {name=NS1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 550 0 0 {name=l59 lab=kick_top}
C {lab_pin.sym} 940 520 0 0 {name=l60 lab=en_n}
C {lab_pin.sym} 980 490 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 980 520 0 0 {name=l62 lab=vdd}
T {1 fin, top gate of a three-gate weak pull-up} 1000 560 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 1280 520 0 0 {name=NS2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1300 550 0 0 {name=l63 lab=kick_low}
C {lab_pin.sym} 1260 520 0 0 {name=l64 lab=en_n}
C {lab_pin.sym} 1300 490 0 0 {name=l65 lab=kick_top}
C {lab_pin.sym} 1300 520 0 0 {name=l66 lab=vdd}
T {1 fin, middle gate of the weak pull-up} 1320 560 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 1600 520 0 0 {name=NS3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1620 550 0 0 {name=l67 lab=kick}
C {lab_pin.sym} 1580 520 0 0 {name=l68 lab=en_n}
C {lab_pin.sym} 1620 490 0 0 {name=l69 lab=kick_low}
C {lab_pin.sym} 1620 520 0 0 {name=l70 lab=vdd}
T {1 fin, bottom gate of the weak pull-up} 1640 560 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 0 780 0 0 {name=NS4 model=nmos_lvt nfin=8}
C {lab_pin.sym} 20 750 0 0 {name=l71 lab=kick}
C {lab_pin.sym} -20 780 0 0 {name=l72 lab=bias_n}
C {lab_pin.sym} 20 810 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l74 lab=vss}
T {8 fins, overpowers the pull-ups once the bias runs} 40 820 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 320 780 0 0 {name=NS5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 340 750 0 0 {name=l75 lab=kick}
C {lab_pin.sym} 300 780 0 0 {name=l76 lab=en_n}
C {lab_pin.sym} 340 810 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 340 780 0 0 {name=l78 lab=vss}
T {1 fin, keeps the kick low while disabled} 360 820 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 640 780 0 0 {name=NS6 model=nmos_rvt nfin=2}
C {lab_pin.sym} 660 750 0 0 {name=l79 lab=bias_p}
C {lab_pin.sym} 620 780 0 0 {name=l80 lab=kick}
C {lab_pin.sym} 660 810 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 660 780 0 0 {name=l82 lab=vss}
T {2 fins, pulls the mirror on at start-up} 680 820 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 960 780 0 0 {name=NV1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 980 810 0 0 {name=l83 lab=preset_n}
C {lab_pin.sym} 940 780 0 0 {name=l84 lab=preset}
C {lab_pin.sym} 980 750 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 980 780 0 0 {name=l86 lab=vdd}
T {2 fins, preset inverter} 1000 820 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1280 780 0 0 {name=NV2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1300 750 0 0 {name=l87 lab=preset_n}
C {lab_pin.sym} 1260 780 0 0 {name=l88 lab=preset}
C {lab_pin.sym} 1300 810 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1300 780 0 0 {name=l90 lab=vss}
T {2 fins, preset inverter} 1320 820 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 1600 780 0 0 {name=NV3 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1620 810 0 0 {name=l91 lab=divider_top}
C {lab_pin.sym} 1580 780 0 0 {name=l92 lab=preset_n}
C {lab_pin.sym} 1620 750 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1620 780 0 0 {name=l94 lab=vdd}
T {8 fins, header, matches the footer drop} 1640 820 0 0 0.2 0.2 {}
C {res.sym} 0 1040 0 0 {name=R2 value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l95 lab=divider_top}
C {lab_pin.sym} 0 1070 0 0 {name=l96 lab=preset_level}
T {upper half of the preset divider} 40 1080 0 0 0.2 0.2 {}
C {res.sym} 320 1040 0 0 {name=R3 value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 320 1010 0 0 {name=l97 lab=preset_level}
C {lab_pin.sym} 320 1070 0 0 {name=l98 lab=divider_bottom}
T {lower half of the preset divider} 360 1080 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 640 1040 0 0 {name=NV4 model=nmos_lvt nfin=8}
C {lab_pin.sym} 660 1010 0 0 {name=l99 lab=divider_bottom}
C {lab_pin.sym} 620 1040 0 0 {name=l100 lab=preset}
C {lab_pin.sym} 660 1070 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 660 1040 0 0 {name=l102 lab=vss}
T {8 fins, footer, divider draws nothing after release} 680 1080 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 960 1040 0 0 {name=NV5 model=nmos_lvt nfin=4}
C {lab_pin.sym} 980 1010 0 0 {name=l103 lab=vctrl}
C {lab_pin.sym} 940 1040 0 0 {name=l104 lab=preset}
C {lab_pin.sym} 980 1070 0 0 {name=l105 lab=preset_level}
C {lab_pin.sym} 980 1040 0 0 {name=l106 lab=vss}
T {4 fins, preset switch} 1000 1080 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 1280 1040 0 0 {name=NV6 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1300 1070 0 0 {name=l107 lab=vctrl}
C {lab_pin.sym} 1260 1040 0 0 {name=l108 lab=preset_n}
C {lab_pin.sym} 1300 1010 0 0 {name=l109 lab=preset_level}
C {lab_pin.sym} 1300 1040 0 0 {name=l110 lab=vdd}
T {4 fins, preset switch} 1320 1080 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=CW1 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l111 lab=bias_n}
C {lab_pin.sym} 0 1430 0 0 {name=l112 lab=vss}
C {capa.sym} 120 1400 0 0 {name=CW2 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 1370 0 0 {name=l113 lab=diode_mid}
C {lab_pin.sym} 120 1430 0 0 {name=l114 lab=vss}
C {capa.sym} 240 1400 0 0 {name=CW3 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 1370 0 0 {name=l115 lab=bias_p}
C {lab_pin.sym} 240 1430 0 0 {name=l116 lab=vss}
C {capa.sym} 360 1400 0 0 {name=CW4 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 1370 0 0 {name=l117 lab=wide_mid}
C {lab_pin.sym} 360 1430 0 0 {name=l118 lab=vss}
C {capa.sym} 480 1400 0 0 {name=CW5 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 1370 0 0 {name=l119 lab=degenerate}
C {lab_pin.sym} 480 1430 0 0 {name=l120 lab=vss}
C {capa.sym} 600 1400 0 0 {name=CW6 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 600 1370 0 0 {name=l121 lab=load_mid}
C {lab_pin.sym} 600 1430 0 0 {name=l122 lab=vss}
C {capa.sym} 720 1400 0 0 {name=CW7 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 1370 0 0 {name=l123 lab=feed_mid}
C {lab_pin.sym} 720 1430 0 0 {name=l124 lab=vss}
C {capa.sym} 840 1400 0 0 {name=CW8 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 840 1370 0 0 {name=l125 lab=out_mid}
C {lab_pin.sym} 840 1430 0 0 {name=l126 lab=vss}
C {capa.sym} 960 1400 0 0 {name=CW9 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 960 1370 0 0 {name=l127 lab=ibias}
C {lab_pin.sym} 960 1430 0 0 {name=l128 lab=vss}
C {capa.sym} 1080 1400 0 0 {name=CW10 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1080 1370 0 0 {name=l129 lab=en_n}
C {lab_pin.sym} 1080 1430 0 0 {name=l130 lab=vss}
C {capa.sym} 0 1540 0 0 {name=CW11 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 1510 0 0 {name=l131 lab=en}
C {lab_pin.sym} 0 1570 0 0 {name=l132 lab=vss}
C {capa.sym} 120 1540 0 0 {name=CW12 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 1510 0 0 {name=l133 lab=kick_top}
C {lab_pin.sym} 120 1570 0 0 {name=l134 lab=vss}
C {capa.sym} 240 1540 0 0 {name=CW13 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 1510 0 0 {name=l135 lab=kick_low}
C {lab_pin.sym} 240 1570 0 0 {name=l136 lab=vss}
C {capa.sym} 360 1540 0 0 {name=CW14 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 360 1510 0 0 {name=l137 lab=kick}
C {lab_pin.sym} 360 1570 0 0 {name=l138 lab=vss}
C {capa.sym} 480 1540 0 0 {name=CW15 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 1510 0 0 {name=l139 lab=preset_n}
C {lab_pin.sym} 480 1570 0 0 {name=l140 lab=vss}
C {capa.sym} 600 1540 0 0 {name=CW16 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 600 1510 0 0 {name=l141 lab=preset}
C {lab_pin.sym} 600 1570 0 0 {name=l142 lab=vss}
C {capa.sym} 720 1540 0 0 {name=CW17 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 1510 0 0 {name=l143 lab=divider_top}
C {lab_pin.sym} 720 1570 0 0 {name=l144 lab=vss}
C {capa.sym} 840 1540 0 0 {name=CW18 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 840 1510 0 0 {name=l145 lab=preset_level}
C {lab_pin.sym} 840 1570 0 0 {name=l146 lab=vss}
C {capa.sym} 960 1540 0 0 {name=CW19 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 960 1510 0 0 {name=l147 lab=divider_bottom}
C {lab_pin.sym} 960 1570 0 0 {name=l148 lab=vss}
C {capa.sym} 1080 1540 0 0 {name=CW20 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1080 1510 0 0 {name=l149 lab=vctrl}
C {lab_pin.sym} 1080 1570 0 0 {name=l150 lab=vss}
