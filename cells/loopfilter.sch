v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -120 -100 -120 {lab=vcp}
N -100 -120 40 -120 {lab=vcp}
N 40 -120 240 -120 {lab=vcp}
N 240 -120 570 -120 {lab=vcp}
N -100 -120 -100 -30 {lab=vcp}
N 40 -120 40 -30 {lab=vcp}
N 240 -120 240 -80 {lab=vcp}
N 240 -20 240 0 {lab=zero}
N 240 0 240 20 {lab=zero}
N 240 0 460 0 {lab=zero}
N 460 0 460 20 {lab=zero}
N 630 -120 760 -120 {lab=vctrl}
N 760 -120 960 -120 {lab=vctrl}
N 960 -120 1080 -120 {lab=vctrl}
N 760 -120 760 -30 {lab=vctrl}
N 960 -120 960 -30 {lab=vctrl}
N -200 120 -100 120 {lab=vss}
N -100 120 40 120 {lab=vss}
N 40 120 240 120 {lab=vss}
N 240 120 460 120 {lab=vss}
N 460 120 760 120 {lab=vss}
N 760 120 960 120 {lab=vss}
N -100 30 -100 120 {lab=vss}
N 40 30 40 120 {lab=vss}
N 240 80 240 120 {lab=vss}
N 460 80 460 120 {lab=vss}
N 760 30 760 120 {lab=vss}
N 960 30 960 120 {lab=vss}
C {iopin.sym} -200 -120 0 1 {name=p1 lab=vcp}
C {iopin.sym} 1080 -120 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -200 120 0 1 {name=p3 lab=vss}
C {capa.sym} 40 0 0 0 {name=C2 value="\{1.5p*cscale\}" m=1}
T {C2, ripple pole} 55 22 0 0 0.2 0.2 {}
C {res.sym} 240 -50 0 0 {name=R1 value="\{4k*rscale\}" m=1}
T {R1, sets the zero with C1} 255 -28 0 0 0.2 0.2 {}
C {capa.sym} 240 50 0 0 {name=C1 value="\{80p*cscale\}" m=1}
T {C1, integrating capacitor} 255 72 0 0 0.2 0.2 {}
C {lab_wire.sym} 360 0 0 0 {name=l1 lab=zero}
C {res.sym} 600 -120 3 0 {name=R3 value="\{8k*rscale\}" m=1}
T {R3, third pole with C3} 560 -105 0 0 0.2 0.2 {}
C {capa.sym} 760 0 0 0 {name=C3 value="\{0.5p*cscale\}" m=1}
T {C3, third pole with R3} 775 22 0 0 0.2 0.2 {}
C {capa.sym} -100 0 0 0 {name=CW1 value="\{0.15f*wires\}" m=1}
C {capa.sym} 460 50 0 0 {name=CW2 value="\{0.15f*wires\}" m=1}
C {capa.sym} 960 0 0 0 {name=CW3 value="\{0.15f*wires\}" m=1}
