v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -780 0 0 {name=p1 lab=up}
C {ipin.sym} -1000 -700 0 0 {name=p2 lab=upb}
C {ipin.sym} -1000 -620 0 0 {name=p3 lab=dn}
C {ipin.sym} -1000 -540 0 0 {name=p4 lab=dnb}
C {ipin.sym} -1000 -460 0 0 {name=p5 lab=hold}
C {ipin.sym} -1000 -380 0 0 {name=p6 lab=trim4}
C {ipin.sym} -1000 -300 0 0 {name=p7 lab=trim3}
C {ipin.sym} -1000 -220 0 0 {name=p8 lab=trim2}
C {ipin.sym} -1000 -140 0 0 {name=p9 lab=trim1}
C {ipin.sym} -1000 -60 0 0 {name=p10 lab=trim0}
C {ipin.sym} -1000 20 0 0 {name=p11 lab=ibias}
C {iopin.sym} -600 -300 0 1 {name=p13 lab=vdd}
C {iopin.sym} -600 280 0 1 {name=p14 lab=vss}
T {Inputs and their wire loads} -1040 -860 0 0 0.3 0.3 {}
N -1000 -780 -860 -780 {lab=up}
C {capa.sym} -860 -750 0 0 {name=CW27 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -860 -720 0 1 {name=l1 lab=vss}
N -1000 -700 -860 -700 {lab=upb}
C {capa.sym} -860 -670 0 0 {name=CW26 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -860 -640 0 1 {name=l2 lab=vss}
N -1000 -620 -860 -620 {lab=dn}
C {capa.sym} -860 -590 0 0 {name=CW28 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -860 -560 0 1 {name=l3 lab=vss}
N -1000 -540 -860 -540 {lab=dnb}
C {capa.sym} -860 -510 0 0 {name=CW30 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -860 -480 0 1 {name=l4 lab=vss}
N -1000 -460 -860 -460 {lab=hold}
C {capa.sym} -860 -430 0 0 {name=CW48 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -860 -400 0 1 {name=l5 lab=vss}
N -1000 -380 -860 -380 {lab=trim4}
C {capa.sym} -860 -350 0 0 {name=CW18 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -860 -320 0 1 {name=l6 lab=vss}
N -1000 -300 -860 -300 {lab=trim3}
C {capa.sym} -860 -270 0 0 {name=CW15 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -860 -240 0 1 {name=l7 lab=vss}
N -1000 -220 -860 -220 {lab=trim2}
C {capa.sym} -860 -190 0 0 {name=CW12 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -860 -160 0 1 {name=l8 lab=vss}
N -1000 -140 -860 -140 {lab=trim1}
C {capa.sym} -860 -110 0 0 {name=CW9 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -860 -80 0 1 {name=l9 lab=vss}
N -1000 -60 -860 -60 {lab=trim0}
C {capa.sym} -860 -30 0 0 {name=CW6 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -860 0 0 1 {name=l10 lab=vss}
N -1000 20 -860 20 {lab=ibias}
N -860 20 -60 20 {lab=ibias}
C {capa.sym} -860 50 0 0 {name=CW1 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -860 80 0 1 {name=l11 lab=vss}
N -600 -300 520 -300 {lab=vdd}
N 520 -300 3720 -300 {lab=vdd}
N 3720 -300 4280 -300 {lab=vdd}
N 4280 -300 8120 -300 {lab=vdd}
N -600 280 0 280 {lab=vss}
N 0 280 520 280 {lab=vss}
N 520 280 1040 280 {lab=vss}
N 1040 280 1560 280 {lab=vss}
N 1560 280 2080 280 {lab=vss}
N 2080 280 2600 280 {lab=vss}
N 2600 280 3120 280 {lab=vss}
N 3120 280 4480 280 {lab=vss}
N 4480 280 6960 280 {lab=vss}
N 6960 280 7240 280 {lab=vss}
N 7240 280 8120 280 {lab=vss}
T {Input diode} -60 -60 0 0 0.3 0.3 {}
C {devices/asap7_nfet.sym} -20 80 0 0 {name=NB1 model=nmos_lvt nfin=4}
T {4 fins, takes ibias as
four quarter units} 110 62 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} -20 160 0 0 {name=NB2 model=nmos_lvt nfin=4}
T {4 fins, second gate of
the input diode} 110 142 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 80 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 0 160 0 1 {name=l13 lab=vss}
N -60 20 0 20 {lab=ibias}
N 0 20 0 50 {lab=ibias}
N -60 20 -60 80 {lab=ibias}
N -60 80 -40 80 {lab=ibias}
N -60 80 -60 160 {lab=ibias}
N -60 160 -40 160 {lab=ibias}
N 0 110 0 120 {lab=ibias_mid}
N 0 120 0 130 {lab=ibias_mid}
N 0 120 300 120 {lab=ibias_mid}
C {lab_wire.sym} 250 120 0 0 {name=lw1 lab=ibias_mid}
C {capa.sym} 300 150 0 0 {name=CW2 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 300 180 0 1 {name=l14 lab=vss}
N 0 190 0 280 {lab=vss}
T {DAC diode and fixed current} 420 -380 0 0 0.3 0.3 {}
C {devices/asap7_pfet.sym} 500 -220 0 0 {name=NP1 model=pmos_lvt nfin=8}
T {8 fins, DAC diode, the
up source is 3 or 8 times} 630 -235 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 500 -140 0 0 {name=NP2 model=pmos_lvt nfin=8}
T {second gate of the
DAC diode} 630 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -220 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 520 -140 0 1 {name=l16 lab=vdd}
N 520 -300 520 -250 {lab=vdd}
N 520 -190 520 -180 {lab=diode_mid}
N 520 -180 520 -170 {lab=diode_mid}
N 520 -180 820 -180 {lab=diode_mid}
C {lab_wire.sym} 770 -180 0 0 {name=lw2 lab=diode_mid}
C {capa.sym} 820 -150 0 0 {name=CW21 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 820 -120 0 1 {name=l17 lab=vss}
N 480 -220 460 -220 {lab=source_gate}
N 460 -220 460 -140 {lab=source_gate}
N 480 -140 460 -140 {lab=source_gate}
N 460 -140 460 -90 {lab=source_gate}
N 460 -90 520 -90 {lab=source_gate}
N 520 -110 520 -90 {lab=source_gate}
N 520 -90 520 -70 {lab=source_gate}
N 520 -70 520 -30 {lab=source_gate}
N 520 -70 1040 -70 {lab=source_gate}
C {lab_wire.sym} 980 -70 0 0 {name=lw3 lab=source_gate}
C {devices/asap7_nfet.sym} 500 0 0 0 {name=NDfixed1 model=nmos_lvt nfin=10}
T {10 fins, always on,
matches the trim switches} 630 -15 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 500 80 0 0 {name=NDfixed2 model=nmos_lvt nfin=10}
T {10 fins, 10 quarter
units of the DAC} 630 65 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 500 160 0 0 {name=NDfixed3 model=nmos_lvt nfin=10}
T {second gate of the
DAC unit} 630 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 0 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 520 80 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 520 160 0 1 {name=l20 lab=vss}
N 480 0 460 0 {lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l21 lab=vdd}
N 520 30 520 40 {lab=fixed_top}
N 520 40 520 50 {lab=fixed_top}
N 520 40 820 40 {lab=fixed_top}
C {lab_wire.sym} 770 40 0 0 {name=lw4 lab=fixed_top}
C {capa.sym} 820 70 0 0 {name=CW4 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 820 100 0 1 {name=l22 lab=vss}
N 520 110 520 120 {lab=fixed_mid}
N 520 120 520 130 {lab=fixed_mid}
N 520 120 820 120 {lab=fixed_mid}
C {lab_wire.sym} 770 120 0 0 {name=lw5 lab=fixed_mid}
C {capa.sym} 820 150 0 0 {name=CW5 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 820 180 0 1 {name=l23 lab=vss}
N 480 80 460 80 {lab=ibias}
N 460 80 460 160 {lab=ibias}
N 460 160 480 160 {lab=ibias}
C {lab_pin.sym} 460 80 0 0 {name=l24 lab=ibias}
N 520 190 520 280 {lab=vss}
T {Trim DAC} 980 -380 0 0 0.3 0.3 {}
C {devices/asap7_nfet.sym} 1020 0 0 0 {name=NDbit01 model=nmos_lvt nfin=1}
T {1 fin, switch of trim
weight 1} 1150 -15 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1020 80 0 0 {name=NDbit02 model=nmos_lvt nfin=1}
T {1 fin, one quarter unit
of the DAC} 1150 65 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1020 160 0 0 {name=NDbit03 model=nmos_lvt nfin=1}
T {second gate of the
DAC unit} 1150 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 0 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1040 80 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1040 160 0 1 {name=l27 lab=vss}
N 1040 -70 1040 -30 {lab=source_gate}
N 1000 0 980 0 {lab=trim0}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=trim0}
N 1040 30 1040 40 {lab=bit0_top}
N 1040 40 1040 50 {lab=bit0_top}
N 1040 40 1340 40 {lab=bit0_top}
C {lab_wire.sym} 1290 40 0 0 {name=lw6 lab=bit0_top}
C {capa.sym} 1340 70 0 0 {name=CW7 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1340 100 0 1 {name=l29 lab=vss}
N 1040 110 1040 120 {lab=bit0_mid}
N 1040 120 1040 130 {lab=bit0_mid}
N 1040 120 1340 120 {lab=bit0_mid}
C {lab_wire.sym} 1290 120 0 0 {name=lw7 lab=bit0_mid}
C {capa.sym} 1340 150 0 0 {name=CW8 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1340 180 0 1 {name=l30 lab=vss}
N 1000 80 980 80 {lab=ibias}
N 980 80 980 160 {lab=ibias}
N 980 160 1000 160 {lab=ibias}
C {lab_pin.sym} 980 80 0 0 {name=l31 lab=ibias}
N 1040 190 1040 280 {lab=vss}
N 1040 -70 1560 -70 {lab=source_gate}
C {devices/asap7_nfet.sym} 1540 0 0 0 {name=NDbit11 model=nmos_lvt nfin=2}
T {2 fins, switch of trim
weight 2} 1670 -15 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1540 80 0 0 {name=NDbit12 model=nmos_lvt nfin=2}
T {2 fins, 2 quarter units
of the DAC} 1670 65 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 1540 160 0 0 {name=NDbit13 model=nmos_lvt nfin=2}
T {second gate of the
DAC unit} 1670 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 0 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1560 80 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1560 160 0 1 {name=l34 lab=vss}
N 1560 -70 1560 -30 {lab=source_gate}
N 1520 0 1500 0 {lab=trim1}
C {lab_pin.sym} 1500 0 0 0 {name=l35 lab=trim1}
N 1560 30 1560 40 {lab=bit1_top}
N 1560 40 1560 50 {lab=bit1_top}
N 1560 40 1860 40 {lab=bit1_top}
C {lab_wire.sym} 1810 40 0 0 {name=lw8 lab=bit1_top}
C {capa.sym} 1860 70 0 0 {name=CW10 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1860 100 0 1 {name=l36 lab=vss}
N 1560 110 1560 120 {lab=bit1_mid}
N 1560 120 1560 130 {lab=bit1_mid}
N 1560 120 1860 120 {lab=bit1_mid}
C {lab_wire.sym} 1810 120 0 0 {name=lw9 lab=bit1_mid}
C {capa.sym} 1860 150 0 0 {name=CW11 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1860 180 0 1 {name=l37 lab=vss}
N 1520 80 1500 80 {lab=ibias}
N 1500 80 1500 160 {lab=ibias}
N 1500 160 1520 160 {lab=ibias}
C {lab_pin.sym} 1500 80 0 0 {name=l38 lab=ibias}
N 1560 190 1560 280 {lab=vss}
N 1560 -70 2080 -70 {lab=source_gate}
C {devices/asap7_nfet.sym} 2060 0 0 0 {name=NDbit21 model=nmos_lvt nfin=4}
T {4 fins, switch of trim
weight 4} 2190 -15 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 2060 80 0 0 {name=NDbit22 model=nmos_lvt nfin=4}
T {4 fins, 4 quarter units
of the DAC} 2190 65 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 2060 160 0 0 {name=NDbit23 model=nmos_lvt nfin=4}
T {second gate of the
DAC unit} 2190 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 0 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2080 80 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 2080 160 0 1 {name=l41 lab=vss}
N 2080 -70 2080 -30 {lab=source_gate}
N 2040 0 2020 0 {lab=trim2}
C {lab_pin.sym} 2020 0 0 0 {name=l42 lab=trim2}
N 2080 30 2080 40 {lab=bit2_top}
N 2080 40 2080 50 {lab=bit2_top}
N 2080 40 2380 40 {lab=bit2_top}
C {lab_wire.sym} 2330 40 0 0 {name=lw10 lab=bit2_top}
C {capa.sym} 2380 70 0 0 {name=CW13 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2380 100 0 1 {name=l43 lab=vss}
N 2080 110 2080 120 {lab=bit2_mid}
N 2080 120 2080 130 {lab=bit2_mid}
N 2080 120 2380 120 {lab=bit2_mid}
C {lab_wire.sym} 2330 120 0 0 {name=lw11 lab=bit2_mid}
C {capa.sym} 2380 150 0 0 {name=CW14 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2380 180 0 1 {name=l44 lab=vss}
N 2040 80 2020 80 {lab=ibias}
N 2020 80 2020 160 {lab=ibias}
N 2020 160 2040 160 {lab=ibias}
C {lab_pin.sym} 2020 80 0 0 {name=l45 lab=ibias}
N 2080 190 2080 280 {lab=vss}
N 2080 -70 2600 -70 {lab=source_gate}
C {devices/asap7_nfet.sym} 2580 0 0 0 {name=NDbit31 model=nmos_lvt nfin=8}
T {8 fins, switch of trim
weight 8} 2710 -15 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 2580 80 0 0 {name=NDbit32 model=nmos_lvt nfin=8}
T {8 fins, 8 quarter units
of the DAC} 2710 65 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 2580 160 0 0 {name=NDbit33 model=nmos_lvt nfin=8}
T {second gate of the
DAC unit} 2710 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 0 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2600 80 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2600 160 0 1 {name=l48 lab=vss}
N 2600 -70 2600 -30 {lab=source_gate}
N 2560 0 2540 0 {lab=trim3}
C {lab_pin.sym} 2540 0 0 0 {name=l49 lab=trim3}
N 2600 30 2600 40 {lab=bit3_top}
N 2600 40 2600 50 {lab=bit3_top}
N 2600 40 2900 40 {lab=bit3_top}
C {lab_wire.sym} 2850 40 0 0 {name=lw12 lab=bit3_top}
C {capa.sym} 2900 70 0 0 {name=CW16 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2900 100 0 1 {name=l50 lab=vss}
N 2600 110 2600 120 {lab=bit3_mid}
N 2600 120 2600 130 {lab=bit3_mid}
N 2600 120 2900 120 {lab=bit3_mid}
C {lab_wire.sym} 2850 120 0 0 {name=lw13 lab=bit3_mid}
C {capa.sym} 2900 150 0 0 {name=CW17 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2900 180 0 1 {name=l51 lab=vss}
N 2560 80 2540 80 {lab=ibias}
N 2540 80 2540 160 {lab=ibias}
N 2540 160 2560 160 {lab=ibias}
C {lab_pin.sym} 2540 80 0 0 {name=l52 lab=ibias}
N 2600 190 2600 280 {lab=vss}
N 2600 -70 3120 -70 {lab=source_gate}
C {devices/asap7_nfet.sym} 3100 0 0 0 {name=NDbit41 model=nmos_lvt nfin=16}
T {16 fins, switch of trim
weight 16} 3230 -15 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 3100 80 0 0 {name=NDbit42 model=nmos_lvt nfin=16}
T {16 fins, 16 quarter
units of the DAC} 3230 65 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 3100 160 0 0 {name=NDbit43 model=nmos_lvt nfin=16}
T {second gate of the
DAC unit} 3230 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 0 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 3120 80 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 3120 160 0 1 {name=l55 lab=vss}
N 3120 -70 3120 -30 {lab=source_gate}
N 3080 0 3060 0 {lab=trim4}
C {lab_pin.sym} 3060 0 0 0 {name=l56 lab=trim4}
N 3120 30 3120 40 {lab=bit4_top}
N 3120 40 3120 50 {lab=bit4_top}
N 3120 40 3420 40 {lab=bit4_top}
C {lab_wire.sym} 3370 40 0 0 {name=lw14 lab=bit4_top}
C {capa.sym} 3420 70 0 0 {name=CW19 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 3420 100 0 1 {name=l57 lab=vss}
N 3120 110 3120 120 {lab=bit4_mid}
N 3120 120 3120 130 {lab=bit4_mid}
N 3120 120 3420 120 {lab=bit4_mid}
C {lab_wire.sym} 3370 120 0 0 {name=lw15 lab=bit4_mid}
C {capa.sym} 3420 150 0 0 {name=CW20 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 3420 180 0 1 {name=l58 lab=vss}
N 3080 80 3060 80 {lab=ibias}
N 3060 80 3060 160 {lab=ibias}
N 3060 160 3080 160 {lab=ibias}
C {lab_pin.sym} 3060 80 0 0 {name=l59 lab=ibias}
N 3120 190 3120 280 {lab=vss}
N 3120 -70 3440 -70 {lab=source_gate}
C {capa.sym} 3440 -40 0 0 {name=CW3 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 3440 -10 0 1 {name=l60 lab=vss}
T {Replica amplifier, NMOS input} 3620 -380 0 0 0.3 0.3 {}
C {devices/asap7_pfet.sym} 3700 -220 0 0 {name=NA11 model=pmos_lvt nfin=2}
T {second gate of the
mirror load} 3830 -235 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 3700 -140 0 0 {name=NA4 model=pmos_lvt nfin=2}
T {2 fins, mirror load,
two gates for gain} 3830 -155 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 3700 -40 0 0 {name=NA1 model=nmos_rvt nfin=2}
T {2 fins rvt, low tail
leaves amp_out room
at high vcp} 3830 -55 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 3700 40 0 0 {name=NA3 model=nmos_lvt nfin=2}
T {2 fins on one gate,
tail of the NMOS pair} 3830 25 0 0 0.2 0.2 {}
C {lab_pin.sym} 3720 -220 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 3720 -140 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 3720 -40 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3720 40 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 3720 70 0 1 {name=l65 lab=vss}
N 3720 -300 3720 -250 {lab=vdd}
N 3720 -190 3720 -180 {lab=load_p_mid}
N 3720 -180 3720 -170 {lab=load_p_mid}
N 3720 -180 4040 -180 {lab=load_p_mid}
C {lab_wire.sym} 3990 -180 0 0 {name=lw16 lab=load_p_mid}
C {capa.sym} 4040 -150 0 0 {name=CW41 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 4040 -120 0 1 {name=l66 lab=vss}
N 3680 -220 3660 -220 {lab=amp_mirror_p}
N 3660 -220 3660 -140 {lab=amp_mirror_p}
N 3680 -140 3660 -140 {lab=amp_mirror_p}
N 3660 -140 3660 -90 {lab=amp_mirror_p}
N 3660 -90 3720 -90 {lab=amp_mirror_p}
N 3720 -110 3720 -90 {lab=amp_mirror_p}
N 3720 -90 3720 -80 {lab=amp_mirror_p}
N 3720 -80 3720 -70 {lab=amp_mirror_p}
N 3720 -80 4040 -80 {lab=amp_mirror_p}
N 4040 -80 4220 -80 {lab=amp_mirror_p}
C {lab_wire.sym} 3990 -80 0 0 {name=lw17 lab=amp_mirror_p}
C {capa.sym} 4040 -50 0 0 {name=CW39 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 4040 -20 0 1 {name=l67 lab=vss}
N 3720 -10 3720 0 {lab=amp_tail_n}
N 3720 0 3720 10 {lab=amp_tail_n}
N 3720 0 4040 0 {lab=amp_tail_n}
N 4040 0 4280 0 {lab=amp_tail_n}
N 4280 -10 4280 0 {lab=amp_tail_n}
C {lab_wire.sym} 3990 0 0 0 {name=lw18 lab=amp_tail_n}
C {capa.sym} 4040 30 0 0 {name=CW40 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 4040 60 0 1 {name=l68 lab=vss}
N 3680 40 3660 40 {lab=ibias}
C {lab_pin.sym} 3660 40 0 0 {name=l69 lab=ibias}
N 3680 -40 3580 -40 {lab=replica}
N 3580 -40 3580 220 {lab=replica}
N 3580 220 4480 220 {lab=replica}
N 4480 220 5880 220 {lab=replica}
C {capa.sym} 4480 250 0 0 {name=CW35 value="\{0.15f*wires\}" m=1}
C {lab_wire.sym} 4430 220 0 0 {name=lw19 lab=replica}
C {devices/asap7_pfet.sym} 4260 -220 0 0 {name=NA12 model=pmos_lvt nfin=2}
T {second gate of the
mirror load} 4390 -235 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 4260 -140 0 0 {name=NA5 model=pmos_lvt nfin=2}
T {2 fins, mirror load,
two gates for gain} 4390 -155 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 4260 -40 0 0 {name=NA2 model=nmos_rvt nfin=2}
T {2 fins rvt, takes over
from the PMOS pair
near 0.35 V} 4390 -55 0 0 0.2 0.2 {}
C {lab_pin.sym} 4280 -220 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 4280 -140 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 4280 -40 0 1 {name=l72 lab=vss}
N 4280 -300 4280 -250 {lab=vdd}
N 4280 -190 4280 -180 {lab=out_p_mid}
N 4280 -180 4280 -170 {lab=out_p_mid}
N 4280 -180 4600 -180 {lab=out_p_mid}
C {lab_wire.sym} 4550 -180 0 0 {name=lw20 lab=out_p_mid}
C {capa.sym} 4600 -150 0 0 {name=CW42 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 4600 -120 0 1 {name=l73 lab=vss}
N 4240 -220 4220 -220 {lab=amp_mirror_p}
N 4220 -220 4220 -140 {lab=amp_mirror_p}
N 4240 -140 4220 -140 {lab=amp_mirror_p}
N 4220 -140 4220 -80 {lab=amp_mirror_p}
N 4240 -40 4220 -40 {lab=vcp}
C {lab_pin.sym} 4220 -40 0 0 {name=l74 lab=vcp}
N 4280 -110 4280 -90 {lab=amp_out}
N 4280 -90 4280 -70 {lab=amp_out}
N 4280 -90 4720 -90 {lab=amp_out}
N 4720 -90 5040 -90 {lab=amp_out}
N 4720 -90 4720 -280 {lab=amp_out}
N 4720 -280 7160 -280 {lab=amp_out}
C {lab_wire.sym} 4680 -90 0 0 {name=lw21 lab=amp_out}
T {Replica amplifier, PMOS input} 4780 -380 0 0 0.3 0.3 {}
C {devices/asap7_pfet.sym} 5020 -140 0 0 {name=NA7 model=pmos_rvt nfin=4}
T {4 fins rvt, works up to
a vcp of 0.45 V} 4930 -215 0 1 0.2 0.2 {}
C {devices/asap7_nfet.sym} 5060 -40 0 1 {name=NA10 model=nmos_lvt nfin=2}
T {2 fins, mirror load,
two gates for gain} 4930 -65 0 1 0.2 0.2 {}
C {devices/asap7_nfet.sym} 5060 40 0 1 {name=NA14 model=nmos_lvt nfin=2}
T {second gate of the
mirror load} 4930 80 0 1 0.2 0.2 {}
C {lab_pin.sym} 5040 -140 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 5040 -40 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 5040 40 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 5040 70 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 5000 -140 0 0 {name=l79 lab=vcp}
N 5040 -110 5040 -90 {lab=amp_out}
N 5040 -90 5040 -70 {lab=amp_out}
N 4840 -180 5040 -180 {lab=amp_tail_p}
N 5040 -180 5440 -180 {lab=amp_tail_p}
N 5040 -180 5040 -170 {lab=amp_tail_p}
N 5440 -190 5440 -180 {lab=amp_tail_p}
N 5440 -180 5440 -170 {lab=amp_tail_p}
C {lab_wire.sym} 5240 -180 0 0 {name=lw22 lab=amp_tail_p}
C {capa.sym} 4840 -150 0 0 {name=CW44 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 4840 -120 0 1 {name=l80 lab=vss}
N 5040 -10 5040 0 {lab=out_n_mid}
N 5040 0 5040 10 {lab=out_n_mid}
N 5040 0 4840 0 {lab=out_n_mid}
C {lab_wire.sym} 4990 0 0 0 {name=lw23 lab=out_n_mid}
C {capa.sym} 4840 30 0 0 {name=CW46 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 4840 60 0 1 {name=l81 lab=vss}
N 5080 -40 5240 -40 {lab=amp_mirror_n}
N 5240 -40 5320 -40 {lab=amp_mirror_n}
N 5320 -40 5400 -40 {lab=amp_mirror_n}
N 5240 -40 5240 40 {lab=amp_mirror_n}
N 5080 40 5240 40 {lab=amp_mirror_n}
N 5240 40 5400 40 {lab=amp_mirror_n}
N 5320 -90 5320 -40 {lab=amp_mirror_n}
N 5440 -90 5320 -90 {lab=amp_mirror_n}
C {devices/asap7_pfet.sym} 5420 -220 0 0 {name=NA8 model=pmos_lvt nfin=2}
T {2 fins, a quarter of the
DAC current for the pair} 5550 -235 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 5460 -140 0 1 {name=NA6 model=pmos_rvt nfin=4}
T {4 fins rvt, works up to
a replica of 0.45 V} 5550 -128 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 5420 -40 0 0 {name=NA9 model=nmos_lvt nfin=2}
T {2 fins, mirror load,
two gates for gain} 5550 -55 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 5420 40 0 0 {name=NA13 model=nmos_lvt nfin=2}
T {second gate of the
mirror load} 5550 25 0 0 0.2 0.2 {}
C {lab_pin.sym} 5440 -250 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 5440 -220 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 5440 -140 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 5440 -40 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 5440 40 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 5440 70 0 1 {name=l87 lab=vss}
N 5400 -220 5380 -220 {lab=source_gate}
C {lab_pin.sym} 5380 -220 0 0 {name=l88 lab=source_gate}
N 5440 -110 5440 -90 {lab=amp_mirror_n}
N 5440 -90 5440 -80 {lab=amp_mirror_n}
N 5440 -80 5440 -70 {lab=amp_mirror_n}
N 5440 -80 5740 -80 {lab=amp_mirror_n}
C {lab_wire.sym} 5700 -80 0 0 {name=lw24 lab=amp_mirror_n}
C {capa.sym} 5740 -50 0 0 {name=CW43 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 5740 -20 0 1 {name=l89 lab=vss}
N 5440 -10 5440 0 {lab=load_n_mid}
N 5440 0 5440 10 {lab=load_n_mid}
N 5440 0 5740 0 {lab=load_n_mid}
C {lab_wire.sym} 5700 0 0 0 {name=lw25 lab=load_n_mid}
C {capa.sym} 5740 30 0 0 {name=CW45 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 5740 60 0 1 {name=l90 lab=vss}
N 5480 -140 5880 -140 {lab=replica}
N 5880 -140 5880 -10 {lab=replica}
N 5880 -10 5880 220 {lab=replica}
N 5880 -10 6460 -10 {lab=replica}
N 6460 -10 6960 -10 {lab=replica}
T {Replica branch} 6680 -380 0 0 0.3 0.3 {}
C {devices/asap7_pfet.sym} 6980 -220 0 1 {name=NQ1 model=pmos_lvt nfin=8}
T {8 fins, replica up source,
1/3 or 1/8 of the output} 6850 -235 0 1 0.2 0.2 {}
C {devices/asap7_pfet.sym} 6980 -140 0 1 {name=NQ2 model=pmos_lvt nfin=8}
T {second gate of the
replica up source} 6850 -155 0 1 0.2 0.2 {}
C {devices/asap7_pfet.sym} 6980 -60 0 1 {name=NQ3 model=pmos_lvt nfin=6}
T {6 fins, always on, the up
switch at 1/8 in range high} 6850 -75 0 1 0.2 0.2 {}
C {devices/asap7_nfet.sym} 6980 40 0 1 {name=NQ4 model=nmos_lvt nfin=12}
T {12 fins, always on, the down
switch at 1/8 in range high} 6850 25 0 1 0.2 0.2 {}
C {devices/asap7_nfet.sym} 6980 120 0 1 {name=NQ5 model=nmos_lvt nfin=12}
T {12 fins, replica sink,
1/3 or 1/8 of the output} 6850 105 0 1 0.2 0.2 {}
C {devices/asap7_nfet.sym} 6980 200 0 1 {name=NQ6 model=nmos_lvt nfin=12}
T {second gate of the
replica sink} 6850 185 0 1 0.2 0.2 {}
C {lab_pin.sym} 6960 -250 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 6960 -220 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 6960 -140 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 6960 -60 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 6960 40 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 6960 120 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 6960 200 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 7000 -60 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 7000 40 0 1 {name=l99 lab=vdd}
N 7000 -220 7020 -220 {lab=source_gate}
N 7020 -220 7020 -140 {lab=source_gate}
N 7000 -140 7020 -140 {lab=source_gate}
C {lab_pin.sym} 7020 -220 0 1 {name=l100 lab=source_gate}
N 6960 -190 6960 -180 {lab=replica_up_mid}
N 6960 -180 6960 -170 {lab=replica_up_mid}
N 6960 -180 6600 -180 {lab=replica_up_mid}
C {lab_wire.sym} 6800 -180 0 0 {name=lw26 lab=replica_up_mid}
C {capa.sym} 6600 -150 0 0 {name=CW33 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 6600 -120 0 1 {name=l101 lab=vss}
N 6960 -110 6960 -100 {lab=replica_up}
N 6960 -100 6960 -90 {lab=replica_up}
N 6960 -100 6600 -100 {lab=replica_up}
C {lab_wire.sym} 6800 -100 0 0 {name=lw27 lab=replica_up}
C {capa.sym} 6600 -70 0 0 {name=CW34 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 6600 -40 0 1 {name=l102 lab=vss}
N 6960 -30 6960 -10 {lab=replica}
N 6960 -10 6960 10 {lab=replica}
N 6960 70 6960 80 {lab=replica_down}
N 6960 80 6960 90 {lab=replica_down}
N 6960 80 6600 80 {lab=replica_down}
C {lab_wire.sym} 6800 80 0 0 {name=lw28 lab=replica_down}
C {capa.sym} 6600 110 0 0 {name=CW36 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 6600 140 0 1 {name=l103 lab=vss}
N 6960 150 6960 160 {lab=replica_down_mid}
N 6960 160 6960 170 {lab=replica_down_mid}
N 6960 160 6600 160 {lab=replica_down_mid}
C {lab_wire.sym} 6800 160 0 0 {name=lw29 lab=replica_down_mid}
C {capa.sym} 6600 190 0 0 {name=CW38 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 6600 220 0 1 {name=l104 lab=vss}
N 6960 230 6960 280 {lab=vss}
N 7160 -280 7160 60 {lab=amp_out}
N 7160 60 7160 120 {lab=amp_out}
N 7160 120 7160 200 {lab=amp_out}
N 7000 120 7160 120 {lab=amp_out}
N 7000 200 7160 200 {lab=amp_out}
N 7160 60 7240 60 {lab=amp_out}
N 7240 60 7400 60 {lab=amp_out}
C {capa.sym} 7240 90 0 0 {name=C1 value="\{1p*cscale\}" m=1}
T {dominant pole of the
replica loop} 7255 130 0 0 0.2 0.2 {}
N 7240 120 7240 280 {lab=vss}
C {capa.sym} 7400 90 0 0 {name=CW37 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 7400 120 0 1 {name=l105 lab=vss}
T {Hold switches} 7560 -380 0 0 0.3 0.3 {}
N 7400 60 7640 60 {lab=amp_out}
N 7640 60 7640 80 {lab=amp_out}
N 7640 60 7880 60 {lab=amp_out}
N 7880 60 7880 80 {lab=amp_out}
C {lab_wire.sym} 7520 60 0 0 {name=lw30 lab=amp_out}
C {devices/asap7_pfet.sym} 7620 -220 0 0 {name=NH4 model=pmos_lvt nfin=2}
T {2 fins, passes the up
source bias} 7560 -150 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 7860 -220 2 1 {name=NH3 model=nmos_lvt nfin=2}
T {2 fins, passes the up
source bias} 7800 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 7640 -220 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 7880 -220 0 1 {name=l107 lab=vss}
N 7600 -220 7580 -220 {lab=hold}
C {lab_pin.sym} 7580 -220 0 0 {name=l108 lab=hold}
N 7840 -220 7820 -220 {lab=hold_n}
C {lab_pin.sym} 7820 -220 0 0 {name=l109 lab=hold_n}
N 7560 -260 7640 -260 {lab=source_gate}
N 7640 -260 7640 -250 {lab=source_gate}
N 7640 -260 7880 -260 {lab=source_gate}
N 7880 -260 7880 -250 {lab=source_gate}
C {lab_pin.sym} 7560 -260 0 0 {name=l110 lab=source_gate}
N 7640 -190 7640 -170 {lab=up_gate}
N 7640 -170 7880 -170 {lab=up_gate}
N 7880 -190 7880 -170 {lab=up_gate}
N 7880 -170 8120 -170 {lab=up_gate}
C {devices/asap7_pfet.sym} 8100 -220 0 0 {name=NH5 model=pmos_lvt nfin=2}
T {2 fins, turns the up
source off in hold} 8230 -235 0 0 0.2 0.2 {}
C {lab_pin.sym} 8120 -220 0 1 {name=l111 lab=vdd}
N 8080 -220 8060 -220 {lab=hold_n}
C {lab_pin.sym} 8060 -220 0 0 {name=l112 lab=hold_n}
N 8120 -300 8120 -250 {lab=vdd}
N 8120 -190 8120 -170 {lab=up_gate}
N 8120 -170 8480 -170 {lab=up_gate}
C {lab_wire.sym} 8380 -170 0 0 {name=lw31 lab=up_gate}
C {capa.sym} 8480 -140 0 0 {name=CW23 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 8480 -110 0 1 {name=l113 lab=vss}
C {devices/asap7_pfet.sym} 8100 -60 0 0 {name=NH1 model=pmos_rvt nfin=2}
T {2 fins, hold inverter} 8230 -75 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 8100 40 0 0 {name=NH2 model=nmos_rvt nfin=2}
T {2 fins, hold inverter} 8230 25 0 0 0.2 0.2 {}
C {lab_pin.sym} 8120 -90 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 8120 -60 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 8120 40 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 8120 70 0 1 {name=l117 lab=vss}
N 8080 -60 8060 -60 {lab=hold}
N 8060 -60 8060 -10 {lab=hold}
N 8060 -10 8060 40 {lab=hold}
N 8060 40 8080 40 {lab=hold}
N 7980 -10 8060 -10 {lab=hold}
C {lab_pin.sym} 7980 -10 0 0 {name=l118 lab=hold}
N 8120 -30 8120 -10 {lab=hold_n}
N 8120 -10 8120 10 {lab=hold_n}
N 8120 -10 8420 -10 {lab=hold_n}
C {lab_pin.sym} 8420 -10 0 1 {name=l119 lab=hold_n}
C {capa.sym} 8420 20 0 0 {name=CW47 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 8420 50 0 1 {name=l120 lab=vss}
C {devices/asap7_pfet.sym} 7620 110 0 0 {name=NH7 model=pmos_lvt nfin=2}
T {2 fins, passes the
sink bias} 7560 175 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 7860 110 2 1 {name=NH6 model=nmos_lvt nfin=2}
T {2 fins, passes the
sink bias} 7800 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 7640 110 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 7880 110 0 1 {name=l122 lab=vss}
N 7600 110 7580 110 {lab=hold}
C {lab_pin.sym} 7580 110 0 0 {name=l123 lab=hold}
N 7840 110 7820 110 {lab=hold_n}
C {lab_pin.sym} 7820 110 0 0 {name=l124 lab=hold_n}
N 7640 140 7640 160 {lab=sink_gate}
N 7640 160 7880 160 {lab=sink_gate}
N 7880 140 7880 160 {lab=sink_gate}
N 7880 160 8120 160 {lab=sink_gate}
N 8120 160 8120 180 {lab=sink_gate}
N 8120 160 8480 160 {lab=sink_gate}
C {lab_wire.sym} 8380 160 0 0 {name=lw32 lab=sink_gate}
C {capa.sym} 8480 190 0 0 {name=CW31 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 8480 220 0 1 {name=l125 lab=vss}
C {devices/asap7_nfet.sym} 8100 210 0 0 {name=NH8 model=nmos_lvt nfin=2}
T {2 fins, turns the down
sink off in hold} 8230 195 0 0 0.2 0.2 {}
C {lab_pin.sym} 8120 210 0 1 {name=l126 lab=vss}
N 8080 210 8060 210 {lab=hold}
C {lab_pin.sym} 8060 210 0 0 {name=l127 lab=hold}
N 8120 240 8120 280 {lab=vss}
C {ipin.sym} -1000 100 0 0 {name=p15 lab=range}
N -1000 100 -860 100 {lab=range}
C {capa.sym} -860 130 0 0 {name=CW49 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -860 160 0 1 {name=l147 lab=vss}
C {devices/asap7_pfet.sym} 6440 -60 0 0 {name=NQ7 model=pmos_lvt nfin=10}
T {10 fins, on in range low,
with NQ3 the up switch at 1/3} 6290 -75 0 1 0.2 0.2 {}
C {devices/asap7_nfet.sym} 6440 40 0 0 {name=NQ8 model=nmos_lvt nfin=20}
T {20 fins, on in range low,
with NQ4 the down switch at 1/3} 6290 25 0 1 0.2 0.2 {}
C {lab_pin.sym} 6420 -60 0 0 {name=l148 lab=range}
C {lab_pin.sym} 6420 40 0 0 {name=l149 lab=range_n}
C {lab_pin.sym} 6460 -60 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 6460 40 0 1 {name=l151 lab=vss}
N 6600 -100 6460 -100 {lab=replica_up}
N 6460 -100 6460 -90 {lab=replica_up}
N 6460 -30 6460 -10 {lab=replica}
N 6460 10 6460 -10 {lab=replica}
N 6600 80 6460 80 {lab=replica_down}
N 6460 80 6460 70 {lab=replica_down}
N 8120 -300 10660 -300 {lab=vdd}
N 10660 -300 11380 -300 {lab=vdd}
N 8120 280 10660 280 {lab=vss}
N 10660 280 11380 280 {lab=vss}
T {Range select} 8660 -380 0 0 0.3 0.3 {}
C {devices/asap7_pfet.sym} 8700 -40 0 0 {name=NR1 model=pmos_rvt nfin=2}
T {2 fins, range inverter} 8830 -75 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 8700 40 0 0 {name=NR2 model=nmos_rvt nfin=2}
T {2 fins, range inverter} 8830 25 0 0 0.2 0.2 {}
C {lab_pin.sym} 8720 -70 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 8720 -40 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 8720 40 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 8720 70 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 8620 0 0 0 {name=l156 lab=range}
N 8620 0 8660 0 {lab=range}
N 8660 -40 8660 0 {lab=range}
N 8660 0 8660 40 {lab=range}
N 8660 -40 8680 -40 {lab=range}
N 8660 40 8680 40 {lab=range}
N 8720 -10 8720 0 {lab=range_n}
N 8720 0 8720 10 {lab=range_n}
N 8720 0 9000 0 {lab=range_n}
C {lab_pin.sym} 9000 0 0 1 {name=l157 lab=range_n}
C {capa.sym} 9000 30 0 0 {name=CW50 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 9000 60 0 1 {name=l158 lab=vss}
N 8480 -170 9140 -170 {lab=up_gate}
N 9140 -170 9380 -170 {lab=up_gate}
N 9380 -170 10600 -170 {lab=up_gate}
N 8480 160 9140 160 {lab=sink_gate}
N 9140 160 9380 160 {lab=sink_gate}
N 9380 160 10600 160 {lab=sink_gate}
C {devices/asap7_pfet.sym} 9120 -140 0 0 {name=NG1 model=pmos_lvt nfin=2}
T {2 fins, passes up_gate
in range high} 9110 -250 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 9360 -140 2 1 {name=NG2 model=nmos_lvt nfin=2}
T {2 fins, passes up_gate
in range high} 9350 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 9100 -140 0 0 {name=l159 lab=range_n}
C {lab_pin.sym} 9340 -140 0 0 {name=l160 lab=range}
C {lab_pin.sym} 9140 -140 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 9380 -140 0 1 {name=l162 lab=vss}
N 9140 -110 9140 -100 {lab=up_gate_high}
N 9380 -110 9380 -100 {lab=up_gate_high}
N 9140 -100 9380 -100 {lab=up_gate_high}
N 9380 -100 9620 -100 {lab=up_gate_high}
N 9620 -100 10020 -100 {lab=up_gate_high}
C {devices/asap7_pfet.sym} 9600 -70 2 1 {name=NG3 model=pmos_lvt nfin=2}
T {2 fins, holds the
segment off in
range low} 9730 -85 0 0 0.2 0.2 {}
C {lab_pin.sym} 9580 -70 0 0 {name=l163 lab=range}
C {lab_pin.sym} 9620 -70 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 9620 -40 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 10020 -100 0 1 {name=l166 lab=up_gate_high}
C {capa.sym} 10020 -70 0 0 {name=CW51 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 10020 -40 0 1 {name=l167 lab=vss}
C {devices/asap7_pfet.sym} 9120 130 0 0 {name=NG4 model=pmos_lvt nfin=2}
T {2 fins, passes sink_gate
in range high} 9110 195 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 9360 130 2 1 {name=NG5 model=nmos_lvt nfin=2}
T {2 fins, passes sink_gate
in range high} 9350 195 0 0 0.2 0.2 {}
C {lab_pin.sym} 9100 130 0 0 {name=l168 lab=range_n}
C {lab_pin.sym} 9340 130 0 0 {name=l169 lab=range}
C {lab_pin.sym} 9140 130 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 9380 130 0 1 {name=l171 lab=vss}
N 9140 100 9380 100 {lab=sink_gate_high}
N 9380 100 9620 100 {lab=sink_gate_high}
N 9620 100 10020 100 {lab=sink_gate_high}
C {devices/asap7_nfet.sym} 9600 70 2 1 {name=NG6 model=nmos_lvt nfin=2}
T {2 fins, holds the
segment off in
range low} 9730 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 9580 70 0 0 {name=l172 lab=range_n}
C {lab_pin.sym} 9620 70 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 9620 40 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 10020 100 0 1 {name=l175 lab=sink_gate_high}
C {capa.sym} 10020 70 2 0 {name=CW52 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 10020 40 0 1 {name=l176 lab=vss}
T {Up source, steering switches and down sink} 10380 -380 0 0 0.3 0.3 {}
C {devices/asap7_pfet.sym} 10640 -220 0 0 {name=NP3 model=pmos_lvt nfin=24}
T {24 fins, up source, three
times the DAC diode} 10580 -235 0 1 0.2 0.2 {}
C {devices/asap7_pfet.sym} 10640 -140 0 0 {name=NP4 model=pmos_lvt nfin=24}
T {second gate of the
up source} 10580 -155 0 1 0.2 0.2 {}
C {lab_pin.sym} 10660 -220 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 10660 -140 0 1 {name=l178 lab=vdd}
N 10660 -300 10660 -250 {lab=vdd}
N 10600 -220 10600 -170 {lab=up_gate}
N 10600 -170 10600 -140 {lab=up_gate}
N 10600 -220 10620 -220 {lab=up_gate}
N 10600 -140 10620 -140 {lab=up_gate}
N 10660 -190 10660 -180 {lab=up_mid}
N 10660 -180 10660 -170 {lab=up_mid}
C {devices/asap7_pfet.sym} 11400 -220 0 1 {name=NP7 model=pmos_lvt nfin=40}
T {40 fins, joins the up
source in range high} 11580 -235 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 11400 -140 0 1 {name=NP8 model=pmos_lvt nfin=40}
T {second gate of the
range segment} 11580 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 11380 -220 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 11380 -140 0 0 {name=l180 lab=vdd}
N 11380 -300 11380 -250 {lab=vdd}
N 11420 -220 11440 -220 {lab=up_gate_high}
N 11440 -220 11440 -180 {lab=up_gate_high}
N 11440 -180 11440 -140 {lab=up_gate_high}
N 11420 -140 11440 -140 {lab=up_gate_high}
C {lab_pin.sym} 11440 -180 0 1 {name=l181 lab=up_gate_high}
N 11380 -190 11380 -180 {lab=up_mid}
N 11380 -180 11380 -170 {lab=up_mid}
N 10660 -180 10780 -180 {lab=up_mid}
N 10780 -180 11140 -180 {lab=up_mid}
N 11140 -180 11380 -180 {lab=up_mid}
C {lab_wire.sym} 10740 -180 0 0 {name=lw33 lab=up_mid}
C {capa.sym} 10780 -150 0 0 {name=CW22 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 10780 -120 0 1 {name=l182 lab=vss}
C {devices/asap7_nfet.sym} 11120 -150 0 0 {name=NC1 model=nmos_lvt nfin=2}
T {2 fins, pulls up_mid low
in hold, cuts the leak} 11080 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 11100 -150 0 0 {name=l183 lab=hold}
C {lab_pin.sym} 11140 -150 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 11140 -120 0 1 {name=l185 lab=vss}
N 10660 -110 10660 -100 {lab=up_node}
N 11380 -110 11380 -100 {lab=up_node}
N 10420 -100 10660 -100 {lab=up_node}
N 10660 -100 10900 -100 {lab=up_node}
N 10900 -100 11380 -100 {lab=up_node}
N 11380 -100 11900 -100 {lab=up_node}
N 10420 -100 10420 -90 {lab=up_node}
N 10900 -100 10900 -90 {lab=up_node}
C {lab_wire.sym} 11860 -100 0 0 {name=lw34 lab=up_node}
C {capa.sym} 11900 -70 0 0 {name=CW24 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 11900 -40 0 1 {name=l186 lab=vss}
C {devices/asap7_pfet.sym} 10400 -60 0 0 {name=NP6 model=pmos_lvt nfin=48}
T {48 fins like NP5, dumps
the up current while idle} 10530 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 10420 -60 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 10420 -30 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 10380 -60 0 0 {name=l189 lab=up}
C {devices/asap7_pfet.sym} 10880 -60 0 0 {name=NP5 model=pmos_lvt nfin=48}
T {48 fins, up steering
switch, 48 mV drop at
240 uA and vcp 0.5 V} 11010 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 10900 -60 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 10860 -60 0 0 {name=l191 lab=upb}
N 10900 -30 10900 -10 {lab=vcp}
N 10900 -10 10900 10 {lab=vcp}
N 10900 -10 12050 -10 {lab=vcp}
N 12050 -10 12170 -10 {lab=vcp}
C {opin.sym} 12170 -10 0 0 {name=p12 lab=vcp}
C {capa.sym} 12050 20 0 0 {name=CW25 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 12050 50 0 1 {name=l192 lab=vss}
C {devices/asap7_nfet.sym} 10880 40 0 0 {name=NN1 model=nmos_lvt nfin=96}
T {96 fins, down steering
switch, 18 mV drop at
290 uA and vcp 0.15 V} 11010 25 0 0 0.2 0.2 {}
C {lab_pin.sym} 10900 40 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 10860 40 0 0 {name=l194 lab=dn}
C {devices/asap7_nfet.sym} 10400 40 0 0 {name=NN2 model=nmos_lvt nfin=96}
T {96 fins like NN1, feeds
the down sink while idle} 10530 25 0 0 0.2 0.2 {}
C {lab_pin.sym} 10420 40 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 10420 10 0 0 {name=l196 lab=vdd}
C {lab_pin.sym} 10380 40 0 0 {name=l197 lab=dnb}
N 10420 70 10420 80 {lab=down_node}
N 10900 70 10900 80 {lab=down_node}
N 10660 80 10660 90 {lab=down_node}
N 11380 80 11380 90 {lab=down_node}
N 10420 80 10660 80 {lab=down_node}
N 10660 80 10900 80 {lab=down_node}
N 10900 80 11380 80 {lab=down_node}
N 11380 80 11900 80 {lab=down_node}
C {lab_wire.sym} 11860 80 0 0 {name=lw35 lab=down_node}
C {capa.sym} 11900 110 0 0 {name=CW29 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 11900 140 0 1 {name=l198 lab=vss}
C {devices/asap7_nfet.sym} 10640 120 0 0 {name=NN3 model=nmos_lvt nfin=36}
T {36 fins, down sink, three
times the replica sink} 10580 105 0 1 0.2 0.2 {}
C {devices/asap7_nfet.sym} 10640 200 0 0 {name=NN4 model=nmos_lvt nfin=36}
T {second gate of the
down sink} 10580 185 0 1 0.2 0.2 {}
C {lab_pin.sym} 10660 120 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 10660 200 0 1 {name=l200 lab=vss}
N 10600 120 10600 160 {lab=sink_gate}
N 10600 160 10600 200 {lab=sink_gate}
N 10600 120 10620 120 {lab=sink_gate}
N 10600 200 10620 200 {lab=sink_gate}
N 10660 150 10660 160 {lab=down_mid}
N 10660 160 10660 170 {lab=down_mid}
N 10660 230 10660 280 {lab=vss}
C {devices/asap7_nfet.sym} 11400 120 0 1 {name=NN5 model=nmos_lvt nfin=60}
T {60 fins, joins the sink
in range high} 11580 105 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 11400 200 0 1 {name=NN6 model=nmos_lvt nfin=60}
T {second gate of the
sink segment} 11580 185 0 0 0.2 0.2 {}
C {lab_pin.sym} 11380 120 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 11380 200 0 0 {name=l202 lab=vss}
N 11420 120 11440 120 {lab=sink_gate_high}
N 11440 120 11440 160 {lab=sink_gate_high}
N 11440 160 11440 200 {lab=sink_gate_high}
N 11420 200 11440 200 {lab=sink_gate_high}
C {lab_pin.sym} 11440 160 0 1 {name=l203 lab=sink_gate_high}
N 11380 150 11380 160 {lab=down_mid}
N 11380 160 11380 170 {lab=down_mid}
N 11380 230 11380 280 {lab=vss}
N 10660 160 10780 160 {lab=down_mid}
N 10780 160 11140 160 {lab=down_mid}
N 11140 160 11380 160 {lab=down_mid}
C {lab_wire.sym} 10740 160 0 0 {name=lw36 lab=down_mid}
C {capa.sym} 10780 190 0 0 {name=CW32 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 10780 220 0 1 {name=l204 lab=vss}
C {devices/asap7_pfet.sym} 11120 130 0 0 {name=NC2 model=pmos_lvt nfin=2}
T {2 fins, pulls down_mid
high in hold, cuts the leak} 11080 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 11100 130 0 0 {name=l205 lab=hold_n}
C {lab_pin.sym} 11140 130 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 11140 100 0 1 {name=l207 lab=vdd}
