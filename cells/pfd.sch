v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 160 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 1360 0 0 {name=p2 lab=fdiv}
C {opin.sym} 2160 110 0 0 {name=p3 lab=up}
C {opin.sym} 2160 300 0 0 {name=p4 lab=upb}
C {opin.sym} 2160 1310 0 0 {name=p5 lab=dn}
C {opin.sym} 2160 1500 0 0 {name=p6 lab=dnb}
C {iopin.sym} -200 0 0 1 {name=p7 lab=vdd}
C {iopin.sym} -200 400 0 1 {name=p8 lab=vss}
N -200 0 1780 0 {lab=vdd}
N -200 400 1780 400 {lab=vss}
C {devices/asap7_pfet.sym} 0 60 0 0 {name=NU1 model=pmos_slvt nfin=2}
T {2 fins, blocks precharge
while reset is high} 100 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 60 0 0 {name=l1 lab=reset}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=vdd}
C {devices/asap7_pfet.sym} 0 160 0 0 {name=NU2 model=pmos_slvt nfin=2}
T {2 fins, precharges the
armed node while the
clock is low} 100 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 160 0 1 {name=l3 lab=vdd}
C {devices/asap7_nfet.sym} 0 340 0 0 {name=NU3 model=nmos_slvt nfin=4}
T {4 fins slvt, clears the
armed node quickly on reset} 100 330 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 340 0 0 {name=l4 lab=reset}
C {lab_pin.sym} 20 340 0 1 {name=l5 lab=vss}
N 20 0 20 30 {lab=vdd}
N 20 90 20 110 {lab=ref_top}
N 20 110 20 130 {lab=ref_top}
N 20 190 20 250 {lab=ref_armed}
N 20 250 20 310 {lab=ref_armed}
N 20 370 20 400 {lab=vss}
N -200 160 -120 160 {lab=ref}
N -120 160 -20 160 {lab=ref}
N 20 110 260 110 {lab=ref_top}
C {lab_wire.sym} 240 110 0 0 {name=l6 lab=ref_top}
N 20 250 260 250 {lab=ref_armed}
N 260 250 360 250 {lab=ref_armed}
C {lab_wire.sym} 350 250 0 0 {name=l7 lab=ref_armed}
C {devices/asap7_pfet.sym} 440 60 0 0 {name=NU4 model=pmos_slvt nfin=8}
T {8 fins slvt, sets the state
node quickly on reset} 540 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 60 0 1 {name=l8 lab=vdd}
C {devices/asap7_nfet.sym} 440 220 0 0 {name=NU5 model=nmos_slvt nfin=4}
T {4 fins, evaluates on the
rising clock edge} 540 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 220 0 0 {name=l9 lab=ref}
C {lab_pin.sym} 460 220 0 1 {name=l10 lab=vss}
C {devices/asap7_nfet.sym} 440 340 0 0 {name=NU6 model=nmos_slvt nfin=4}
T {4 fins, evaluates only
while armed} 540 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 340 0 1 {name=l11 lab=vss}
N 460 0 460 30 {lab=vdd}
N 460 90 460 130 {lab=ref_latch_n}
N 460 130 460 190 {lab=ref_latch_n}
N 460 250 460 280 {lab=ref_foot}
N 460 280 460 310 {lab=ref_foot}
N 460 370 460 400 {lab=vss}
N 360 60 420 60 {lab=ref_armed}
N 360 60 360 250 {lab=ref_armed}
N 360 250 360 340 {lab=ref_armed}
N 360 340 420 340 {lab=ref_armed}
N 460 280 720 280 {lab=ref_foot}
C {lab_wire.sym} 700 280 0 0 {name=l12 lab=ref_foot}
N 460 130 720 130 {lab=ref_latch_n}
N 720 130 820 130 {lab=ref_latch_n}
C {lab_wire.sym} 700 130 0 0 {name=l13 lab=ref_latch_n}
C {devices/asap7_pfet.sym} 1320 60 0 0 {name=NU13 model=pmos_slvt nfin=1}
T {1 fin, weak keeper for
the idle state node} 1420 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 60 0 1 {name=l14 lab=vdd}
N 1340 0 1340 30 {lab=vdd}
N 1340 90 1340 130 {lab=ref_latch_n}
N 1260 60 1300 60 {lab=ref_latch}
N 1260 60 1260 100 {lab=ref_latch}
N 900 100 1260 100 {lab=ref_latch}
C {devices/asap7_pfet.sym} 880 60 0 0 {name=NU7 model=pmos_slvt nfin=4}
T {4 fins slvt, drives the NAND
and the complement} 980 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 60 0 1 {name=l15 lab=vdd}
C {devices/asap7_nfet.sym} 880 340 0 0 {name=NU8 model=nmos_slvt nfin=4}
T {4 fins slvt, drives the NAND
and the complement} 980 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 340 0 1 {name=l16 lab=vss}
N 900 0 900 30 {lab=vdd}
N 900 90 900 100 {lab=ref_latch}
N 900 100 900 280 {lab=ref_latch}
N 900 280 900 310 {lab=ref_latch}
N 900 370 900 400 {lab=vss}
N 820 60 860 60 {lab=ref_latch_n}
N 820 60 820 130 {lab=ref_latch_n}
N 820 130 820 340 {lab=ref_latch_n}
N 820 340 860 340 {lab=ref_latch_n}
N 820 130 1340 130 {lab=ref_latch_n}
N 1340 130 1700 130 {lab=ref_latch_n}
N 900 280 1160 280 {lab=ref_latch}
N 1160 280 1700 280 {lab=ref_latch}
C {lab_wire.sym} 1400 280 0 0 {name=l17 lab=ref_latch}
C {devices/asap7_pfet.sym} 1760 260 0 0 {name=NU9 model=pmos_slvt nfin=6}
T {6 fins, drives a 16-fin
switch gate} 1860 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 260 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1780 230 0 1 {name=l19 lab=vdd}
C {devices/asap7_nfet.sym} 1760 340 0 0 {name=NU10 model=nmos_slvt nfin=6}
T {6 fins, drives a 16-fin
switch gate} 1860 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 340 0 1 {name=l20 lab=vss}
C {devices/asap7_pfet.sym} 1760 60 0 0 {name=NU11 model=pmos_slvt nfin=8}
T {8 fins slvt, drives a 16-fin
switch gate one stage after
the state node} 1860 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 60 0 1 {name=l21 lab=vdd}
C {devices/asap7_nfet.sym} 1760 160 0 0 {name=NU12 model=nmos_slvt nfin=8}
T {8 fins slvt, drives a 16-fin
switch gate one stage after
the state node} 1860 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 160 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1780 190 0 1 {name=l23 lab=vss}
N 1780 0 1780 30 {lab=vdd}
N 1780 90 1780 110 {lab=up}
N 1780 110 1780 130 {lab=up}
N 1780 290 1780 300 {lab=upb}
N 1780 300 1780 310 {lab=upb}
N 1780 370 1780 400 {lab=vss}
N 1700 60 1740 60 {lab=ref_latch_n}
N 1700 60 1700 130 {lab=ref_latch_n}
N 1700 130 1700 160 {lab=ref_latch_n}
N 1700 160 1740 160 {lab=ref_latch_n}
N 1700 260 1740 260 {lab=ref_latch}
N 1700 260 1700 280 {lab=ref_latch}
N 1700 280 1700 340 {lab=ref_latch}
N 1700 340 1740 340 {lab=ref_latch}
N 1780 110 2080 110 {lab=up}
N 2080 110 2160 110 {lab=up}
N 1780 300 2080 300 {lab=upb}
N 2080 300 2160 300 {lab=upb}
C {lab_pin.sym} -200 1200 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} -200 1600 0 0 {name=l25 lab=vss}
N -200 1200 1780 1200 {lab=vdd}
N -200 1600 1780 1600 {lab=vss}
C {devices/asap7_pfet.sym} 0 1260 0 0 {name=ND1 model=pmos_slvt nfin=2}
T {2 fins, blocks precharge
while reset is high} 100 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1260 0 0 {name=l26 lab=reset}
C {lab_pin.sym} 20 1260 0 1 {name=l27 lab=vdd}
C {devices/asap7_pfet.sym} 0 1360 0 0 {name=ND2 model=pmos_slvt nfin=2}
T {2 fins, precharges the
armed node while the
clock is low} 100 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1360 0 1 {name=l28 lab=vdd}
C {devices/asap7_nfet.sym} 0 1540 0 0 {name=ND3 model=nmos_slvt nfin=4}
T {4 fins slvt, clears the
armed node quickly on reset} 100 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1540 0 0 {name=l29 lab=reset}
C {lab_pin.sym} 20 1540 0 1 {name=l30 lab=vss}
N 20 1200 20 1230 {lab=vdd}
N 20 1290 20 1310 {lab=div_top}
N 20 1310 20 1330 {lab=div_top}
N 20 1390 20 1450 {lab=div_armed}
N 20 1450 20 1510 {lab=div_armed}
N 20 1570 20 1600 {lab=vss}
N -200 1360 -120 1360 {lab=fdiv}
N -120 1360 -20 1360 {lab=fdiv}
N 20 1310 260 1310 {lab=div_top}
C {lab_wire.sym} 240 1310 0 0 {name=l31 lab=div_top}
N 20 1450 260 1450 {lab=div_armed}
N 260 1450 360 1450 {lab=div_armed}
C {lab_wire.sym} 350 1450 0 0 {name=l32 lab=div_armed}
C {devices/asap7_pfet.sym} 440 1260 0 0 {name=ND4 model=pmos_slvt nfin=8}
T {8 fins slvt, sets the state
node quickly on reset} 540 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 1260 0 1 {name=l33 lab=vdd}
C {devices/asap7_nfet.sym} 440 1420 0 0 {name=ND5 model=nmos_slvt nfin=4}
T {4 fins, evaluates on the
rising clock edge} 540 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1420 0 0 {name=l34 lab=fdiv}
C {lab_pin.sym} 460 1420 0 1 {name=l35 lab=vss}
C {devices/asap7_nfet.sym} 440 1540 0 0 {name=ND6 model=nmos_slvt nfin=4}
T {4 fins, evaluates only
while armed} 540 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 1540 0 1 {name=l36 lab=vss}
N 460 1200 460 1230 {lab=vdd}
N 460 1290 460 1330 {lab=div_latch_n}
N 460 1330 460 1390 {lab=div_latch_n}
N 460 1450 460 1480 {lab=div_foot}
N 460 1480 460 1510 {lab=div_foot}
N 460 1570 460 1600 {lab=vss}
N 360 1260 420 1260 {lab=div_armed}
N 360 1260 360 1450 {lab=div_armed}
N 360 1450 360 1540 {lab=div_armed}
N 360 1540 420 1540 {lab=div_armed}
N 460 1480 720 1480 {lab=div_foot}
C {lab_wire.sym} 700 1480 0 0 {name=l37 lab=div_foot}
N 460 1330 720 1330 {lab=div_latch_n}
N 720 1330 820 1330 {lab=div_latch_n}
C {lab_wire.sym} 700 1330 0 0 {name=l38 lab=div_latch_n}
C {devices/asap7_pfet.sym} 1320 1260 0 0 {name=ND13 model=pmos_slvt nfin=1}
T {1 fin, weak keeper for
the idle state node} 1420 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 1260 0 1 {name=l39 lab=vdd}
N 1340 1200 1340 1230 {lab=vdd}
N 1340 1290 1340 1330 {lab=div_latch_n}
N 1260 1260 1300 1260 {lab=div_latch}
N 1260 1260 1260 1300 {lab=div_latch}
N 900 1300 1260 1300 {lab=div_latch}
C {devices/asap7_pfet.sym} 880 1260 0 0 {name=ND7 model=pmos_slvt nfin=4}
T {4 fins slvt, drives the NAND
and the complement} 980 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1260 0 1 {name=l40 lab=vdd}
C {devices/asap7_nfet.sym} 880 1540 0 0 {name=ND8 model=nmos_slvt nfin=4}
T {4 fins slvt, drives the NAND
and the complement} 980 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1540 0 1 {name=l41 lab=vss}
N 900 1200 900 1230 {lab=vdd}
N 900 1290 900 1300 {lab=div_latch}
N 900 1300 900 1480 {lab=div_latch}
N 900 1480 900 1510 {lab=div_latch}
N 900 1570 900 1600 {lab=vss}
N 820 1260 860 1260 {lab=div_latch_n}
N 820 1260 820 1330 {lab=div_latch_n}
N 820 1330 820 1540 {lab=div_latch_n}
N 820 1540 860 1540 {lab=div_latch_n}
N 820 1330 1340 1330 {lab=div_latch_n}
N 1340 1330 1700 1330 {lab=div_latch_n}
N 900 1480 1160 1480 {lab=div_latch}
N 1160 1480 1700 1480 {lab=div_latch}
C {lab_wire.sym} 1400 1480 0 0 {name=l42 lab=div_latch}
C {devices/asap7_pfet.sym} 1760 1460 0 0 {name=ND9 model=pmos_slvt nfin=6}
T {6 fins, drives a 16-fin
switch gate} 1860 1450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 1460 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1780 1430 0 1 {name=l44 lab=vdd}
C {devices/asap7_nfet.sym} 1760 1540 0 0 {name=ND10 model=nmos_slvt nfin=6}
T {6 fins, drives a 16-fin
switch gate} 1860 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 1540 0 1 {name=l45 lab=vss}
C {devices/asap7_pfet.sym} 1760 1260 0 0 {name=ND11 model=pmos_slvt nfin=8}
T {8 fins slvt, drives a 16-fin
switch gate one stage after
the state node} 1860 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 1260 0 1 {name=l46 lab=vdd}
C {devices/asap7_nfet.sym} 1760 1360 0 0 {name=ND12 model=nmos_slvt nfin=8}
T {8 fins slvt, drives a 16-fin
switch gate one stage after
the state node} 1860 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 1360 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1780 1390 0 1 {name=l48 lab=vss}
N 1780 1200 1780 1230 {lab=vdd}
N 1780 1290 1780 1310 {lab=dn}
N 1780 1310 1780 1330 {lab=dn}
N 1780 1490 1780 1500 {lab=dnb}
N 1780 1500 1780 1510 {lab=dnb}
N 1780 1570 1780 1600 {lab=vss}
N 1700 1260 1740 1260 {lab=div_latch_n}
N 1700 1260 1700 1330 {lab=div_latch_n}
N 1700 1330 1700 1360 {lab=div_latch_n}
N 1700 1360 1740 1360 {lab=div_latch_n}
N 1700 1460 1740 1460 {lab=div_latch}
N 1700 1460 1700 1480 {lab=div_latch}
N 1700 1480 1700 1540 {lab=div_latch}
N 1700 1540 1740 1540 {lab=div_latch}
N 1780 1310 2080 1310 {lab=dn}
N 2080 1310 2160 1310 {lab=dn}
N 1780 1500 2080 1500 {lab=dnb}
N 2080 1500 2160 1500 {lab=dnb}
C {lab_pin.sym} -200 520 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -200 1080 0 0 {name=l50 lab=vss}
N -200 520 1620 520 {lab=vdd}
N -200 1080 1620 1080 {lab=vss}
C {devices/asap7_pfet.sym} 600 580 0 0 {name=NR1 model=pmos_slvt nfin=2}
T {2 fins, reset NAND} 700 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 580 0 1 {name=l51 lab=vdd}
C {devices/asap7_pfet.sym} 1120 580 0 0 {name=NR2 model=pmos_slvt nfin=2}
T {2 fins, reset NAND} 1220 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 580 0 0 {name=l52 lab=div_latch}
C {lab_pin.sym} 1140 580 0 1 {name=l53 lab=vdd}
C {devices/asap7_nfet.sym} 600 680 0 0 {name=NR3 model=nmos_slvt nfin=1}
T {1 fin, ref on top in one
half of the symmetric NAND} 700 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 680 0 1 {name=l54 lab=vss}
C {devices/asap7_nfet.sym} 600 800 0 0 {name=NR4 model=nmos_slvt nfin=1}
T {1 fin, fdiv below in
that half} 700 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 800 0 0 {name=l55 lab=div_latch}
C {lab_pin.sym} 620 800 0 1 {name=l56 lab=vss}
C {devices/asap7_nfet.sym} 1120 680 0 0 {name=NR8 model=nmos_slvt nfin=1}
T {1 fin, fdiv on top in the
other half, so the reset
does not depend on which
edge came last} 1220 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 680 0 0 {name=l57 lab=div_latch}
C {lab_pin.sym} 1140 680 0 1 {name=l58 lab=vss}
C {devices/asap7_nfet.sym} 1120 800 0 0 {name=NR9 model=nmos_slvt nfin=1}
T {1 fin, ref below in
that half} 1220 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 800 0 0 {name=l59 lab=ref_latch}
C {lab_pin.sym} 1140 800 0 1 {name=l60 lab=vss}
C {devices/asap7_nfet.sym} 830 960 0 0 {name=NR7 model=nmos_slvt nfin=11}
T {11 fins, starves the NAND,
sets a reset delay that
holds over the corners} 930 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 850 960 0 1 {name=l61 lab=vss}
C {res.sym} 0 600 0 0 {name=R1 value="\{504k*rscale\}" m=1}
T {upper leg, starve bias at
0.28 vdd where the delay
spread over the corners
is least} 110 575 0 0 0.2 0.2 {}
C {res.sym} 0 760 0 0 {name=R2 value="\{196k*rscale\}" m=1}
T {lower leg of the
starve divider} -20 750 0 1 0.2 0.2 {}
C {capa.sym} 120 760 0 0 {name=C2 value="\{20f*cscale\}" m=1}
T {holds the starve bias
against gate kickback} 230 745 0 0 0.2 0.2 {}
C {devices/asap7_pfet.sym} 1600 580 0 0 {name=NR5 model=pmos_slvt nfin=6}
T {6 fins slvt, drives both
flip-flop resets} 1700 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 580 0 1 {name=l62 lab=vdd}
C {devices/asap7_nfet.sym} 1600 1020 0 0 {name=NR6 model=nmos_slvt nfin=2}
T {2 fins, releases the resets} 1700 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1020 0 1 {name=l63 lab=vss}
N 540 580 580 580 {lab=ref_latch}
N 540 580 540 630 {lab=ref_latch}
N 540 630 540 680 {lab=ref_latch}
N 540 680 580 680 {lab=ref_latch}
C {lab_pin.sym} 540 630 0 0 {name=l64 lab=ref_latch}
N 620 520 620 550 {lab=vdd}
N 620 610 620 630 {lab=both_n}
N 620 630 620 650 {lab=both_n}
N 620 710 620 740 {lab=nand_mid}
N 620 740 620 770 {lab=nand_mid}
N 620 830 620 860 {lab=nand_foot}
N 1140 520 1140 550 {lab=vdd}
N 1140 610 1140 630 {lab=both_n}
N 1140 630 1140 650 {lab=both_n}
N 1140 710 1140 740 {lab=nand_swap}
N 1140 740 1140 770 {lab=nand_swap}
N 1140 830 1140 860 {lab=nand_foot}
N 620 630 880 630 {lab=both_n}
N 880 630 1140 630 {lab=both_n}
N 1140 630 1540 630 {lab=both_n}
C {lab_wire.sym} 1520 630 0 0 {name=l65 lab=both_n}
N 620 860 850 860 {lab=nand_foot}
N 850 860 1000 860 {lab=nand_foot}
N 1000 860 1140 860 {lab=nand_foot}
N 850 860 850 930 {lab=nand_foot}
C {lab_wire.sym} 980 860 0 0 {name=l66 lab=nand_foot}
N 850 990 850 1080 {lab=vss}
N 620 740 880 740 {lab=nand_mid}
C {lab_wire.sym} 860 740 0 0 {name=l67 lab=nand_mid}
N 1140 740 1400 740 {lab=nand_swap}
C {lab_wire.sym} 1380 740 0 0 {name=l68 lab=nand_swap}
N 0 520 0 570 {lab=vdd}
N 0 630 0 680 {lab=starve_bias}
N 0 680 0 730 {lab=starve_bias}
N 0 790 0 1080 {lab=vss}
N 0 680 120 680 {lab=starve_bias}
N 120 680 120 730 {lab=starve_bias}
N 120 790 120 1080 {lab=vss}
N 120 680 400 680 {lab=starve_bias}
N 400 680 400 960 {lab=starve_bias}
N 400 960 480 960 {lab=starve_bias}
N 480 960 810 960 {lab=starve_bias}
C {lab_wire.sym} 700 960 0 0 {name=l69 lab=starve_bias}
N 1620 520 1620 550 {lab=vdd}
N 1620 610 1620 800 {lab=reset}
N 1620 800 1620 990 {lab=reset}
N 1620 1050 1620 1080 {lab=vss}
N 1540 580 1580 580 {lab=both_n}
N 1540 580 1540 630 {lab=both_n}
N 1540 630 1540 1020 {lab=both_n}
N 1540 1020 1580 1020 {lab=both_n}
N 1620 800 1760 800 {lab=reset}
N 1760 800 1840 800 {lab=reset}
C {lab_wire.sym} 1840 800 0 0 {name=l70 lab=reset}
C {capa.sym} 260 140 0 0 {name=CW1 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 260 170 0 1 {name=l71 lab=vss}
C {capa.sym} 1760 830 0 0 {name=CW2 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1760 860 0 1 {name=l72 lab=vss}
C {capa.sym} 260 280 0 0 {name=CW3 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 260 310 0 1 {name=l73 lab=vss}
C {capa.sym} -120 190 0 0 {name=CW4 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -120 220 0 1 {name=l74 lab=vss}
C {capa.sym} 720 160 0 0 {name=CW5 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 190 0 1 {name=l75 lab=vss}
C {capa.sym} 720 310 0 0 {name=CW6 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 340 0 1 {name=l76 lab=vss}
C {capa.sym} 1160 310 0 0 {name=CW7 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1160 340 0 1 {name=l77 lab=vss}
C {capa.sym} 2080 330 0 0 {name=CW8 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2080 360 0 1 {name=l78 lab=vss}
C {capa.sym} 2080 140 0 0 {name=CW9 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2080 170 0 1 {name=l79 lab=vss}
C {capa.sym} 260 1340 0 0 {name=CW10 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 260 1370 0 1 {name=l80 lab=vss}
C {capa.sym} 260 1480 0 0 {name=CW11 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 260 1510 0 1 {name=l81 lab=vss}
C {capa.sym} -120 1390 0 0 {name=CW12 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} -120 1420 0 1 {name=l82 lab=vss}
C {capa.sym} 720 1360 0 0 {name=CW13 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 1390 0 1 {name=l83 lab=vss}
C {capa.sym} 720 1510 0 0 {name=CW14 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 720 1540 0 1 {name=l84 lab=vss}
C {capa.sym} 1160 1510 0 0 {name=CW15 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1160 1540 0 1 {name=l85 lab=vss}
C {capa.sym} 2080 1530 0 0 {name=CW16 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2080 1560 0 1 {name=l86 lab=vss}
C {capa.sym} 2080 1340 0 0 {name=CW17 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2080 1370 0 1 {name=l87 lab=vss}
C {capa.sym} 880 660 0 0 {name=CW18 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 880 690 0 1 {name=l88 lab=vss}
C {capa.sym} 880 770 0 0 {name=CW19 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 880 800 0 1 {name=l89 lab=vss}
C {capa.sym} 1000 890 0 0 {name=CW20 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1000 920 0 1 {name=l90 lab=vss}
C {capa.sym} 1400 770 0 0 {name=CW21 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1400 800 0 1 {name=l91 lab=vss}
C {capa.sym} 480 990 0 0 {name=CW22 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 480 1020 0 1 {name=l92 lab=vss}
