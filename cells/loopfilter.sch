v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vcp}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vss}
C {capa.sym} 0 0 0 0 {name=C2 value="\{1.5p*cscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vcp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {C2, ripple pole} 40 40 0 0 0.2 0.2 {}
C {res.sym} 320 0 0 0 {name=R1 value="\{4k*rscale\}" m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=vcp}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=zero}
T {R1, sets the zero with C1} 360 40 0 0 0.2 0.2 {}
C {capa.sym} 640 0 0 0 {name=C1 value="\{80p*cscale\}" m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=zero}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=vss}
T {C1, integrating capacitor} 680 40 0 0 0.2 0.2 {}
C {res.sym} 960 0 0 0 {name=R3 value="\{8k*rscale\}" m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l7 lab=vcp}
C {lab_pin.sym} 960 30 0 0 {name=l8 lab=vctrl}
T {R3, third pole with C3} 1000 40 0 0 0.2 0.2 {}
C {capa.sym} 1280 0 0 0 {name=C3 value="\{0.5p*cscale\}" m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 1280 30 0 0 {name=l10 lab=vss}
T {C3, third pole with R3} 1320 40 0 0 0.2 0.2 {}
C {capa.sym} 0 360 0 0 {name=CW1 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 0 330 0 0 {name=l11 lab=vcp}
C {lab_pin.sym} 0 390 0 0 {name=l12 lab=vss}
C {capa.sym} 120 360 0 0 {name=CW2 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 120 330 0 0 {name=l13 lab=zero}
C {lab_pin.sym} 120 390 0 0 {name=l14 lab=vss}
C {capa.sym} 240 360 0 0 {name=CW3 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 240 330 0 0 {name=l15 lab=vctrl}
C {lab_pin.sym} 240 390 0 0 {name=l16 lab=vss}
