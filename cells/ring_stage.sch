v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {40 fins, main pull-up,
sets the ring current
with the load caps} 110 -140 0 0 0.2 0.2 {}
T {40 fins, matches the
pull-up, slvt for the
least corner spread} 110 20 0 0 0.2 0.2 {}
T {440 fins, varactor, inverts over
the top of the swing as vctrl falls} 490 -20 0 0 0.2 0.2 {}
T {576 fins, fixed MOS load,
puts the fastest band
12% over 4.8 GHz at ss_hot} 760 -20 0 0 0.2 0.2 {}
T {74 fins, band0 MOS capacitor,
binary weight 1, puts band 31
10% below 3.2 GHz at ff_cold} 920 -30 0 0 0.2 0.2 {}
T {2 fins, scaled with its cap,
rvt so the off node can swing
below ground without conducting} 1190 120 0 0 0.2 0.2 {}
T {148 fins, band1 MOS capacitor,
binary weight 2, slvt so it
inverts over most of the swing} 1380 -30 0 0 0.2 0.2 {}
T {4 fins, scaled with its cap,
rvt so the off node can swing
below ground without conducting} 1650 120 0 0 0.2 0.2 {}
T {296 fins, band2 MOS capacitor,
binary weight 4, slvt so it
inverts over most of the swing} 1840 -30 0 0 0.2 0.2 {}
T {8 fins, scaled with its cap,
rvt so the off node can swing
below ground without conducting} 2110 120 0 0 0.2 0.2 {}
T {592 fins, band3 MOS capacitor,
binary weight 8, slvt so it
inverts over most of the swing} 2300 -30 0 0 0.2 0.2 {}
T {16 fins, scaled with its cap,
rvt so the off node can swing
below ground without conducting} 2570 120 0 0 0.2 0.2 {}
T {1184 fins, band4 MOS capacitor,
binary weight 16, slvt so it
inverts over most of the swing} 2760 -30 0 0 0.2 0.2 {}
T {32 fins, scaled with its cap,
rvt so the off node can swing
below ground without conducting} 3030 120 0 0 0.2 0.2 {}
T {12 fins, about 0.3 of the main,
holds the sides in antiphase} 3530 -140 0 0 0.2 0.2 {}
T {12 fins, latch pull-down,
weak against the main} 3530 20 0 0 0.2 0.2 {}
T {local wire load} 270 130 0 0 0.2 0.2 {}
T {local wire load} 930 190 0 0 0.2 0.2 {}
T {local wire load} 1390 190 0 0 0.2 0.2 {}
T {local wire load} 1850 190 0 0 0.2 0.2 {}
T {local wire load} 2310 190 0 0 0.2 0.2 {}
T {local wire load} 2770 190 0 0 0.2 0.2 {}
T {local wire load} 1200 60 0 0 0.2 0.2 {}
T {local wire load} 1660 60 0 0 0.2 0.2 {}
T {local wire load} 2120 60 0 0 0.2 0.2 {}
T {local wire load} 2580 60 0 0 0.2 0.2 {}
T {local wire load} 3040 60 0 0 0.2 0.2 {}
T {40 fins, main pull-up
of the outp side} 110 400 0 0 0.2 0.2 {}
T {40 fins, main pull-down
of the outp side} 110 560 0 0 0.2 0.2 {}
T {440 fins, varactor
of the outp side} 490 520 0 0 0.2 0.2 {}
T {576 fins, fixed MOS load
of the outp side} 760 520 0 0 0.2 0.2 {}
T {74 fins, band0 MOS capacitor,
binary weight 1, slvt so it
inverts over most of the swing} 920 510 0 0 0.2 0.2 {}
T {2 fins, scaled with its cap,
rvt so the off node can swing
below ground without conducting} 1190 660 0 0 0.2 0.2 {}
T {148 fins, band1 MOS capacitor,
binary weight 2, slvt so it
inverts over most of the swing} 1380 510 0 0 0.2 0.2 {}
T {4 fins, scaled with its cap,
rvt so the off node can swing
below ground without conducting} 1650 660 0 0 0.2 0.2 {}
T {296 fins, band2 MOS capacitor,
binary weight 4, slvt so it
inverts over most of the swing} 1840 510 0 0 0.2 0.2 {}
T {8 fins, scaled with its cap,
rvt so the off node can swing
below ground without conducting} 2110 660 0 0 0.2 0.2 {}
T {592 fins, band3 MOS capacitor,
binary weight 8, slvt so it
inverts over most of the swing} 2300 510 0 0 0.2 0.2 {}
T {16 fins, scaled with its cap,
rvt so the off node can swing
below ground without conducting} 2570 660 0 0 0.2 0.2 {}
T {1184 fins, band4 MOS capacitor,
binary weight 16, slvt so it
inverts over most of the swing} 2760 510 0 0 0.2 0.2 {}
T {32 fins, scaled with its cap,
rvt so the off node can swing
below ground without conducting} 3030 660 0 0 0.2 0.2 {}
T {12 fins, latch pull-up
onto outn} 3530 400 0 0 0.2 0.2 {}
T {12 fins, latch pull-down
onto outn} 3530 560 0 0 0.2 0.2 {}
T {local wire load} 1200 600 0 0 0.2 0.2 {}
T {local wire load} 1660 600 0 0 0.2 0.2 {}
T {local wire load} 2120 600 0 0 0.2 0.2 {}
T {local wire load} 2580 600 0 0 0.2 0.2 {}
T {local wire load} 3040 600 0 0 0.2 0.2 {}
N -200 -220 20 -220 {lab=vdd}
N 20 -220 3440 -220 {lab=vdd}
N -200 220 20 220 {lab=vss}
N 20 220 360 220 {lab=vss}
N 360 220 690 220 {lab=vss}
N 690 220 1010 220 {lab=vss}
N 1010 220 1090 220 {lab=vss}
N 1090 220 1180 220 {lab=vss}
N 1180 220 1470 220 {lab=vss}
N 1470 220 1550 220 {lab=vss}
N 1550 220 1640 220 {lab=vss}
N 1640 220 1930 220 {lab=vss}
N 1930 220 2010 220 {lab=vss}
N 2010 220 2100 220 {lab=vss}
N 2100 220 2390 220 {lab=vss}
N 2390 220 2470 220 {lab=vss}
N 2470 220 2560 220 {lab=vss}
N 2560 220 2850 220 {lab=vss}
N 2850 220 2930 220 {lab=vss}
N 2930 220 3020 220 {lab=vss}
N 3020 220 3440 220 {lab=vss}
N -160 -50 -40 -50 {lab=inp}
N -20 -100 -40 -100 {lab=inp}
N -40 -100 -40 -50 {lab=inp}
N -40 -50 -40 0 {lab=inp}
N -40 0 -20 0 {lab=inp}
N 20 -70 20 -50 {lab=outn}
N 20 -50 20 -30 {lab=outn}
N 20 -130 20 -220 {lab=vdd}
N 20 0 40 0 {lab=vss}
N 40 0 40 30 {lab=vss}
N 40 30 20 30 {lab=vss}
N 20 30 20 220 {lab=vss}
N 20 -50 450 -50 {lab=outn}
N 450 -50 720 -50 {lab=outn}
N 720 -50 1120 -50 {lab=outn}
N 1120 -50 1580 -50 {lab=outn}
N 1580 -50 2040 -50 {lab=outn}
N 2040 -50 2500 -50 {lab=outn}
N 2500 -50 2960 -50 {lab=outn}
N 2960 -50 3260 -50 {lab=outn}
N 3260 -50 3380 -50 {lab=outn}
N 450 -50 450 -30 {lab=outn}
N 420 10 450 10 {lab=vctrl}
N 450 10 480 10 {lab=vctrl}
N 420 10 420 80 {lab=vctrl}
N 420 80 360 80 {lab=vctrl}
N 360 80 320 80 {lab=vctrl}
N 360 140 360 220 {lab=vss}
N 720 -50 720 -30 {lab=outn}
N 690 10 720 10 {lab=vss}
N 720 10 750 10 {lab=vss}
N 690 10 690 220 {lab=vss}
N 1120 -50 1120 -30 {lab=outn}
N 1090 10 1120 10 {lab=swn0}
N 1120 10 1150 10 {lab=swn0}
N 1150 10 1180 10 {lab=swn0}
N 1090 10 1090 60 {lab=swn0}
N 1090 60 1090 110 {lab=swn0}
N 1180 70 1180 220 {lab=vss}
N 1090 140 1110 140 {lab=vss}
N 1110 140 1110 170 {lab=vss}
N 1110 170 1090 170 {lab=vss}
N 1090 170 1090 220 {lab=vss}
N 970 140 1010 140 {lab=band0}
N 1010 140 1050 140 {lab=band0}
N 1010 200 1010 220 {lab=vss}
N 1580 -50 1580 -30 {lab=outn}
N 1550 10 1580 10 {lab=swn1}
N 1580 10 1610 10 {lab=swn1}
N 1610 10 1640 10 {lab=swn1}
N 1550 10 1550 60 {lab=swn1}
N 1550 60 1550 110 {lab=swn1}
N 1640 70 1640 220 {lab=vss}
N 1550 140 1570 140 {lab=vss}
N 1570 140 1570 170 {lab=vss}
N 1570 170 1550 170 {lab=vss}
N 1550 170 1550 220 {lab=vss}
N 1430 140 1470 140 {lab=band1}
N 1470 140 1510 140 {lab=band1}
N 1470 200 1470 220 {lab=vss}
N 2040 -50 2040 -30 {lab=outn}
N 2010 10 2040 10 {lab=swn2}
N 2040 10 2070 10 {lab=swn2}
N 2070 10 2100 10 {lab=swn2}
N 2010 10 2010 60 {lab=swn2}
N 2010 60 2010 110 {lab=swn2}
N 2100 70 2100 220 {lab=vss}
N 2010 140 2030 140 {lab=vss}
N 2030 140 2030 170 {lab=vss}
N 2030 170 2010 170 {lab=vss}
N 2010 170 2010 220 {lab=vss}
N 1890 140 1930 140 {lab=band2}
N 1930 140 1970 140 {lab=band2}
N 1930 200 1930 220 {lab=vss}
N 2500 -50 2500 -30 {lab=outn}
N 2470 10 2500 10 {lab=swn3}
N 2500 10 2530 10 {lab=swn3}
N 2530 10 2560 10 {lab=swn3}
N 2470 10 2470 60 {lab=swn3}
N 2470 60 2470 110 {lab=swn3}
N 2560 70 2560 220 {lab=vss}
N 2470 140 2490 140 {lab=vss}
N 2490 140 2490 170 {lab=vss}
N 2490 170 2470 170 {lab=vss}
N 2470 170 2470 220 {lab=vss}
N 2350 140 2390 140 {lab=band3}
N 2390 140 2430 140 {lab=band3}
N 2390 200 2390 220 {lab=vss}
N 2960 -50 2960 -30 {lab=outn}
N 2930 10 2960 10 {lab=swn4}
N 2960 10 2990 10 {lab=swn4}
N 2990 10 3020 10 {lab=swn4}
N 2930 10 2930 60 {lab=swn4}
N 2930 60 2930 110 {lab=swn4}
N 3020 70 3020 220 {lab=vss}
N 2930 140 2950 140 {lab=vss}
N 2950 140 2950 170 {lab=vss}
N 2950 170 2930 170 {lab=vss}
N 2930 170 2930 220 {lab=vss}
N 2810 140 2850 140 {lab=band4}
N 2850 140 2890 140 {lab=band4}
N 2850 200 2850 220 {lab=vss}
N 3260 -50 3260 -150 {lab=outn}
N 3260 -150 3300 -150 {lab=outn}
N 3400 -100 3380 -100 {lab=outn}
N 3380 -100 3380 -50 {lab=outn}
N 3380 -50 3380 0 {lab=outn}
N 3380 0 3400 0 {lab=outn}
N 3440 -70 3440 -50 {lab=outp}
N 3440 -50 3440 -30 {lab=outp}
N 3440 -50 3500 -50 {lab=outp}
N 3440 -130 3440 -220 {lab=vdd}
N 3440 0 3460 0 {lab=vss}
N 3460 0 3460 30 {lab=vss}
N 3460 30 3440 30 {lab=vss}
N 3440 30 3440 220 {lab=vss}
N -200 320 20 320 {lab=vdd}
N 20 320 3440 320 {lab=vdd}
N -200 760 20 760 {lab=vss}
N 20 760 690 760 {lab=vss}
N 690 760 1090 760 {lab=vss}
N 1090 760 1180 760 {lab=vss}
N 1180 760 1550 760 {lab=vss}
N 1550 760 1640 760 {lab=vss}
N 1640 760 2010 760 {lab=vss}
N 2010 760 2100 760 {lab=vss}
N 2100 760 2470 760 {lab=vss}
N 2470 760 2560 760 {lab=vss}
N 2560 760 2930 760 {lab=vss}
N 2930 760 3020 760 {lab=vss}
N 3020 760 3440 760 {lab=vss}
N -160 490 -40 490 {lab=inn}
N -20 440 -40 440 {lab=inn}
N -40 440 -40 490 {lab=inn}
N -40 490 -40 540 {lab=inn}
N -40 540 -20 540 {lab=inn}
N 20 470 20 490 {lab=outp}
N 20 490 20 510 {lab=outp}
N 20 410 20 320 {lab=vdd}
N 20 540 40 540 {lab=vss}
N 40 540 40 570 {lab=vss}
N 40 570 20 570 {lab=vss}
N 20 570 20 760 {lab=vss}
N 20 490 450 490 {lab=outp}
N 450 490 720 490 {lab=outp}
N 720 490 1120 490 {lab=outp}
N 1120 490 1580 490 {lab=outp}
N 1580 490 2040 490 {lab=outp}
N 2040 490 2500 490 {lab=outp}
N 2500 490 2960 490 {lab=outp}
N 2960 490 3260 490 {lab=outp}
N 3260 490 3380 490 {lab=outp}
N 450 490 450 510 {lab=outp}
N 420 550 450 550 {lab=vctrl}
N 450 550 480 550 {lab=vctrl}
N 420 550 420 620 {lab=vctrl}
N 420 620 380 620 {lab=vctrl}
N 720 490 720 510 {lab=outp}
N 690 550 720 550 {lab=vss}
N 720 550 750 550 {lab=vss}
N 690 550 690 760 {lab=vss}
N 1120 490 1120 510 {lab=outp}
N 1090 550 1120 550 {lab=swp0}
N 1120 550 1150 550 {lab=swp0}
N 1150 550 1180 550 {lab=swp0}
N 1090 550 1090 600 {lab=swp0}
N 1090 600 1090 650 {lab=swp0}
N 1180 610 1180 760 {lab=vss}
N 1090 680 1110 680 {lab=vss}
N 1110 680 1110 710 {lab=vss}
N 1110 710 1090 710 {lab=vss}
N 1090 710 1090 760 {lab=vss}
N 1010 680 1050 680 {lab=band0}
N 1580 490 1580 510 {lab=outp}
N 1550 550 1580 550 {lab=swp1}
N 1580 550 1610 550 {lab=swp1}
N 1610 550 1640 550 {lab=swp1}
N 1550 550 1550 600 {lab=swp1}
N 1550 600 1550 650 {lab=swp1}
N 1640 610 1640 760 {lab=vss}
N 1550 680 1570 680 {lab=vss}
N 1570 680 1570 710 {lab=vss}
N 1570 710 1550 710 {lab=vss}
N 1550 710 1550 760 {lab=vss}
N 1470 680 1510 680 {lab=band1}
N 2040 490 2040 510 {lab=outp}
N 2010 550 2040 550 {lab=swp2}
N 2040 550 2070 550 {lab=swp2}
N 2070 550 2100 550 {lab=swp2}
N 2010 550 2010 600 {lab=swp2}
N 2010 600 2010 650 {lab=swp2}
N 2100 610 2100 760 {lab=vss}
N 2010 680 2030 680 {lab=vss}
N 2030 680 2030 710 {lab=vss}
N 2030 710 2010 710 {lab=vss}
N 2010 710 2010 760 {lab=vss}
N 1930 680 1970 680 {lab=band2}
N 2500 490 2500 510 {lab=outp}
N 2470 550 2500 550 {lab=swp3}
N 2500 550 2530 550 {lab=swp3}
N 2530 550 2560 550 {lab=swp3}
N 2470 550 2470 600 {lab=swp3}
N 2470 600 2470 650 {lab=swp3}
N 2560 610 2560 760 {lab=vss}
N 2470 680 2490 680 {lab=vss}
N 2490 680 2490 710 {lab=vss}
N 2490 710 2470 710 {lab=vss}
N 2470 710 2470 760 {lab=vss}
N 2390 680 2430 680 {lab=band3}
N 2960 490 2960 510 {lab=outp}
N 2930 550 2960 550 {lab=swp4}
N 2960 550 2990 550 {lab=swp4}
N 2990 550 3020 550 {lab=swp4}
N 2930 550 2930 600 {lab=swp4}
N 2930 600 2930 650 {lab=swp4}
N 3020 610 3020 760 {lab=vss}
N 2930 680 2950 680 {lab=vss}
N 2950 680 2950 710 {lab=vss}
N 2950 710 2930 710 {lab=vss}
N 2930 710 2930 760 {lab=vss}
N 2850 680 2890 680 {lab=band4}
N 3260 490 3260 390 {lab=outp}
N 3260 390 3300 390 {lab=outp}
N 3400 440 3380 440 {lab=outp}
N 3380 440 3380 490 {lab=outp}
N 3380 490 3380 540 {lab=outp}
N 3380 540 3400 540 {lab=outp}
N 3440 470 3440 490 {lab=outn}
N 3440 490 3440 510 {lab=outn}
N 3440 490 3500 490 {lab=outn}
N 3440 410 3440 320 {lab=vdd}
N 3440 540 3460 540 {lab=vss}
N 3460 540 3460 570 {lab=vss}
N 3460 570 3440 570 {lab=vss}
N 3440 570 3440 760 {lab=vss}
C {ipin.sym} -160 -50 0 0 {name=p1 lab=inp}
C {ipin.sym} -160 490 0 0 {name=p2 lab=inn}
C {opin.sym} 3300 390 0 0 {name=p3 lab=outp}
C {opin.sym} 3300 -150 0 0 {name=p4 lab=outn}
C {ipin.sym} 320 80 0 0 {name=p5 lab=vctrl}
C {ipin.sym} 2810 140 0 0 {name=p6 lab=band4}
C {ipin.sym} 2350 140 0 0 {name=p7 lab=band3}
C {ipin.sym} 1890 140 0 0 {name=p8 lab=band2}
C {ipin.sym} 1430 140 0 0 {name=p9 lab=band1}
C {ipin.sym} 970 140 0 0 {name=p10 lab=band0}
C {iopin.sym} -200 -220 0 1 {name=p11 lab=vdd}
C {iopin.sym} -200 220 0 1 {name=p12 lab=vss}
C {lab_pin.sym} -200 320 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -200 760 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 3500 -50 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 3500 490 0 1 {name=l4 lab=outn}
C {lab_pin.sym} 380 620 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 1010 680 0 0 {name=l6 lab=band0}
C {lab_pin.sym} 1470 680 0 0 {name=l7 lab=band1}
C {lab_pin.sym} 1930 680 0 0 {name=l8 lab=band2}
C {lab_pin.sym} 2390 680 0 0 {name=l9 lab=band3}
C {lab_pin.sym} 2850 680 0 0 {name=l10 lab=band4}
C {lab_wire.sym} 1090 60 3 0 {name=l11 lab=swn0}
C {lab_wire.sym} 1550 60 3 0 {name=l12 lab=swn1}
C {lab_wire.sym} 2010 60 3 0 {name=l13 lab=swn2}
C {lab_wire.sym} 2470 60 3 0 {name=l14 lab=swn3}
C {lab_wire.sym} 2930 60 3 0 {name=l15 lab=swn4}
C {lab_wire.sym} 1090 600 3 0 {name=l16 lab=swp0}
C {lab_wire.sym} 1550 600 3 0 {name=l17 lab=swp1}
C {lab_wire.sym} 2010 600 3 0 {name=l18 lab=swp2}
C {lab_wire.sym} 2470 600 3 0 {name=l19 lab=swp3}
C {lab_wire.sym} 2930 600 3 0 {name=l20 lab=swp4}
C {lab_pin.sym} 20 -100 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 3440 -100 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 3440 440 0 1 {name=l24 lab=vdd}
C {devices/asap7_pfet.sym} 0 -100 0 0 {name=N1 model=pmos_slvt nfin=40}
C {devices/asap7_nfet.sym} 0 0 0 0 {name=N2 model=nmos_slvt nfin=40}
C {devices/asap7_pfet.sym} 0 440 0 0 {name=N3 model=pmos_slvt nfin=40}
C {devices/asap7_nfet.sym} 0 540 0 0 {name=N4 model=nmos_slvt nfin=40}
C {devices/asap7_pfet.sym} 3420 440 0 0 {name=N5 model=pmos_slvt nfin=12}
C {devices/asap7_nfet.sym} 3420 540 0 0 {name=N6 model=nmos_slvt nfin=12}
C {devices/asap7_pfet.sym} 3420 -100 0 0 {name=N7 model=pmos_slvt nfin=12}
C {devices/asap7_nfet.sym} 3420 0 0 0 {name=N8 model=nmos_slvt nfin=12}
C {devices/asap7_nfet.sym} 450 530 1 0 {name=N9 model=nmos_slvt nfin=440}
C {devices/asap7_nfet.sym} 450 -10 1 0 {name=N10 model=nmos_slvt nfin=440}
C {devices/asap7_nfet.sym} 1120 530 1 0 {name=N21 model=nmos_slvt nfin=74}
C {devices/asap7_nfet.sym} 1070 680 0 0 {name=N11 model=nmos_rvt nfin=2}
C {devices/asap7_nfet.sym} 1120 -10 1 0 {name=N22 model=nmos_slvt nfin=74}
C {devices/asap7_nfet.sym} 1070 140 0 0 {name=N12 model=nmos_rvt nfin=2}
C {devices/asap7_nfet.sym} 1580 530 1 0 {name=N23 model=nmos_slvt nfin=148}
C {devices/asap7_nfet.sym} 1530 680 0 0 {name=N13 model=nmos_rvt nfin=4}
C {devices/asap7_nfet.sym} 1580 -10 1 0 {name=N24 model=nmos_slvt nfin=148}
C {devices/asap7_nfet.sym} 1530 140 0 0 {name=N14 model=nmos_rvt nfin=4}
C {devices/asap7_nfet.sym} 2040 530 1 0 {name=N25 model=nmos_slvt nfin=296}
C {devices/asap7_nfet.sym} 1990 680 0 0 {name=N15 model=nmos_rvt nfin=8}
C {devices/asap7_nfet.sym} 2040 -10 1 0 {name=N26 model=nmos_slvt nfin=296}
C {devices/asap7_nfet.sym} 1990 140 0 0 {name=N16 model=nmos_rvt nfin=8}
C {devices/asap7_nfet.sym} 2500 530 1 0 {name=N27 model=nmos_slvt nfin=592}
C {devices/asap7_nfet.sym} 2450 680 0 0 {name=N17 model=nmos_rvt nfin=16}
C {devices/asap7_nfet.sym} 2500 -10 1 0 {name=N28 model=nmos_slvt nfin=592}
C {devices/asap7_nfet.sym} 2450 140 0 0 {name=N18 model=nmos_rvt nfin=16}
C {devices/asap7_nfet.sym} 2960 530 1 0 {name=N29 model=nmos_slvt nfin=1184}
C {devices/asap7_nfet.sym} 2910 680 0 0 {name=N19 model=nmos_rvt nfin=32}
C {devices/asap7_nfet.sym} 2960 -10 1 0 {name=N30 model=nmos_slvt nfin=1184}
C {devices/asap7_nfet.sym} 2910 140 0 0 {name=N20 model=nmos_rvt nfin=32}
C {devices/asap7_nfet.sym} 720 530 1 0 {name=N31 model=nmos_slvt nfin=576}
C {devices/asap7_nfet.sym} 720 -10 1 0 {name=N32 model=nmos_slvt nfin=576}
C {capa.sym} 360 110 0 1 {name=C104 value="\{0.15f*wires\}" m=1}
C {capa.sym} 1010 170 0 1 {name=C105 value="\{0.15f*wires\}" m=1}
C {capa.sym} 1470 170 0 1 {name=C106 value="\{0.15f*wires\}" m=1}
C {capa.sym} 1930 170 0 1 {name=C107 value="\{0.15f*wires\}" m=1}
C {capa.sym} 2390 170 0 1 {name=C108 value="\{0.15f*wires\}" m=1}
C {capa.sym} 2850 170 0 1 {name=C109 value="\{0.15f*wires\}" m=1}
C {capa.sym} 1180 580 0 0 {name=C110 value="\{0.15f*wires\}" m=1}
C {capa.sym} 1640 580 0 0 {name=C111 value="\{0.15f*wires\}" m=1}
C {capa.sym} 2100 580 0 0 {name=C112 value="\{0.15f*wires\}" m=1}
C {capa.sym} 2560 580 0 0 {name=C113 value="\{0.15f*wires\}" m=1}
C {capa.sym} 3020 580 0 0 {name=C114 value="\{0.15f*wires\}" m=1}
C {capa.sym} 1180 40 0 0 {name=C115 value="\{0.15f*wires\}" m=1}
C {capa.sym} 1640 40 0 0 {name=C116 value="\{0.15f*wires\}" m=1}
C {capa.sym} 2100 40 0 0 {name=C117 value="\{0.15f*wires\}" m=1}
C {capa.sym} 2560 40 0 0 {name=C118 value="\{0.15f*wires\}" m=1}
C {capa.sym} 3020 40 0 0 {name=C119 value="\{0.15f*wires\}" m=1}
