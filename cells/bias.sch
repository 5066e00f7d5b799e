v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -240 260 0 0 {name=p1 lab=en}
C {ipin.sym} -240 940 0 0 {name=p2 lab=preset}
C {iopin.sym} 3280 760 0 0 {name=p3 lab=vctrl}
C {opin.sym} 3280 300 0 0 {name=p4 lab=ibias}
C {iopin.sym} -240 0 0 1 {name=p5 lab=vdd}
C {iopin.sym} -240 520 0 1 {name=p6 lab=vss}
N -240 0 2900 0 {lab=vdd}
N -240 520 2380 520 {lab=vss}
C {devices/asap7_nfet.sym} 2200 360 0 1 {name=NM1 model=nmos_lvt nfin=2}
T {2 fins, unit diode of
the beta multiplier} 2100 350 0 1 0.2 0.2 {}
C {lab_pin.sym} 2180 360 0 0 {name=l1 lab=vss}
C {devices/asap7_nfet.sym} 2200 440 0 1 {name=NM2 model=nmos_lvt nfin=2}
T {second gate of the
unit diode} 2100 430 0 1 0.2 0.2 {}
C {lab_pin.sym} 2180 440 0 0 {name=l2 lab=vss}
C {devices/asap7_nfet.sym} 2360 300 0 0 {name=NM3 model=nmos_lvt nfin=16}
T {16 fins, eight times
the unit diode} 2460 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 300 0 1 {name=l3 lab=vss}
C {devices/asap7_nfet.sym} 2360 380 0 0 {name=NM4 model=nmos_lvt nfin=16}
T {second gate of the
wide device} 2460 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 380 0 1 {name=l4 lab=vss}
C {res.sym} 2380 460 0 0 {name=R1 value="\{25k*rscale\}" m=1}
T {sets the reference current} 2480 450 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 2360 60 0 0 {name=NM5 model=pmos_lvt nfin=4}
T {4 fins, diode of the
PMOS mirror} 2460 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 60 0 1 {name=l5 lab=vdd}
C {devices/asap7_pfet.sym} 2360 160 0 0 {name=NM6 model=pmos_lvt nfin=4}
T {second gate of the
mirror diode} 2460 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 160 0 1 {name=l6 lab=vdd}
C {devices/asap7_pfet.sym} 2200 60 0 1 {name=NM7 model=pmos_lvt nfin=4}
T {4 fins, feeds the
unit diode 1:1} 2100 50 0 1 0.2 0.2 {}
C {lab_pin.sym} 2180 60 0 0 {name=l7 lab=vdd}
C {devices/asap7_pfet.sym} 2200 160 0 1 {name=NM8 model=pmos_lvt nfin=4}
T {second gate of the
feed device} 2100 150 0 1 0.2 0.2 {}
C {lab_pin.sym} 2180 160 0 0 {name=l8 lab=vdd}
C {devices/asap7_pfet.sym} 2880 60 0 0 {name=NM9 model=pmos_lvt nfin=4}
T {4 fins, ibias output 1:1} 2980 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2900 60 0 1 {name=l9 lab=vdd}
C {devices/asap7_pfet.sym} 2880 160 0 0 {name=NM10 model=pmos_lvt nfin=4}
T {second gate of the
ibias output} 2980 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2900 160 0 1 {name=l10 lab=vdd}
N 2180 0 2180 30 {lab=vdd}
N 2180 90 2180 110 {lab=feed_mid}
N 2180 110 2180 130 {lab=feed_mid}
N 2180 190 2180 260 {lab=bias_n}
N 2180 260 2180 330 {lab=bias_n}
N 2180 390 2180 400 {lab=diode_mid}
N 2180 400 2180 410 {lab=diode_mid}
N 2180 470 2180 520 {lab=vss}
N 2180 110 1920 110 {lab=feed_mid}
C {lab_wire.sym} 2100 110 0 0 {name=l11 lab=feed_mid}
N 2180 260 1920 260 {lab=bias_n}
C {lab_wire.sym} 2100 260 0 0 {name=l12 lab=bias_n}
N 2180 400 1920 400 {lab=diode_mid}
C {lab_wire.sym} 2100 400 0 0 {name=l13 lab=diode_mid}
N 2220 60 2280 60 {lab=bias_p}
N 2280 60 2340 60 {lab=bias_p}
N 2220 160 2280 160 {lab=bias_p}
N 2280 160 2340 160 {lab=bias_p}
N 2280 60 2280 160 {lab=bias_p}
N 2280 160 2280 230 {lab=bias_p}
N 2280 230 2380 230 {lab=bias_p}
N 2180 260 2280 260 {lab=bias_n}
N 2280 260 2280 300 {lab=bias_n}
N 2280 300 2280 360 {lab=bias_n}
N 2280 360 2280 380 {lab=bias_n}
N 2280 380 2280 440 {lab=bias_n}
N 2220 360 2280 360 {lab=bias_n}
N 2220 440 2280 440 {lab=bias_n}
N 2280 300 2340 300 {lab=bias_n}
N 2280 380 2340 380 {lab=bias_n}
N 2380 0 2380 30 {lab=vdd}
N 2380 90 2380 110 {lab=load_mid}
N 2380 110 2380 130 {lab=load_mid}
N 2380 190 2380 230 {lab=bias_p}
N 2380 230 2380 270 {lab=bias_p}
N 2380 330 2380 340 {lab=wide_mid}
N 2380 340 2380 350 {lab=wide_mid}
N 2380 410 2380 420 {lab=degenerate}
N 2380 420 2380 430 {lab=degenerate}
N 2380 490 2380 520 {lab=vss}
N 2380 110 2640 110 {lab=load_mid}
C {lab_wire.sym} 2620 110 0 0 {name=l14 lab=load_mid}
N 2380 230 2640 230 {lab=bias_p}
N 2640 230 2840 230 {lab=bias_p}
C {lab_wire.sym} 2620 230 0 0 {name=l15 lab=bias_p}
N 2380 340 2640 340 {lab=wide_mid}
C {lab_wire.sym} 2620 340 0 0 {name=l16 lab=wide_mid}
N 2380 420 2720 420 {lab=degenerate}
C {lab_wire.sym} 2620 420 0 0 {name=l17 lab=degenerate}
N 2900 0 2900 30 {lab=vdd}
N 2900 90 2900 110 {lab=out_mid}
N 2900 110 2900 130 {lab=out_mid}
N 2900 190 2900 300 {lab=ibias}
N 2840 60 2860 60 {lab=bias_p}
N 2840 60 2840 160 {lab=bias_p}
N 2840 160 2860 160 {lab=bias_p}
N 2840 160 2840 230 {lab=bias_p}
N 2900 110 3200 110 {lab=out_mid}
C {lab_wire.sym} 3140 110 0 0 {name=l18 lab=out_mid}
N 2900 300 3200 300 {lab=ibias}
N 3200 300 3280 300 {lab=ibias}
C {devices/asap7_pfet.sym} 0 60 0 0 {name=NE1 model=pmos_rvt nfin=2}
T {2 fins, enable
inverter} 100 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 60 0 1 {name=l19 lab=vdd}
C {devices/asap7_nfet.sym} 0 460 0 0 {name=NE2 model=nmos_rvt nfin=2}
T {2 fins, enable
inverter} 100 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 460 0 1 {name=l20 lab=vss}
C {devices/asap7_pfet.sym} 1100 60 0 0 {name=NE3 model=pmos_lvt nfin=2}
T {2 fins, holds the mirror
off while disabled} 1200 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 60 0 0 {name=l21 lab=en}
C {lab_pin.sym} 1120 60 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1120 120 0 1 {name=l23 lab=bias_p}
C {devices/asap7_nfet.sym} 240 460 0 0 {name=NE4 model=nmos_lvt nfin=2}
T {2 fins, holds the diode
off while disabled} 340 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 460 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 260 380 0 1 {name=l25 lab=bias_n}
N 20 0 20 30 {lab=vdd}
N 20 90 20 260 {lab=en_n}
N 20 260 20 430 {lab=en_n}
N 20 490 20 520 {lab=vss}
N -40 60 -20 60 {lab=en}
N -40 60 -40 260 {lab=en}
N -40 260 -40 460 {lab=en}
N -40 460 -20 460 {lab=en}
N -240 260 -120 260 {lab=en}
N -120 260 -40 260 {lab=en}
N 20 260 120 260 {lab=en_n}
N 120 260 200 260 {lab=en_n}
N 200 260 600 260 {lab=en_n}
C {lab_wire.sym} 560 260 0 0 {name=l26 lab=en_n}
N 200 260 200 460 {lab=en_n}
N 200 460 220 460 {lab=en_n}
N 260 380 260 430 {lab=bias_n}
N 260 490 260 520 {lab=vss}
N 1120 0 1120 30 {lab=vdd}
N 1120 90 1120 120 {lab=bias_p}
C {devices/asap7_pfet.sym} 660 60 0 0 {name=NS1 model=pmos_rvt nfin=1}
T {1 fin, top gate of a
three-gate weak pull-up} 760 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 60 0 1 {name=l27 lab=vdd}
C {devices/asap7_pfet.sym} 660 160 0 0 {name=NS2 model=pmos_rvt nfin=1}
T {1 fin, middle gate of
the weak pull-up} 760 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 160 0 1 {name=l28 lab=vdd}
C {devices/asap7_pfet.sym} 660 260 0 0 {name=NS3 model=pmos_rvt nfin=1}
T {1 fin, bottom gate of
the weak pull-up} 760 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 260 0 1 {name=l29 lab=vdd}
C {devices/asap7_nfet.sym} 1540 460 0 0 {name=NS4 model=nmos_lvt nfin=8}
T {8 fins, overpowers the
pull-ups once the bias runs} 1640 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 460 0 0 {name=l30 lab=bias_n}
C {lab_pin.sym} 1560 460 0 1 {name=l31 lab=vss}
C {devices/asap7_nfet.sym} 660 460 0 0 {name=NS5 model=nmos_rvt nfin=1}
T {1 fin, keeps the kick
low while disabled} 760 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 460 0 1 {name=l32 lab=vss}
C {devices/asap7_nfet.sym} 1100 460 0 0 {name=NS6 model=nmos_rvt nfin=2}
T {2 fins, pulls the mirror
on at start-up} 1200 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 460 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1120 400 0 1 {name=l34 lab=bias_p}
N 680 0 680 30 {lab=vdd}
N 680 90 680 110 {lab=kick_top}
N 680 110 680 130 {lab=kick_top}
N 680 190 680 210 {lab=kick_low}
N 680 210 680 230 {lab=kick_low}
N 680 290 680 360 {lab=kick}
N 680 360 680 430 {lab=kick}
N 680 490 680 520 {lab=vss}
N 600 60 640 60 {lab=en_n}
N 600 60 600 160 {lab=en_n}
N 600 160 640 160 {lab=en_n}
N 600 160 600 260 {lab=en_n}
N 600 260 640 260 {lab=en_n}
N 600 260 600 460 {lab=en_n}
N 600 460 640 460 {lab=en_n}
N 680 110 940 110 {lab=kick_top}
C {lab_wire.sym} 920 110 0 0 {name=l35 lab=kick_top}
N 680 210 940 210 {lab=kick_low}
C {lab_wire.sym} 920 210 0 0 {name=l36 lab=kick_low}
N 680 360 940 360 {lab=kick}
N 940 360 1060 360 {lab=kick}
N 1060 360 1560 360 {lab=kick}
C {lab_wire.sym} 1040 360 0 0 {name=l37 lab=kick}
N 1060 360 1060 460 {lab=kick}
N 1060 460 1080 460 {lab=kick}
N 1120 400 1120 430 {lab=bias_p}
N 1120 490 1120 520 {lab=vss}
N 1560 360 1560 430 {lab=kick}
N 1560 490 1560 520 {lab=vss}
C {lab_pin.sym} -240 680 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -240 1180 0 0 {name=l39 lab=vss}
N -240 680 680 680 {lab=vdd}
N -240 1180 680 1180 {lab=vss}
C {devices/asap7_pfet.sym} 0 740 0 0 {name=NV1 model=pmos_rvt nfin=2}
T {2 fins, preset inverter} 100 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 740 0 1 {name=l40 lab=vdd}
C {devices/asap7_nfet.sym} 0 1120 0 0 {name=NV2 model=nmos_rvt nfin=2}
T {2 fins, preset inverter} 100 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1120 0 1 {name=l41 lab=vss}
C {devices/asap7_pfet.sym} 660 740 0 0 {name=NV3 model=pmos_lvt nfin=8}
T {8 fins, header, matches
the footer drop} 760 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 740 0 1 {name=l42 lab=vdd}
C {res.sym} 680 860 0 0 {name=R2 value="\{18k*rscale\}" m=1}
T {18k over 10k puts the preset
near 0.36 vdd, the band search
voltage on the straight part} 780 850 0 0 0.2 0.2 {}
C {res.sym} 680 980 0 0 {name=R3 value="\{10k*rscale\}" m=1}
T {lower leg of the
preset divider} 780 970 0 0 0.2 0.2 {}
C {devices/asap7_nfet.sym} 660 1100 0 0 {name=NV4 model=nmos_lvt nfin=8}
T {8 fins, footer, divider
draws nothing after release} 760 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1100 0 0 {name=l43 lab=preset}
C {lab_pin.sym} 680 1100 0 1 {name=l44 lab=vss}
C {devices/asap7_nfet.sym} 1400 860 0 0 {name=NV5 model=nmos_lvt nfin=4}
T {4 fins, preset switch} 1310 850 0 1 0.2 0.2 {}
C {lab_pin.sym} 1380 860 0 0 {name=l45 lab=preset}
C {lab_pin.sym} 1420 860 0 1 {name=l46 lab=vss}
C {devices/asap7_pfet.sym} 1640 860 2 0 {name=NV6 model=pmos_lvt nfin=4}
T {4 fins, preset switch} 1760 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 860 0 1 {name=l47 lab=preset_n}
C {lab_pin.sym} 1620 860 0 0 {name=l48 lab=vdd}
N 20 680 20 710 {lab=vdd}
N 20 770 20 900 {lab=preset_n}
N 20 900 20 1090 {lab=preset_n}
N 20 1150 20 1180 {lab=vss}
N -40 740 -20 740 {lab=preset}
N -40 740 -40 940 {lab=preset}
N -40 940 -40 1120 {lab=preset}
N -40 1120 -20 1120 {lab=preset}
N -240 940 -120 940 {lab=preset}
N -120 940 -40 940 {lab=preset}
N 20 900 300 900 {lab=preset_n}
N 300 900 580 900 {lab=preset_n}
C {lab_wire.sym} 540 900 0 0 {name=l49 lab=preset_n}
N 580 900 580 740 {lab=preset_n}
N 580 740 640 740 {lab=preset_n}
N 680 680 680 710 {lab=vdd}
N 680 770 680 800 {lab=divider_top}
N 680 800 680 830 {lab=divider_top}
N 680 890 680 920 {lab=preset_level}
N 680 920 680 950 {lab=preset_level}
N 680 1010 680 1040 {lab=divider_bottom}
N 680 1040 680 1070 {lab=divider_bottom}
N 680 1130 680 1180 {lab=vss}
N 680 800 940 800 {lab=divider_top}
C {lab_wire.sym} 920 800 0 0 {name=l50 lab=divider_top}
N 680 1040 940 1040 {lab=divider_bottom}
C {lab_wire.sym} 920 1040 0 0 {name=l51 lab=divider_bottom}
N 680 920 940 920 {lab=preset_level}
N 940 920 1420 920 {lab=preset_level}
N 1420 920 1620 920 {lab=preset_level}
C {lab_wire.sym} 1260 920 0 0 {name=l52 lab=preset_level}
N 1420 890 1420 920 {lab=preset_level}
N 1620 890 1620 920 {lab=preset_level}
N 1420 800 1420 830 {lab=vctrl}
N 1620 800 1620 830 {lab=vctrl}
N 1420 800 1520 800 {lab=vctrl}
N 1520 800 1620 800 {lab=vctrl}
N 1520 760 1520 800 {lab=vctrl}
N 1520 760 1960 760 {lab=vctrl}
N 1960 760 3280 760 {lab=vctrl}
C {capa.sym} 1920 290 0 1 {name=CW1 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1920 320 0 0 {name=l53 lab=vss}
C {capa.sym} 1920 430 0 1 {name=CW2 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1920 460 0 0 {name=l54 lab=vss}
C {capa.sym} 2640 260 0 0 {name=CW3 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2640 290 0 1 {name=l55 lab=vss}
C {capa.sym} 2640 370 0 0 {name=CW4 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2640 400 0 1 {name=l56 lab=vss}
C {capa.sym} 2720 450 0 0 {name=CW5 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2720 480 0 1 {name=l57 lab=vss}
C {capa.sym} 2640 140 0 0 {name=CW6 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2640 170 0 1 {name=l58 lab=vss}
C {capa.sym} 1920 140 0 1 {name=CW7 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1920 170 0 0 {name=l59 lab=vss}
C {capa.sym} 3200 140 0 0 {name=CW8 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 3200 170 0 1 {name=l60 lab=vss}
C {capa.sym} 3200 330 0 0 {name=CW9 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 3200 360 0 1 {name=l61 lab=vss}
C {capa.sym} 120 290 0 0 {name=CW10 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 320 0 1 {name=l62 lab=vss}
C {capa.sym} -120 290 0 0 {name=CW11 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -120 320 0 1 {name=l63 lab=vss}
C {capa.sym} 940 140 0 0 {name=CW12 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 940 170 0 1 {name=l64 lab=vss}
C {capa.sym} 940 240 0 0 {name=CW13 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 940 270 0 1 {name=l65 lab=vss}
C {capa.sym} 940 390 0 0 {name=CW14 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 940 420 0 1 {name=l66 lab=vss}
C {capa.sym} 300 930 0 0 {name=CW15 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 300 960 0 1 {name=l67 lab=vss}
C {capa.sym} -120 970 0 0 {name=CW16 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -120 1000 0 1 {name=l68 lab=vss}
C {capa.sym} 940 830 0 0 {name=CW17 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 940 860 0 1 {name=l69 lab=vss}
C {capa.sym} 940 950 0 0 {name=CW18 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 940 980 0 1 {name=l70 lab=vss}
C {capa.sym} 940 1070 0 0 {name=CW19 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 940 1100 0 1 {name=l71 lab=vss}
C {capa.sym} 1960 790 0 0 {name=CW20 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1960 820 0 1 {name=l72 lab=vss}
