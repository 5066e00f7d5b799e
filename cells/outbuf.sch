v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8 fins, first stage,
wide for tap matching} 110 -120 0 0 0.2 0.2 {}
T {8 fins, first stage,
same gate load on every tap} 110 20 0 0 0.2 0.2 {}
T {8 fins, first stage
of the complement tap} 550 -120 0 0 0.2 0.2 {}
T {8 fins, first stage
of the complement tap} 550 20 0 0 0.2 0.2 {}
T {2 fins, keeper,
aligns the two crossings} 990 -120 0 0 0.2 0.2 {}
T {2 fins, keeper,
weak against the first stage} 990 20 0 0 0.2 0.2 {}
T {2 fins, keeper
of the other side} 1430 -120 0 0 0.2 0.2 {}
T {2 fins, keeper
of the other side} 1430 20 0 0 0.2 0.2 {}
T {8 fins, second stage,
fanout of 2 into the last} 1870 -120 0 0 0.2 0.2 {}
T {8 fins, second stage} 1870 20 0 0 0.2 0.2 {}
T {16 fins, sized for about
10 fF of clock load} 2310 -120 0 0 0.2 0.2 {}
T {16 fins, final pull-down} 2310 20 0 0 0.2 0.2 {}
T {local wire load} 160 0 0 0 0.2 0.2 {}
T {local wire load} 630 0 0 0 0.2 0.2 {}
T {local wire load} 2010 0 0 0 0.2 0.2 {}
T {local wire load} 2380 0 0 0 0.2 0.2 {}
T {8 fins, first stage,
wide for tap matching} 110 320 0 0 0.2 0.2 {}
T {8 fins, first stage,
same gate load on every tap} 110 460 0 0 0.2 0.2 {}
T {8 fins, first stage
of the complement tap} 550 320 0 0 0.2 0.2 {}
T {8 fins, first stage
of the complement tap} 550 460 0 0 0.2 0.2 {}
T {2 fins, keeper,
aligns the two crossings} 990 320 0 0 0.2 0.2 {}
T {2 fins, keeper,
weak against the first stage} 990 460 0 0 0.2 0.2 {}
T {2 fins, keeper
of the other side} 1430 320 0 0 0.2 0.2 {}
T {2 fins, keeper
of the other side} 1430 460 0 0 0.2 0.2 {}
T {8 fins, second stage,
fanout of 2 into the last} 1870 320 0 0 0.2 0.2 {}
T {8 fins, second stage} 1870 460 0 0 0.2 0.2 {}
T {16 fins, sized for about
10 fF of clock load} 2310 320 0 0 0.2 0.2 {}
T {16 fins, final pull-down} 2310 460 0 0 0.2 0.2 {}
T {local wire load} 160 440 0 0 0.2 0.2 {}
T {local wire load} 630 440 0 0 0.2 0.2 {}
T {local wire load} 2010 440 0 0 0.2 0.2 {}
T {local wire load} 2380 440 0 0 0.2 0.2 {}
N -200 -220 20 -220 {lab=vdd}
N 20 -220 460 -220 {lab=vdd}
N 460 -220 900 -220 {lab=vdd}
N 900 -220 1340 -220 {lab=vdd}
N 1340 -220 1780 -220 {lab=vdd}
N 1780 -220 2220 -220 {lab=vdd}
N -200 120 -100 120 {lab=vss}
N -100 120 20 120 {lab=vss}
N 20 120 250 120 {lab=vss}
N 250 120 370 120 {lab=vss}
N 370 120 460 120 {lab=vss}
N 460 120 720 120 {lab=vss}
N 720 120 900 120 {lab=vss}
N 900 120 1340 120 {lab=vss}
N 1340 120 1780 120 {lab=vss}
N 1780 120 2100 120 {lab=vss}
N 2100 120 2220 120 {lab=vss}
N 2220 120 2470 120 {lab=vss}
N -160 -50 -100 -50 {lab=ph0}
N -100 -50 -40 -50 {lab=ph0}
N -20 -100 -40 -100 {lab=ph0}
N -40 -100 -40 -50 {lab=ph0}
N -40 -50 -40 0 {lab=ph0}
N -40 0 -20 0 {lab=ph0}
N 20 -70 20 -50 {lab=xi0}
N 20 -50 20 -30 {lab=xi0}
N 20 -130 20 -220 {lab=vdd}
N 20 0 40 0 {lab=vss}
N 40 0 40 30 {lab=vss}
N 40 30 20 30 {lab=vss}
N 20 30 20 120 {lab=vss}
N 20 -50 60 -50 {lab=xi0}
N 60 -50 250 -50 {lab=xi0}
N 250 -50 280 -50 {lab=xi0}
N 280 -50 280 -180 {lab=xi0}
N 280 -180 1200 -180 {lab=xi0}
N 1200 -180 1200 -50 {lab=xi0}
N 250 10 250 120 {lab=vss}
N 340 -50 370 -50 {lab=ph4}
N 370 -50 400 -50 {lab=ph4}
N 420 -100 400 -100 {lab=ph4}
N 400 -100 400 -50 {lab=ph4}
N 400 -50 400 0 {lab=ph4}
N 400 0 420 0 {lab=ph4}
N 460 -70 460 -50 {lab=xi4}
N 460 -50 460 -30 {lab=xi4}
N 460 -130 460 -220 {lab=vdd}
N 460 0 480 0 {lab=vss}
N 480 0 480 30 {lab=vss}
N 480 30 460 30 {lab=vss}
N 460 30 460 120 {lab=vss}
N 460 -50 500 -50 {lab=xi4}
N 500 -50 720 -50 {lab=xi4}
N 720 -50 760 -50 {lab=xi4}
N 760 -50 840 -50 {lab=xi4}
N 760 -50 760 80 {lab=xi4}
N 760 80 1640 80 {lab=xi4}
N 1640 80 1640 -50 {lab=xi4}
N 720 10 720 120 {lab=vss}
N 860 -100 840 -100 {lab=xi4}
N 840 -100 840 -50 {lab=xi4}
N 840 -50 840 0 {lab=xi4}
N 840 0 860 0 {lab=xi4}
N 900 -70 900 -50 {lab=xi0}
N 900 -50 900 -30 {lab=xi0}
N 900 -130 900 -220 {lab=vdd}
N 900 0 920 0 {lab=vss}
N 920 0 920 30 {lab=vss}
N 920 30 900 30 {lab=vss}
N 900 30 900 120 {lab=vss}
N 900 -50 1200 -50 {lab=xi0}
N 1200 -50 1280 -50 {lab=xi0}
N 1300 -100 1280 -100 {lab=xi0}
N 1280 -100 1280 -50 {lab=xi0}
N 1280 -50 1280 0 {lab=xi0}
N 1280 0 1300 0 {lab=xi0}
N 1340 -70 1340 -50 {lab=xi4}
N 1340 -50 1340 -30 {lab=xi4}
N 1340 -130 1340 -220 {lab=vdd}
N 1340 0 1360 0 {lab=vss}
N 1360 0 1360 30 {lab=vss}
N 1360 30 1340 30 {lab=vss}
N 1340 30 1340 120 {lab=vss}
N 1340 -50 1640 -50 {lab=xi4}
N 1640 -50 1720 -50 {lab=xi4}
N 1740 -100 1720 -100 {lab=xi4}
N 1720 -100 1720 -50 {lab=xi4}
N 1720 -50 1720 0 {lab=xi4}
N 1720 0 1740 0 {lab=xi4}
N 1780 -70 1780 -50 {lab=yi}
N 1780 -50 1780 -30 {lab=yi}
N 1780 -130 1780 -220 {lab=vdd}
N 1780 0 1800 0 {lab=vss}
N 1800 0 1800 30 {lab=vss}
N 1800 30 1780 30 {lab=vss}
N 1780 30 1780 120 {lab=vss}
N 1780 -50 1820 -50 {lab=yi}
N 1820 -50 2100 -50 {lab=yi}
N 2100 -50 2160 -50 {lab=yi}
N 2100 10 2100 120 {lab=vss}
N 2180 -100 2160 -100 {lab=yi}
N 2160 -100 2160 -50 {lab=yi}
N 2160 -50 2160 0 {lab=yi}
N 2160 0 2180 0 {lab=yi}
N 2220 -70 2220 -50 {lab=clk_i}
N 2220 -50 2220 -30 {lab=clk_i}
N 2220 -130 2220 -220 {lab=vdd}
N 2220 0 2240 0 {lab=vss}
N 2240 0 2240 30 {lab=vss}
N 2240 30 2220 30 {lab=vss}
N 2220 30 2220 120 {lab=vss}
N 2220 -50 2470 -50 {lab=clk_i}
N 2470 -50 2520 -50 {lab=clk_i}
N 2470 10 2470 120 {lab=vss}
N -200 220 20 220 {lab=vdd}
N 20 220 460 220 {lab=vdd}
N 460 220 900 220 {lab=vdd}
N 900 220 1340 220 {lab=vdd}
N 1340 220 1780 220 {lab=vdd}
N 1780 220 2220 220 {lab=vdd}
N -200 560 -100 560 {lab=vss}
N -100 560 20 560 {lab=vss}
N 20 560 250 560 {lab=vss}
N 250 560 370 560 {lab=vss}
N 370 560 460 560 {lab=vss}
N 460 560 720 560 {lab=vss}
N 720 560 900 560 {lab=vss}
N 900 560 1340 560 {lab=vss}
N 1340 560 1780 560 {lab=vss}
N 1780 560 2100 560 {lab=vss}
N 2100 560 2220 560 {lab=vss}
N 2220 560 2470 560 {lab=vss}
N -160 390 -100 390 {lab=ph2}
N -100 390 -40 390 {lab=ph2}
N -20 340 -40 340 {lab=ph2}
N -40 340 -40 390 {lab=ph2}
N -40 390 -40 440 {lab=ph2}
N -40 440 -20 440 {lab=ph2}
N 20 370 20 390 {lab=xq2}
N 20 390 20 410 {lab=xq2}
N 20 310 20 220 {lab=vdd}
N 20 440 40 440 {lab=vss}
N 40 440 40 470 {lab=vss}
N 40 470 20 470 {lab=vss}
N 20 470 20 560 {lab=vss}
N 20 390 60 390 {lab=xq2}
N 60 390 250 390 {lab=xq2}
N 250 390 280 390 {lab=xq2}
N 280 390 280 260 {lab=xq2}
N 280 260 1200 260 {lab=xq2}
N 1200 260 1200 390 {lab=xq2}
N 250 450 250 560 {lab=vss}
N 340 390 370 390 {lab=ph6}
N 370 390 400 390 {lab=ph6}
N 420 340 400 340 {lab=ph6}
N 400 340 400 390 {lab=ph6}
N 400 390 400 440 {lab=ph6}
N 400 440 420 440 {lab=ph6}
N 460 370 460 390 {lab=xq6}
N 460 390 460 410 {lab=xq6}
N 460 310 460 220 {lab=vdd}
N 460 440 480 440 {lab=vss}
N 480 440 480 470 {lab=vss}
N 480 470 460 470 {lab=vss}
N 460 470 460 560 {lab=vss}
N 460 390 500 390 {lab=xq6}
N 500 390 720 390 {lab=xq6}
N 720 390 760 390 {lab=xq6}
N 760 390 840 390 {lab=xq6}
N 760 390 760 520 {lab=xq6}
N 760 520 1640 520 {lab=xq6}
N 1640 520 1640 390 {lab=xq6}
N 720 450 720 560 {lab=vss}
N 860 340 840 340 {lab=xq6}
N 840 340 840 390 {lab=xq6}
N 840 390 840 440 {lab=xq6}
N 840 440 860 440 {lab=xq6}
N 900 370 900 390 {lab=xq2}
N 900 390 900 410 {lab=xq2}
N 900 310 900 220 {lab=vdd}
N 900 440 920 440 {lab=vss}
N 920 440 920 470 {lab=vss}
N 920 470 900 470 {lab=vss}
N 900 470 900 560 {lab=vss}
N 900 390 1200 390 {lab=xq2}
N 1200 390 1280 390 {lab=xq2}
N 1300 340 1280 340 {lab=xq2}
N 1280 340 1280 390 {lab=xq2}
N 1280 390 1280 440 {lab=xq2}
N 1280 440 1300 440 {lab=xq2}
N 1340 370 1340 390 {lab=xq6}
N 1340 390 1340 410 {lab=xq6}
N 1340 310 1340 220 {lab=vdd}
N 1340 440 1360 440 {lab=vss}
N 1360 440 1360 470 {lab=vss}
N 1360 470 1340 470 {lab=vss}
N 1340 470 1340 560 {lab=vss}
N 1340 390 1640 390 {lab=xq6}
N 1640 390 1720 390 {lab=xq6}
N 1740 340 1720 340 {lab=xq6}
N 1720 340 1720 390 {lab=xq6}
N 1720 390 1720 440 {lab=xq6}
N 1720 440 1740 440 {lab=xq6}
N 1780 370 1780 390 {lab=yq}
N 1780 390 1780 410 {lab=yq}
N 1780 310 1780 220 {lab=vdd}
N 1780 440 1800 440 {lab=vss}
N 1800 440 1800 470 {lab=vss}
N 1800 470 1780 470 {lab=vss}
N 1780 470 1780 560 {lab=vss}
N 1780 390 1820 390 {lab=yq}
N 1820 390 2100 390 {lab=yq}
N 2100 390 2160 390 {lab=yq}
N 2100 450 2100 560 {lab=vss}
N 2180 340 2160 340 {lab=yq}
N 2160 340 2160 390 {lab=yq}
N 2160 390 2160 440 {lab=yq}
N 2160 440 2180 440 {lab=yq}
N 2220 370 2220 390 {lab=clk_q}
N 2220 390 2220 410 {lab=clk_q}
N 2220 310 2220 220 {lab=vdd}
N 2220 440 2240 440 {lab=vss}
N 2240 440 2240 470 {lab=vss}
N 2240 470 2220 470 {lab=vss}
N 2220 470 2220 560 {lab=vss}
N 2220 390 2470 390 {lab=clk_q}
N 2470 390 2520 390 {lab=clk_q}
N 2470 450 2470 560 {lab=vss}
C {ipin.sym} -160 -50 0 0 {name=p1 lab=ph0}
C {ipin.sym} -160 390 0 0 {name=p2 lab=ph2}
C {ipin.sym} 340 -50 0 0 {name=p3 lab=ph4}
C {ipin.sym} 340 390 0 0 {name=p4 lab=ph6}
C {opin.sym} 2520 -50 0 0 {name=p5 lab=clk_i}
C {opin.sym} 2520 390 0 0 {name=p6 lab=clk_q}
C {iopin.sym} -200 -220 0 1 {name=p7 lab=vdd}
C {iopin.sym} -200 120 0 1 {name=p8 lab=vss}
C {lab_pin.sym} -200 220 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -200 560 0 0 {name=l2 lab=vss}
C {lab_wire.sym} 60 -50 0 0 {name=l3 lab=xi0}
C {lab_wire.sym} 500 -50 0 0 {name=l4 lab=xi4}
C {lab_wire.sym} 1820 -50 0 0 {name=l5 lab=yi}
C {lab_wire.sym} 60 390 0 0 {name=l6 lab=xq2}
C {lab_wire.sym} 500 390 0 0 {name=l7 lab=xq6}
C {lab_wire.sym} 1820 390 0 0 {name=l8 lab=yq}
C {lab_pin.sym} 20 -100 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 460 -100 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 900 -100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1340 -100 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1780 -100 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 2220 -100 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 460 340 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 900 340 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1340 340 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1780 340 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2220 340 0 1 {name=l20 lab=vdd}
C {devices/asap7_pfet.sym} 0 -100 0 0 {name=N1 model=pmos_slvt nfin=8}
C {devices/asap7_nfet.sym} 0 0 0 0 {name=N2 model=nmos_slvt nfin=8}
C {devices/asap7_pfet.sym} 440 -100 0 0 {name=N3 model=pmos_slvt nfin=8}
C {devices/asap7_nfet.sym} 440 0 0 0 {name=N4 model=nmos_slvt nfin=8}
C {devices/asap7_pfet.sym} 880 -100 0 0 {name=N5 model=pmos_slvt nfin=2}
C {devices/asap7_nfet.sym} 880 0 0 0 {name=N6 model=nmos_slvt nfin=2}
C {devices/asap7_pfet.sym} 1320 -100 0 0 {name=N7 model=pmos_slvt nfin=2}
C {devices/asap7_nfet.sym} 1320 0 0 0 {name=N8 model=nmos_slvt nfin=2}
C {devices/asap7_pfet.sym} 1760 -100 0 0 {name=N9 model=pmos_slvt nfin=8}
C {devices/asap7_nfet.sym} 1760 0 0 0 {name=N10 model=nmos_slvt nfin=8}
C {devices/asap7_pfet.sym} 2200 -100 0 0 {name=N21 model=pmos_slvt nfin=16}
C {devices/asap7_nfet.sym} 2200 0 0 0 {name=N22 model=nmos_slvt nfin=16}
C {devices/asap7_pfet.sym} 0 340 0 0 {name=N11 model=pmos_slvt nfin=8}
C {devices/asap7_nfet.sym} 0 440 0 0 {name=N12 model=nmos_slvt nfin=8}
C {devices/asap7_pfet.sym} 440 340 0 0 {name=N13 model=pmos_slvt nfin=8}
C {devices/asap7_nfet.sym} 440 440 0 0 {name=N14 model=nmos_slvt nfin=8}
C {devices/asap7_pfet.sym} 880 340 0 0 {name=N15 model=pmos_slvt nfin=2}
C {devices/asap7_nfet.sym} 880 440 0 0 {name=N16 model=nmos_slvt nfin=2}
C {devices/asap7_pfet.sym} 1320 340 0 0 {name=N17 model=pmos_slvt nfin=2}
C {devices/asap7_nfet.sym} 1320 440 0 0 {name=N18 model=nmos_slvt nfin=2}
C {devices/asap7_pfet.sym} 1760 340 0 0 {name=N19 model=pmos_slvt nfin=8}
C {devices/asap7_nfet.sym} 1760 440 0 0 {name=N20 model=nmos_slvt nfin=8}
C {devices/asap7_pfet.sym} 2200 340 0 0 {name=N31 model=pmos_slvt nfin=16}
C {devices/asap7_nfet.sym} 2200 440 0 0 {name=N32 model=nmos_slvt nfin=16}
C {capa.sym} 2470 -20 0 1 {name=C5 value="\{0.15f*wires\}" m=1}
C {capa.sym} 2470 420 0 1 {name=C6 value="\{0.15f*wires\}" m=1}
C {capa.sym} 250 -20 0 1 {name=C7 value="\{0.15f*wires\}" m=1}
C {capa.sym} 720 -20 0 1 {name=C8 value="\{0.15f*wires\}" m=1}
C {capa.sym} 2100 -20 0 1 {name=C9 value="\{0.15f*wires\}" m=1}
C {capa.sym} 250 420 0 1 {name=C10 value="\{0.15f*wires\}" m=1}
C {capa.sym} 720 420 0 1 {name=C11 value="\{0.15f*wires\}" m=1}
C {capa.sym} 2100 420 0 1 {name=C12 value="\{0.15f*wires\}" m=1}
