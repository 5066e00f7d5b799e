v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {40 fins, main pull-up, sets the ring current with the load caps} 40 -90 0 0 0.2 0.2 {}
T {40 fins, matches the pull-up, slvt for the least corner spread} 40 10 0 0 0.2 0.2 {}
T {40 fins, main pull-up of the other side} 340 -90 0 0 0.2 0.2 {}
T {40 fins, main pull-down of the other side} 340 10 0 0 0.2 0.2 {}
T {12 fins, about 0.3 of the main, holds the sides in antiphase} 640 -90 0 0 0.2 0.2 {}
T {12 fins, latch pull-down, weak against the main} 640 10 0 0 0.2 0.2 {}
T {12 fins, latch pull-up of the other side} 940 -90 0 0 0.2 0.2 {}
T {12 fins, latch pull-down of the other side} 940 10 0 0 0.2 0.2 {}
T {440 fins, varactor, inverts over the top of the swing as vctrl falls} 40 210 0 0 0.2 0.2 {}
T {440 fins, varactor of the other side} 340 210 0 0 0.2 0.2 {}
T {64 fins, band0 MOS capacitor, binary weight 1, slvt so it inverts over most of the swing} 1320 -190 0 0 0.2 0.2 {}
T {2 fins, scaled with its cap, rvt so the off node can swing below ground without conducting} 1320 -90 0 0 0.2 0.2 {}
T {64 fins, band0 MOS capacitor, binary weight 1, slvt so it inverts over most of the swing} 1320 210 0 0 0.2 0.2 {}
T {2 fins, scaled with its cap, rvt so the off node can swing below ground without conducting} 1320 310 0 0 0.2 0.2 {}
T {128 fins, band1 MOS capacitor, binary weight 2, slvt so it inverts over most of the swing} 1620 -190 0 0 0.2 0.2 {}
T {4 fins, scaled with its cap, rvt so the off node can swing below ground without conducting} 1620 -90 0 0 0.2 0.2 {}
T {128 fins, band1 MOS capacitor, binary weight 2, slvt so it inverts over most of the swing} 1620 210 0 0 0.2 0.2 {}
T {4 fins, scaled with its cap, rvt so the off node can swing below ground without conducting} 1620 310 0 0 0.2 0.2 {}
T {256 fins, band2 MOS capacitor, binary weight 4, slvt so it inverts over most of the swing} 1920 -190 0 0 0.2 0.2 {}
T {8 fins, scaled with its cap, rvt so the off node can swing below ground without conducting} 1920 -90 0 0 0.2 0.2 {}
T {256 fins, band2 MOS capacitor, binary weight 4, slvt so it inverts over most of the swing} 1920 210 0 0 0.2 0.2 {}
T {8 fins, scaled with its cap, rvt so the off node can swing below ground without conducting} 1920 310 0 0 0.2 0.2 {}
T {512 fins, band3 MOS capacitor, binary weight 8, slvt so it inverts over most of the swing} 2220 -190 0 0 0.2 0.2 {}
T {16 fins, scaled with its cap, rvt so the off node can swing below ground without conducting} 2220 -90 0 0 0.2 0.2 {}
T {512 fins, band3 MOS capacitor, binary weight 8, slvt so it inverts over most of the swing} 2220 210 0 0 0.2 0.2 {}
T {16 fins, scaled with its cap, rvt so the off node can swing below ground without conducting} 2220 310 0 0 0.2 0.2 {}
T {1024 fins, band4 MOS capacitor, binary weight 16, slvt so it inverts over most of the swing} 2520 -190 0 0 0.2 0.2 {}
T {32 fins, scaled with its cap, rvt so the off node can swing below ground without conducting} 2520 -90 0 0 0.2 0.2 {}
T {1024 fins, band4 MOS capacitor, binary weight 16, slvt so it inverts over most of the swing} 2520 210 0 0 0.2 0.2 {}
T {32 fins, scaled with its cap, rvt so the off node can swing below ground without conducting} 2520 310 0 0 0.2 0.2 {}
T {640 fins, fixed MOS load, sets the fastest band} -280 410 0 0 0.2 0.2 {}
T {640 fins, fixed MOS load of the other side} -180 460 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -640 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -680 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -720 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -760 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -400 -800 0 0 {name=p6 lab=band4}
C {ipin.sym} -400 -840 0 0 {name=p7 lab=band3}
C {ipin.sym} -400 -880 0 0 {name=p8 lab=band2}
C {ipin.sym} -400 -920 0 0 {name=p9 lab=band1}
C {ipin.sym} -400 -960 0 0 {name=p10 lab=band0}
C {iopin.sym} -400 -1000 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -1040 0 0 {name=p12 lab=vss}
C {devices/asap7_pfet.sym} 0 -100 0 0 {name=N1 model=pmos_slvt nfin=40}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {devices/asap7_nfet.sym} 0 0 0 0 {name=N2 model=nmos_slvt nfin=40}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {devices/asap7_pfet.sym} 300 -100 0 0 {name=N3 model=pmos_slvt nfin=40}
C {lab_pin.sym} 320 -70 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 -130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=vdd}
C {devices/asap7_nfet.sym} 300 0 0 0 {name=N4 model=nmos_slvt nfin=40}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {devices/asap7_pfet.sym} 600 -100 0 0 {name=N5 model=pmos_slvt nfin=12}
C {lab_pin.sym} 620 -70 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 620 -130 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=vdd}
C {devices/asap7_nfet.sym} 600 0 0 0 {name=N6 model=nmos_slvt nfin=12}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vss}
C {devices/asap7_pfet.sym} 900 -100 0 0 {name=N7 model=pmos_slvt nfin=12}
C {lab_pin.sym} 920 -70 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 880 -100 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 920 -130 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -100 0 0 {name=l28 lab=vdd}
C {devices/asap7_nfet.sym} 900 0 0 0 {name=N8 model=nmos_slvt nfin=12}
C {lab_pin.sym} 920 -30 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 920 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l32 lab=vss}
C {devices/asap7_nfet.sym} 0 200 0 0 {name=N9 model=nmos_slvt nfin=440}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=vctrl}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vctrl}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vctrl}
C {devices/asap7_nfet.sym} 300 200 0 0 {name=N10 model=nmos_slvt nfin=440}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=vctrl}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vctrl}
C {devices/asap7_nfet.sym} 1280 -200 0 0 {name=N21 model=nmos_slvt nfin=64}
C {lab_pin.sym} 1260 -200 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 1300 -170 0 0 {name=l42 lab=swp0}
C {lab_pin.sym} 1300 -230 0 0 {name=l200 lab=swp0}
C {lab_pin.sym} 1300 -200 0 0 {name=l201 lab=swp0}
C {devices/asap7_nfet.sym} 1280 -100 0 0 {name=N11 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1300 -130 0 0 {name=l43 lab=swp0}
C {lab_pin.sym} 1260 -100 0 0 {name=l44 lab=band0}
C {lab_pin.sym} 1300 -70 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1300 -100 0 0 {name=l46 lab=vss}
C {devices/asap7_nfet.sym} 1280 200 0 0 {name=N22 model=nmos_slvt nfin=64}
C {lab_pin.sym} 1260 200 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 1300 230 0 0 {name=l48 lab=swn0}
C {lab_pin.sym} 1300 170 0 0 {name=l202 lab=swn0}
C {lab_pin.sym} 1300 200 0 0 {name=l203 lab=swn0}
C {devices/asap7_nfet.sym} 1280 300 0 0 {name=N12 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1300 270 0 0 {name=l49 lab=swn0}
C {lab_pin.sym} 1260 300 0 0 {name=l50 lab=band0}
C {lab_pin.sym} 1300 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1300 300 0 0 {name=l52 lab=vss}
C {devices/asap7_nfet.sym} 1580 -200 0 0 {name=N23 model=nmos_slvt nfin=128}
C {lab_pin.sym} 1560 -200 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 1600 -170 0 0 {name=l54 lab=swp1}
C {lab_pin.sym} 1600 -230 0 0 {name=l204 lab=swp1}
C {lab_pin.sym} 1600 -200 0 0 {name=l205 lab=swp1}
C {devices/asap7_nfet.sym} 1580 -100 0 0 {name=N13 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1600 -130 0 0 {name=l55 lab=swp1}
C {lab_pin.sym} 1560 -100 0 0 {name=l56 lab=band1}
C {lab_pin.sym} 1600 -70 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1600 -100 0 0 {name=l58 lab=vss}
C {devices/asap7_nfet.sym} 1580 200 0 0 {name=N24 model=nmos_slvt nfin=128}
C {lab_pin.sym} 1560 200 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 1600 230 0 0 {name=l60 lab=swn1}
C {lab_pin.sym} 1600 170 0 0 {name=l206 lab=swn1}
C {lab_pin.sym} 1600 200 0 0 {name=l207 lab=swn1}
C {devices/asap7_nfet.sym} 1580 300 0 0 {name=N14 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1600 270 0 0 {name=l61 lab=swn1}
C {lab_pin.sym} 1560 300 0 0 {name=l62 lab=band1}
C {lab_pin.sym} 1600 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1600 300 0 0 {name=l64 lab=vss}
C {devices/asap7_nfet.sym} 1880 -200 0 0 {name=N25 model=nmos_slvt nfin=256}
C {lab_pin.sym} 1860 -200 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 1900 -170 0 0 {name=l66 lab=swp2}
C {lab_pin.sym} 1900 -230 0 0 {name=l208 lab=swp2}
C {lab_pin.sym} 1900 -200 0 0 {name=l209 lab=swp2}
C {devices/asap7_nfet.sym} 1880 -100 0 0 {name=N15 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1900 -130 0 0 {name=l67 lab=swp2}
C {lab_pin.sym} 1860 -100 0 0 {name=l68 lab=band2}
C {lab_pin.sym} 1900 -70 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1900 -100 0 0 {name=l70 lab=vss}
C {devices/asap7_nfet.sym} 1880 200 0 0 {name=N26 model=nmos_slvt nfin=256}
C {lab_pin.sym} 1860 200 0 0 {name=l71 lab=outn}
C {lab_pin.sym} 1900 230 0 0 {name=l72 lab=swn2}
C {lab_pin.sym} 1900 170 0 0 {name=l210 lab=swn2}
C {lab_pin.sym} 1900 200 0 0 {name=l211 lab=swn2}
C {devices/asap7_nfet.sym} 1880 300 0 0 {name=N16 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1900 270 0 0 {name=l73 lab=swn2}
C {lab_pin.sym} 1860 300 0 0 {name=l74 lab=band2}
C {lab_pin.sym} 1900 330 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1900 300 0 0 {name=l76 lab=vss}
C {devices/asap7_nfet.sym} 2180 -200 0 0 {name=N27 model=nmos_slvt nfin=512}
C {lab_pin.sym} 2160 -200 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 2200 -170 0 0 {name=l78 lab=swp3}
C {lab_pin.sym} 2200 -230 0 0 {name=l212 lab=swp3}
C {lab_pin.sym} 2200 -200 0 0 {name=l213 lab=swp3}
C {devices/asap7_nfet.sym} 2180 -100 0 0 {name=N17 model=nmos_rvt nfin=16}
C {lab_pin.sym} 2200 -130 0 0 {name=l79 lab=swp3}
C {lab_pin.sym} 2160 -100 0 0 {name=l80 lab=band3}
C {lab_pin.sym} 2200 -70 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 2200 -100 0 0 {name=l82 lab=vss}
C {devices/asap7_nfet.sym} 2180 200 0 0 {name=N28 model=nmos_slvt nfin=512}
C {lab_pin.sym} 2160 200 0 0 {name=l83 lab=outn}
C {lab_pin.sym} 2200 230 0 0 {name=l84 lab=swn3}
C {lab_pin.sym} 2200 170 0 0 {name=l214 lab=swn3}
C {lab_pin.sym} 2200 200 0 0 {name=l215 lab=swn3}
C {devices/asap7_nfet.sym} 2180 300 0 0 {name=N18 model=nmos_rvt nfin=16}
C {lab_pin.sym} 2200 270 0 0 {name=l85 lab=swn3}
C {lab_pin.sym} 2160 300 0 0 {name=l86 lab=band3}
C {lab_pin.sym} 2200 330 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2200 300 0 0 {name=l88 lab=vss}
C {devices/asap7_nfet.sym} 2480 -200 0 0 {name=N29 model=nmos_slvt nfin=1024}
C {lab_pin.sym} 2460 -200 0 0 {name=l89 lab=outp}
C {lab_pin.sym} 2500 -170 0 0 {name=l90 lab=swp4}
C {lab_pin.sym} 2500 -230 0 0 {name=l216 lab=swp4}
C {lab_pin.sym} 2500 -200 0 0 {name=l217 lab=swp4}
C {devices/asap7_nfet.sym} 2480 -100 0 0 {name=N19 model=nmos_rvt nfin=32}
C {lab_pin.sym} 2500 -130 0 0 {name=l91 lab=swp4}
C {lab_pin.sym} 2460 -100 0 0 {name=l92 lab=band4}
C {lab_pin.sym} 2500 -70 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2500 -100 0 0 {name=l94 lab=vss}
C {devices/asap7_nfet.sym} 2480 200 0 0 {name=N30 model=nmos_slvt nfin=1024}
C {lab_pin.sym} 2460 200 0 0 {name=l95 lab=outn}
C {lab_pin.sym} 2500 230 0 0 {name=l96 lab=swn4}
C {lab_pin.sym} 2500 170 0 0 {name=l218 lab=swn4}
C {lab_pin.sym} 2500 200 0 0 {name=l219 lab=swn4}
C {devices/asap7_nfet.sym} 2480 300 0 0 {name=N20 model=nmos_rvt nfin=32}
C {lab_pin.sym} 2500 270 0 0 {name=l97 lab=swn4}
C {lab_pin.sym} 2460 300 0 0 {name=l98 lab=band4}
C {lab_pin.sym} 2500 330 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2500 300 0 0 {name=l100 lab=vss}
C {devices/asap7_nfet.sym} -320 400 0 0 {name=N31 model=nmos_slvt nfin=640}
C {lab_pin.sym} -340 400 0 0 {name=l101 lab=outp}
C {lab_pin.sym} -300 430 0 0 {name=l102 lab=vss}
C {lab_pin.sym} -300 370 0 0 {name=l220 lab=vss}
C {lab_pin.sym} -300 400 0 0 {name=l221 lab=vss}
C {devices/asap7_nfet.sym} -220 400 0 0 {name=N32 model=nmos_slvt nfin=640}
C {lab_pin.sym} -240 400 0 0 {name=l103 lab=outn}
C {lab_pin.sym} -200 430 0 0 {name=l104 lab=vss}
C {lab_pin.sym} -200 370 0 0 {name=l222 lab=vss}
C {lab_pin.sym} -200 400 0 0 {name=l223 lab=vss}
C {capa.sym} -600 800 0 0 {name=C100 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -600 770 0 0 {name=l105 lab=inp}
C {lab_pin.sym} -600 830 0 0 {name=l106 lab=vss}
C {capa.sym} -700 800 0 0 {name=C101 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -700 770 0 0 {name=l107 lab=inn}
C {lab_pin.sym} -700 830 0 0 {name=l108 lab=vss}
C {capa.sym} -800 800 0 0 {name=C102 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -800 770 0 0 {name=l109 lab=outp}
C {lab_pin.sym} -800 830 0 0 {name=l110 lab=vss}
C {capa.sym} -900 800 0 0 {name=C103 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -900 770 0 0 {name=l111 lab=outn}
C {lab_pin.sym} -900 830 0 0 {name=l112 lab=vss}
C {capa.sym} -1000 800 0 0 {name=C104 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -1000 770 0 0 {name=l113 lab=vctrl}
C {lab_pin.sym} -1000 830 0 0 {name=l114 lab=vss}
C {capa.sym} -600 920 0 0 {name=C105 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -600 890 0 0 {name=l115 lab=band0}
C {lab_pin.sym} -600 950 0 0 {name=l116 lab=vss}
C {capa.sym} -700 920 0 0 {name=C106 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -700 890 0 0 {name=l117 lab=band1}
C {lab_pin.sym} -700 950 0 0 {name=l118 lab=vss}
C {capa.sym} -800 920 0 0 {name=C107 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -800 890 0 0 {name=l119 lab=band2}
C {lab_pin.sym} -800 950 0 0 {name=l120 lab=vss}
C {capa.sym} -900 920 0 0 {name=C108 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -900 890 0 0 {name=l121 lab=band3}
C {lab_pin.sym} -900 950 0 0 {name=l122 lab=vss}
C {capa.sym} -1000 920 0 0 {name=C109 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -1000 890 0 0 {name=l123 lab=band4}
C {lab_pin.sym} -1000 950 0 0 {name=l124 lab=vss}
C {capa.sym} -600 1040 0 0 {name=C110 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -600 1010 0 0 {name=l125 lab=swp0}
C {lab_pin.sym} -600 1070 0 0 {name=l126 lab=vss}
C {capa.sym} -700 1040 0 0 {name=C111 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -700 1010 0 0 {name=l127 lab=swp1}
C {lab_pin.sym} -700 1070 0 0 {name=l128 lab=vss}
C {capa.sym} -800 1040 0 0 {name=C112 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -800 1010 0 0 {name=l129 lab=swp2}
C {lab_pin.sym} -800 1070 0 0 {name=l130 lab=vss}
C {capa.sym} -900 1040 0 0 {name=C113 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -900 1010 0 0 {name=l131 lab=swp3}
C {lab_pin.sym} -900 1070 0 0 {name=l132 lab=vss}
C {capa.sym} -1000 1040 0 0 {name=C114 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -1000 1010 0 0 {name=l133 lab=swp4}
C {lab_pin.sym} -1000 1070 0 0 {name=l134 lab=vss}
C {capa.sym} -600 1160 0 0 {name=C115 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -600 1130 0 0 {name=l135 lab=swn0}
C {lab_pin.sym} -600 1190 0 0 {name=l136 lab=vss}
C {capa.sym} -700 1160 0 0 {name=C116 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -700 1130 0 0 {name=l137 lab=swn1}
C {lab_pin.sym} -700 1190 0 0 {name=l138 lab=vss}
C {capa.sym} -800 1160 0 0 {name=C117 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -800 1130 0 0 {name=l139 lab=swn2}
C {lab_pin.sym} -800 1190 0 0 {name=l140 lab=vss}
C {capa.sym} -900 1160 0 0 {name=C118 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -900 1130 0 0 {name=l141 lab=swn3}
C {lab_pin.sym} -900 1190 0 0 {name=l142 lab=vss}
C {capa.sym} -1000 1160 0 0 {name=C119 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -1000 1130 0 0 {name=l143 lab=swn4}
C {lab_pin.sym} -1000 1190 0 0 {name=l144 lab=vss}
