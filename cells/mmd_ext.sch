v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divider extension and modulus registers} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} 0 4810 0 0 {name=p1 lab=fout1}
C {ipin.sym} 0 250 0 0 {name=p2 lab=modout1}
C {ipin.sym} 0 4050 0 0 {name=p3 lab=modout2}
C {ipin.sym} 0 1010 0 0 {name=p4 lab=mod3}
C {ipin.sym} 0 1770 0 0 {name=p5 lab=mod2}
C {ipin.sym} 0 2530 0 0 {name=p6 lab=mod1}
C {ipin.sym} 0 3290 0 0 {name=p7 lab=mod0}
C {opin.sym} 2400 4810 0 0 {name=p8 lab=clk2}
C {opin.sym} 2400 4050 0 0 {name=p9 lab=modin1}
C {opin.sym} 2400 1770 0 0 {name=p10 lab=p2}
C {opin.sym} 2400 2530 0 0 {name=p11 lab=p1}
C {opin.sym} 2400 3290 0 0 {name=p12 lab=p0}
C {opin.sym} 2400 250 0 0 {name=p13 lab=fdiv}
C {iopin.sym} 160 0 0 1 {name=p14 lab=vdd}
C {iopin.sym} 160 520 0 1 {name=p15 lab=vss}
N 160 0 300 0 {lab=vdd}
N 300 0 660 0 {lab=vdd}
N 660 0 1020 0 {lab=vdd}
N 300 0 300 160 {lab=vdd}
N 660 0 660 160 {lab=vdd}
N 1020 0 1020 160 {lab=vdd}
N 160 520 300 520 {lab=vss}
N 300 520 660 520 {lab=vss}
N 660 520 1020 520 {lab=vss}
N 300 340 300 520 {lab=vss}
N 660 340 660 520 {lab=vss}
N 1020 340 1020 520 {lab=vss}
N 0 250 80 250 {lab=modout1}
N 80 250 240 250 {lab=modout1}
N 240 190 240 250 {lab=modout1}
N 240 250 240 310 {lab=modout1}
N 240 190 260 190 {lab=modout1}
N 240 310 260 310 {lab=modout1}
C {capa.sym} 80 280 0 0 {name=C2 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 80 310 0 1 {name=ld01 lab=vss}
C {devices/asap7_pfet.sym} 280 190 0 0 {name=NO1 model=pmos_rvt nfin=3}
C {lab_pin.sym} 300 190 0 1 {name=ld02 lab=vdd}
T {3 fins, first inverter after the
end-of-cycle flop of cell 1} 310 210 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 280 310 0 0 {name=NO2 model=nmos_rvt nfin=3}
C {lab_pin.sym} 300 310 0 1 {name=ld03 lab=vss}
T {3 fins, first inverter} 310 330 0 0 0.15 0.15 {}
N 300 220 300 250 {lab=fdivn}
N 300 250 300 280 {lab=fdivn}
N 300 250 440 250 {lab=fdivn}
N 440 250 600 250 {lab=fdivn}
N 600 190 600 250 {lab=fdivn}
N 600 250 600 310 {lab=fdivn}
N 600 190 620 190 {lab=fdivn}
N 600 310 620 310 {lab=fdivn}
C {lab_wire.sym} 520 250 0 0 {name=ld04 lab=fdivn}
C {capa.sym} 440 280 0 0 {name=C1 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 440 310 0 1 {name=ld05 lab=vss}
C {devices/asap7_pfet.sym} 640 190 0 0 {name=NO5 model=pmos_rvt nfin=4}
C {lab_pin.sym} 660 190 0 1 {name=ld06 lab=vdd}
T {4 fins, clocks the four modulus
registers, 36 fins of gate} 670 210 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 640 310 0 0 {name=NO6 model=nmos_rvt nfin=4}
C {lab_pin.sym} 660 310 0 1 {name=ld07 lab=vss}
T {4 fins, register clock} 670 330 0 0 0.15 0.15 {}
N 660 220 660 250 {lab=rclk}
N 660 250 660 280 {lab=rclk}
N 660 250 740 250 {lab=rclk}
N 740 250 800 250 {lab=rclk}
C {capa.sym} 740 280 0 0 {name=C4 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 740 310 0 1 {name=ld08 lab=vss}
C {lab_pin.sym} 800 250 0 1 {name=ld09 lab=rclk}
N 960 190 960 250 {lab=fdivn}
N 960 250 960 310 {lab=fdivn}
N 960 190 980 190 {lab=fdivn}
N 960 310 980 310 {lab=fdivn}
C {lab_pin.sym} 960 250 0 0 {name=ld10 lab=fdivn}
C {devices/asap7_pfet.sym} 1000 190 0 0 {name=NO3 model=pmos_rvt nfin=6}
C {lab_pin.sym} 1020 190 0 1 {name=ld11 lab=vdd}
T {6 fins, drives the PFD and the
clock tree of the logic} 1030 210 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1000 310 0 0 {name=NO4 model=nmos_rvt nfin=6}
C {lab_pin.sym} 1020 310 0 1 {name=ld12 lab=vss}
T {6 fins, output driver} 1030 330 0 0 0.15 0.15 {}
N 1020 220 1020 250 {lab=fdiv}
N 1020 250 1020 280 {lab=fdiv}
N 1020 250 1160 250 {lab=fdiv}
N 1160 250 2400 250 {lab=fdiv}
C {capa.sym} 1160 280 0 0 {name=C3 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1160 310 0 1 {name=ld13 lab=vss}
C {lab_pin.sym} 160 760 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 160 1280 0 0 {name=l302 lab=vss}
N 160 760 300 760 {lab=vdd}
N 300 760 660 760 {lab=vdd}
N 660 760 1020 760 {lab=vdd}
N 1020 760 1420 760 {lab=vdd}
N 1420 760 1780 760 {lab=vdd}
N 1780 760 2140 760 {lab=vdd}
N 300 760 300 800 {lab=vdd}
N 660 760 660 800 {lab=vdd}
N 1020 760 1020 800 {lab=vdd}
N 1420 760 1420 800 {lab=vdd}
N 1780 760 1780 800 {lab=vdd}
N 2140 760 2140 920 {lab=vdd}
N 160 1280 300 1280 {lab=vss}
N 300 1280 660 1280 {lab=vss}
N 660 1280 1420 1280 {lab=vss}
N 1420 1280 2140 1280 {lab=vss}
N 300 1100 300 1280 {lab=vss}
N 660 1220 660 1280 {lab=vss}
N 1420 1220 1420 1280 {lab=vss}
N 2140 1100 2140 1280 {lab=vss}
N 0 1010 80 1010 {lab=mod3}
N 80 1010 240 1010 {lab=mod3}
N 240 950 240 1010 {lab=mod3}
N 240 1010 240 1070 {lab=mod3}
N 240 950 260 950 {lab=mod3}
N 240 1070 260 1070 {lab=mod3}
C {capa.sym} 80 1040 0 0 {name=C6 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 80 1070 0 1 {name=l303 lab=vss}
C {devices/asap7_pfet.sym} 280 830 0 0 {name=NR32 model=pmos_rvt nfin=2}
C {lab_pin.sym} 260 830 0 0 {name=l304 lab=rclk}
C {lab_pin.sym} 300 830 0 1 {name=l305 lab=vdd}
T {2 fins, cuts stage 1 while the
clock is high} 310 850 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 280 950 0 0 {name=NR31 model=pmos_rvt nfin=2}
C {lab_pin.sym} 300 950 0 1 {name=l306 lab=vdd}
T {stage-1 pull-up, 2 fins,
extension bit register} 310 970 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 280 1070 0 0 {name=NR33 model=nmos_rvt nfin=2}
C {lab_pin.sym} 300 1070 0 1 {name=l307 lab=vss}
T {2 fins, stage-1 pull-down} 310 1090 0 0 0.15 0.15 {}
N 300 860 300 890 {lab=r3u}
N 300 890 300 920 {lab=r3u}
N 300 890 440 890 {lab=r3u}
C {lab_wire.sym} 380 890 0 0 {name=l308 lab=r3u}
C {capa.sym} 440 920 0 0 {name=C7 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 440 950 0 1 {name=l309 lab=vss}
N 300 980 300 1010 {lab=r3x}
N 300 1010 300 1040 {lab=r3x}
N 300 1010 440 1010 {lab=r3x}
N 440 1010 600 1010 {lab=r3x}
N 600 1010 600 1070 {lab=r3x}
N 600 1070 620 1070 {lab=r3x}
C {lab_wire.sym} 520 1010 0 0 {name=l310 lab=r3x}
C {capa.sym} 440 1040 0 0 {name=C5 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 440 1070 0 1 {name=l311 lab=vss}
C {devices/asap7_pfet.sym} 640 830 0 0 {name=NR36 model=pmos_rvt nfin=2}
C {lab_pin.sym} 620 830 0 0 {name=l312 lab=rclk}
C {lab_pin.sym} 660 830 0 1 {name=l313 lab=vdd}
T {2 fins, precharges the evaluate
node while the clock is low} 670 850 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 640 1070 0 0 {name=NR37 model=nmos_rvt nfin=2}
C {lab_pin.sym} 660 1070 0 1 {name=l314 lab=vss}
T {2 fins, evaluates on the rising
clock} 670 1090 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 640 1190 0 0 {name=NR38 model=nmos_rvt nfin=2}
C {lab_pin.sym} 620 1190 0 0 {name=l315 lab=rclk}
C {lab_pin.sym} 660 1190 0 1 {name=l316 lab=vss}
T {2 fins, clocked foot} 670 1210 0 0 0.15 0.15 {}
N 660 860 660 1010 {lab=r3y}
N 660 1010 660 1040 {lab=r3y}
N 660 1010 1020 1010 {lab=r3y}
N 1020 980 1020 1010 {lab=r3y}
N 1020 1010 1020 1040 {lab=r3y}
N 1020 1010 1160 1010 {lab=r3y}
N 1160 1010 1300 1010 {lab=r3y}
C {lab_wire.sym} 840 1010 0 0 {name=l317 lab=r3y}
C {capa.sym} 1160 1040 0 0 {name=C8 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1160 1070 0 1 {name=l318 lab=vss}
N 660 1100 660 1130 {lab=r3e}
N 660 1130 660 1160 {lab=r3e}
N 660 1130 880 1130 {lab=r3e}
N 880 1130 1020 1130 {lab=r3e}
N 1020 1100 1020 1130 {lab=r3e}
C {lab_wire.sym} 780 1130 0 0 {name=l319 lab=r3e}
C {capa.sym} 880 1160 0 0 {name=C9 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 880 1190 0 1 {name=l320 lab=vss}
C {devices/asap7_pfet.sym} 1000 830 0 0 {name=NR310 model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 830 0 0 {name=l321 lab=extn}
C {lab_pin.sym} 1020 830 0 1 {name=l322 lab=vdd}
T {one fin, other half of the weak
keeper stack} 1030 850 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1000 950 0 0 {name=NR39 model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 950 0 0 {name=l323 lab=extn}
C {lab_pin.sym} 1020 950 0 1 {name=l324 lab=vdd}
T {one fin, half of a two-gate stack,
weak keeper that holds the
evaluate node high against leakage} 1030 970 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1000 1070 0 0 {name=NR311 model=nmos_rvt nfin=1}
C {lab_pin.sym} 980 1070 0 0 {name=l325 lab=extn}
C {lab_pin.sym} 1020 1070 0 1 {name=l326 lab=vss}
T {one fin, holds the evaluate node
low while the clock is high} 1030 1090 0 0 0.15 0.15 {}
N 1020 860 1020 890 {lab=r3k}
N 1020 890 1020 920 {lab=r3k}
N 1020 890 1160 890 {lab=r3k}
C {lab_wire.sym} 1100 890 0 0 {name=l327 lab=r3k}
C {capa.sym} 1160 920 0 0 {name=C11 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1160 950 0 1 {name=l328 lab=vss}
C {devices/asap7_pfet.sym} 1400 830 0 0 {name=NR312 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1420 830 0 1 {name=l329 lab=vdd}
T {2 fins, stage-3 pull-up} 1430 850 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1400 1070 0 0 {name=NR313 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1380 1070 0 0 {name=l330 lab=rclk}
C {lab_pin.sym} 1420 1070 0 1 {name=l331 lab=vss}
T {2 fins, clock device on top so the
state node never shares charge} 1430 1090 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1400 1190 0 0 {name=NR314 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1420 1190 0 1 {name=l332 lab=vss}
T {2 fins, stage-3 pull-down} 1430 1210 0 0 0.15 0.15 {}
N 1300 830 1300 1010 {lab=r3y}
N 1300 1010 1300 1190 {lab=r3y}
N 1300 830 1380 830 {lab=r3y}
N 1300 1190 1380 1190 {lab=r3y}
N 1420 860 1420 1010 {lab=extn}
N 1420 1010 1420 1040 {lab=extn}
N 1420 1010 1600 1010 {lab=extn}
N 1600 1010 1780 1010 {lab=extn}
N 1780 980 1780 1010 {lab=extn}
N 1780 1010 1780 1040 {lab=extn}
N 1780 1010 2080 1010 {lab=extn}
C {lab_wire.sym} 1520 1010 0 0 {name=l333 lab=extn}
C {capa.sym} 1600 1040 0 0 {name=C10 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1600 1070 0 1 {name=l334 lab=vss}
N 1420 1100 1420 1130 {lab=r3d}
N 1420 1130 1420 1160 {lab=r3d}
N 1420 1130 1600 1130 {lab=r3d}
N 1600 1130 1780 1130 {lab=r3d}
N 1780 1100 1780 1130 {lab=r3d}
C {lab_wire.sym} 1520 1130 0 0 {name=l335 lab=r3d}
C {capa.sym} 1600 1160 0 0 {name=C12 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1600 1190 0 1 {name=l336 lab=vss}
C {devices/asap7_pfet.sym} 1760 830 0 0 {name=NR316 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1740 830 0 0 {name=l337 lab=rclk}
C {lab_pin.sym} 1780 830 0 1 {name=l338 lab=vdd}
T {one fin, turns the pull-up keeper
off while the clock is high} 1790 850 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1760 950 0 0 {name=NR315 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1740 950 0 0 {name=l339 lab=ext}
C {lab_pin.sym} 1780 950 0 1 {name=l340 lab=vdd}
T {one fin, weak keeper of the state
while the clock is low} 1790 970 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1760 1070 0 0 {name=NR317 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1740 1070 0 0 {name=l341 lab=ext}
C {lab_pin.sym} 1780 1070 0 1 {name=l342 lab=vss}
T {one fin, keeps a low state through
the stage-3 foot, so it lets go as
soon as the evaluate node falls} 1790 1090 0 0 0.15 0.15 {}
N 1780 860 1780 890 {lab=r3h}
N 1780 890 1780 920 {lab=r3h}
N 1780 890 1920 890 {lab=r3h}
C {lab_wire.sym} 1860 890 0 0 {name=l343 lab=r3h}
C {capa.sym} 1920 920 0 0 {name=C14 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1920 950 0 1 {name=l344 lab=vss}
C {devices/asap7_pfet.sym} 2120 950 0 0 {name=NR318 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2140 950 0 1 {name=l345 lab=vdd}
T {2 fins, drives the gates of cell 2} 2150 970 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 2120 1070 0 0 {name=NR319 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2140 1070 0 1 {name=l346 lab=vss}
T {2 fins, drives the gates of cell 2} 2150 1090 0 0 0.15 0.15 {}
N 2080 950 2080 1010 {lab=extn}
N 2080 1010 2080 1070 {lab=extn}
N 2080 950 2100 950 {lab=extn}
N 2080 1070 2100 1070 {lab=extn}
N 2140 980 2140 1010 {lab=ext}
N 2140 1010 2140 1040 {lab=ext}
N 2140 1010 2280 1010 {lab=ext}
N 2280 1010 2400 1010 {lab=ext}
C {capa.sym} 2280 1040 0 0 {name=C13 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2280 1070 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 2400 1010 0 1 {name=l348 lab=ext}
C {lab_pin.sym} 160 1520 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 160 2040 0 0 {name=l202 lab=vss}
N 160 1520 300 1520 {lab=vdd}
N 300 1520 660 1520 {lab=vdd}
N 660 1520 1020 1520 {lab=vdd}
N 1020 1520 1420 1520 {lab=vdd}
N 1420 1520 1780 1520 {lab=vdd}
N 1780 1520 2140 1520 {lab=vdd}
N 300 1520 300 1560 {lab=vdd}
N 660 1520 660 1560 {lab=vdd}
N 1020 1520 1020 1560 {lab=vdd}
N 1420 1520 1420 1560 {lab=vdd}
N 1780 1520 1780 1560 {lab=vdd}
N 2140 1520 2140 1680 {lab=vdd}
N 160 2040 300 2040 {lab=vss}
N 300 2040 660 2040 {lab=vss}
N 660 2040 1420 2040 {lab=vss}
N 1420 2040 2140 2040 {lab=vss}
N 300 1860 300 2040 {lab=vss}
N 660 1980 660 2040 {lab=vss}
N 1420 1980 1420 2040 {lab=vss}
N 2140 1860 2140 2040 {lab=vss}
N 0 1770 80 1770 {lab=mod2}
N 80 1770 240 1770 {lab=mod2}
N 240 1710 240 1770 {lab=mod2}
N 240 1770 240 1830 {lab=mod2}
N 240 1710 260 1710 {lab=mod2}
N 240 1830 260 1830 {lab=mod2}
C {capa.sym} 80 1800 0 0 {name=C16 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 80 1830 0 1 {name=l203 lab=vss}
C {devices/asap7_pfet.sym} 280 1590 0 0 {name=NR22 model=pmos_rvt nfin=2}
C {lab_pin.sym} 260 1590 0 0 {name=l204 lab=rclk}
C {lab_pin.sym} 300 1590 0 1 {name=l205 lab=vdd}
T {2 fins, cuts stage 1 while the
clock is high} 310 1610 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 280 1710 0 0 {name=NR21 model=pmos_rvt nfin=2}
C {lab_pin.sym} 300 1710 0 1 {name=l206 lab=vdd}
T {stage-1 pull-up, 2 fins,
program bit of cell 2} 310 1730 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 280 1830 0 0 {name=NR23 model=nmos_rvt nfin=2}
C {lab_pin.sym} 300 1830 0 1 {name=l207 lab=vss}
T {2 fins, stage-1 pull-down} 310 1850 0 0 0.15 0.15 {}
N 300 1620 300 1650 {lab=r2u}
N 300 1650 300 1680 {lab=r2u}
N 300 1650 440 1650 {lab=r2u}
C {lab_wire.sym} 380 1650 0 0 {name=l208 lab=r2u}
C {capa.sym} 440 1680 0 0 {name=C17 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 440 1710 0 1 {name=l209 lab=vss}
N 300 1740 300 1770 {lab=r2x}
N 300 1770 300 1800 {lab=r2x}
N 300 1770 440 1770 {lab=r2x}
N 440 1770 600 1770 {lab=r2x}
N 600 1770 600 1830 {lab=r2x}
N 600 1830 620 1830 {lab=r2x}
C {lab_wire.sym} 520 1770 0 0 {name=l210 lab=r2x}
C {capa.sym} 440 1800 0 0 {name=C15 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 440 1830 0 1 {name=l211 lab=vss}
C {devices/asap7_pfet.sym} 640 1590 0 0 {name=NR26 model=pmos_rvt nfin=2}
C {lab_pin.sym} 620 1590 0 0 {name=l212 lab=rclk}
C {lab_pin.sym} 660 1590 0 1 {name=l213 lab=vdd}
T {2 fins, precharges the evaluate
node while the clock is low} 670 1610 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 640 1830 0 0 {name=NR27 model=nmos_rvt nfin=2}
C {lab_pin.sym} 660 1830 0 1 {name=l214 lab=vss}
T {2 fins, evaluates on the rising
clock} 670 1850 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 640 1950 0 0 {name=NR28 model=nmos_rvt nfin=2}
C {lab_pin.sym} 620 1950 0 0 {name=l215 lab=rclk}
C {lab_pin.sym} 660 1950 0 1 {name=l216 lab=vss}
T {2 fins, clocked foot} 670 1970 0 0 0.15 0.15 {}
N 660 1620 660 1770 {lab=r2y}
N 660 1770 660 1800 {lab=r2y}
N 660 1770 1020 1770 {lab=r2y}
N 1020 1740 1020 1770 {lab=r2y}
N 1020 1770 1020 1800 {lab=r2y}
N 1020 1770 1160 1770 {lab=r2y}
N 1160 1770 1300 1770 {lab=r2y}
C {lab_wire.sym} 840 1770 0 0 {name=l217 lab=r2y}
C {capa.sym} 1160 1800 0 0 {name=C18 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1160 1830 0 1 {name=l218 lab=vss}
N 660 1860 660 1890 {lab=r2e}
N 660 1890 660 1920 {lab=r2e}
N 660 1890 880 1890 {lab=r2e}
N 880 1890 1020 1890 {lab=r2e}
N 1020 1860 1020 1890 {lab=r2e}
C {lab_wire.sym} 780 1890 0 0 {name=l219 lab=r2e}
C {capa.sym} 880 1920 0 0 {name=C19 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 880 1950 0 1 {name=l220 lab=vss}
C {devices/asap7_pfet.sym} 1000 1590 0 0 {name=NR210 model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 1590 0 0 {name=l221 lab=p2n}
C {lab_pin.sym} 1020 1590 0 1 {name=l222 lab=vdd}
T {one fin, other half of the weak
keeper stack} 1030 1610 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1000 1710 0 0 {name=NR29 model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 1710 0 0 {name=l223 lab=p2n}
C {lab_pin.sym} 1020 1710 0 1 {name=l224 lab=vdd}
T {one fin, half of a two-gate stack,
weak keeper that holds the
evaluate node high against leakage} 1030 1730 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1000 1830 0 0 {name=NR211 model=nmos_rvt nfin=1}
C {lab_pin.sym} 980 1830 0 0 {name=l225 lab=p2n}
C {lab_pin.sym} 1020 1830 0 1 {name=l226 lab=vss}
T {one fin, holds the evaluate node
low while the clock is high} 1030 1850 0 0 0.15 0.15 {}
N 1020 1620 1020 1650 {lab=r2k}
N 1020 1650 1020 1680 {lab=r2k}
N 1020 1650 1160 1650 {lab=r2k}
C {lab_wire.sym} 1100 1650 0 0 {name=l227 lab=r2k}
C {capa.sym} 1160 1680 0 0 {name=C21 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1160 1710 0 1 {name=l228 lab=vss}
C {devices/asap7_pfet.sym} 1400 1590 0 0 {name=NR212 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1420 1590 0 1 {name=l229 lab=vdd}
T {2 fins, stage-3 pull-up} 1430 1610 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1400 1830 0 0 {name=NR213 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1380 1830 0 0 {name=l230 lab=rclk}
C {lab_pin.sym} 1420 1830 0 1 {name=l231 lab=vss}
T {2 fins, clock device on top so the
state node never shares charge} 1430 1850 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1400 1950 0 0 {name=NR214 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1420 1950 0 1 {name=l232 lab=vss}
T {2 fins, stage-3 pull-down} 1430 1970 0 0 0.15 0.15 {}
N 1300 1590 1300 1770 {lab=r2y}
N 1300 1770 1300 1950 {lab=r2y}
N 1300 1590 1380 1590 {lab=r2y}
N 1300 1950 1380 1950 {lab=r2y}
N 1420 1620 1420 1770 {lab=p2n}
N 1420 1770 1420 1800 {lab=p2n}
N 1420 1770 1600 1770 {lab=p2n}
N 1600 1770 1780 1770 {lab=p2n}
N 1780 1740 1780 1770 {lab=p2n}
N 1780 1770 1780 1800 {lab=p2n}
N 1780 1770 2080 1770 {lab=p2n}
C {lab_wire.sym} 1520 1770 0 0 {name=l233 lab=p2n}
C {capa.sym} 1600 1800 0 0 {name=C20 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1600 1830 0 1 {name=l234 lab=vss}
N 1420 1860 1420 1890 {lab=r2d}
N 1420 1890 1420 1920 {lab=r2d}
N 1420 1890 1600 1890 {lab=r2d}
N 1600 1890 1780 1890 {lab=r2d}
N 1780 1860 1780 1890 {lab=r2d}
C {lab_wire.sym} 1520 1890 0 0 {name=l235 lab=r2d}
C {capa.sym} 1600 1920 0 0 {name=C22 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1600 1950 0 1 {name=l236 lab=vss}
C {devices/asap7_pfet.sym} 1760 1590 0 0 {name=NR216 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1740 1590 0 0 {name=l237 lab=rclk}
C {lab_pin.sym} 1780 1590 0 1 {name=l238 lab=vdd}
T {one fin, turns the pull-up keeper
off while the clock is high} 1790 1610 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1760 1710 0 0 {name=NR215 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1740 1710 0 0 {name=l239 lab=p2}
C {lab_pin.sym} 1780 1710 0 1 {name=l240 lab=vdd}
T {one fin, weak keeper of the state
while the clock is low} 1790 1730 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1760 1830 0 0 {name=NR217 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1740 1830 0 0 {name=l241 lab=p2}
C {lab_pin.sym} 1780 1830 0 1 {name=l242 lab=vss}
T {one fin, keeps a low state through
the stage-3 foot, so it lets go as
soon as the evaluate node falls} 1790 1850 0 0 0.15 0.15 {}
N 1780 1620 1780 1650 {lab=r2h}
N 1780 1650 1780 1680 {lab=r2h}
N 1780 1650 1920 1650 {lab=r2h}
C {lab_wire.sym} 1860 1650 0 0 {name=l243 lab=r2h}
C {capa.sym} 1920 1680 0 0 {name=C24 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1920 1710 0 1 {name=l244 lab=vss}
C {devices/asap7_pfet.sym} 2120 1710 0 0 {name=NR218 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2140 1710 0 1 {name=l245 lab=vdd}
T {2 fins, drives the swallow NAND of
cell 2} 2150 1730 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 2120 1830 0 0 {name=NR219 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2140 1830 0 1 {name=l246 lab=vss}
T {2 fins, drives the swallow NAND of
cell 2} 2150 1850 0 0 0.15 0.15 {}
N 2080 1710 2080 1770 {lab=p2n}
N 2080 1770 2080 1830 {lab=p2n}
N 2080 1710 2100 1710 {lab=p2n}
N 2080 1830 2100 1830 {lab=p2n}
N 2140 1740 2140 1770 {lab=p2}
N 2140 1770 2140 1800 {lab=p2}
N 2140 1770 2280 1770 {lab=p2}
N 2280 1770 2400 1770 {lab=p2}
C {capa.sym} 2280 1800 0 0 {name=C23 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2280 1830 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 160 2280 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 160 2800 0 0 {name=l102 lab=vss}
N 160 2280 300 2280 {lab=vdd}
N 300 2280 660 2280 {lab=vdd}
N 660 2280 1020 2280 {lab=vdd}
N 1020 2280 1420 2280 {lab=vdd}
N 1420 2280 1780 2280 {lab=vdd}
N 1780 2280 2140 2280 {lab=vdd}
N 300 2280 300 2320 {lab=vdd}
N 660 2280 660 2320 {lab=vdd}
N 1020 2280 1020 2320 {lab=vdd}
N 1420 2280 1420 2320 {lab=vdd}
N 1780 2280 1780 2320 {lab=vdd}
N 2140 2280 2140 2440 {lab=vdd}
N 160 2800 300 2800 {lab=vss}
N 300 2800 660 2800 {lab=vss}
N 660 2800 1420 2800 {lab=vss}
N 1420 2800 2140 2800 {lab=vss}
N 300 2620 300 2800 {lab=vss}
N 660 2740 660 2800 {lab=vss}
N 1420 2740 1420 2800 {lab=vss}
N 2140 2620 2140 2800 {lab=vss}
N 0 2530 80 2530 {lab=mod1}
N 80 2530 240 2530 {lab=mod1}
N 240 2470 240 2530 {lab=mod1}
N 240 2530 240 2590 {lab=mod1}
N 240 2470 260 2470 {lab=mod1}
N 240 2590 260 2590 {lab=mod1}
C {capa.sym} 80 2560 0 0 {name=C26 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 80 2590 0 1 {name=l103 lab=vss}
C {devices/asap7_pfet.sym} 280 2350 0 0 {name=NR12 model=pmos_rvt nfin=2}
C {lab_pin.sym} 260 2350 0 0 {name=l104 lab=rclk}
C {lab_pin.sym} 300 2350 0 1 {name=l105 lab=vdd}
T {2 fins, cuts stage 1 while the
clock is high} 310 2370 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 280 2470 0 0 {name=NR11 model=pmos_rvt nfin=2}
C {lab_pin.sym} 300 2470 0 1 {name=l106 lab=vdd}
T {stage-1 pull-up, 2 fins,
program bit of cell 1} 310 2490 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 280 2590 0 0 {name=NR13 model=nmos_rvt nfin=2}
C {lab_pin.sym} 300 2590 0 1 {name=l107 lab=vss}
T {2 fins, stage-1 pull-down} 310 2610 0 0 0.15 0.15 {}
N 300 2380 300 2410 {lab=r1u}
N 300 2410 300 2440 {lab=r1u}
N 300 2410 440 2410 {lab=r1u}
C {lab_wire.sym} 380 2410 0 0 {name=l108 lab=r1u}
C {capa.sym} 440 2440 0 0 {name=C27 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 440 2470 0 1 {name=l109 lab=vss}
N 300 2500 300 2530 {lab=r1x}
N 300 2530 300 2560 {lab=r1x}
N 300 2530 440 2530 {lab=r1x}
N 440 2530 600 2530 {lab=r1x}
N 600 2530 600 2590 {lab=r1x}
N 600 2590 620 2590 {lab=r1x}
C {lab_wire.sym} 520 2530 0 0 {name=l110 lab=r1x}
C {capa.sym} 440 2560 0 0 {name=C25 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 440 2590 0 1 {name=l111 lab=vss}
C {devices/asap7_pfet.sym} 640 2350 0 0 {name=NR16 model=pmos_rvt nfin=2}
C {lab_pin.sym} 620 2350 0 0 {name=l112 lab=rclk}
C {lab_pin.sym} 660 2350 0 1 {name=l113 lab=vdd}
T {2 fins, precharges the evaluate
node while the clock is low} 670 2370 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 640 2590 0 0 {name=NR17 model=nmos_rvt nfin=2}
C {lab_pin.sym} 660 2590 0 1 {name=l114 lab=vss}
T {2 fins, evaluates on the rising
clock} 670 2610 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 640 2710 0 0 {name=NR18 model=nmos_rvt nfin=2}
C {lab_pin.sym} 620 2710 0 0 {name=l115 lab=rclk}
C {lab_pin.sym} 660 2710 0 1 {name=l116 lab=vss}
T {2 fins, clocked foot} 670 2730 0 0 0.15 0.15 {}
N 660 2380 660 2530 {lab=r1y}
N 660 2530 660 2560 {lab=r1y}
N 660 2530 1020 2530 {lab=r1y}
N 1020 2500 1020 2530 {lab=r1y}
N 1020 2530 1020 2560 {lab=r1y}
N 1020 2530 1160 2530 {lab=r1y}
N 1160 2530 1300 2530 {lab=r1y}
C {lab_wire.sym} 840 2530 0 0 {name=l117 lab=r1y}
C {capa.sym} 1160 2560 0 0 {name=C28 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1160 2590 0 1 {name=l118 lab=vss}
N 660 2620 660 2650 {lab=r1e}
N 660 2650 660 2680 {lab=r1e}
N 660 2650 880 2650 {lab=r1e}
N 880 2650 1020 2650 {lab=r1e}
N 1020 2620 1020 2650 {lab=r1e}
C {lab_wire.sym} 780 2650 0 0 {name=l119 lab=r1e}
C {capa.sym} 880 2680 0 0 {name=C29 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 880 2710 0 1 {name=l120 lab=vss}
C {devices/asap7_pfet.sym} 1000 2350 0 0 {name=NR110 model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 2350 0 0 {name=l121 lab=p1n}
C {lab_pin.sym} 1020 2350 0 1 {name=l122 lab=vdd}
T {one fin, other half of the weak
keeper stack} 1030 2370 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1000 2470 0 0 {name=NR19 model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 2470 0 0 {name=l123 lab=p1n}
C {lab_pin.sym} 1020 2470 0 1 {name=l124 lab=vdd}
T {one fin, half of a two-gate stack,
weak keeper that holds the
evaluate node high against leakage} 1030 2490 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1000 2590 0 0 {name=NR111 model=nmos_rvt nfin=1}
C {lab_pin.sym} 980 2590 0 0 {name=l125 lab=p1n}
C {lab_pin.sym} 1020 2590 0 1 {name=l126 lab=vss}
T {one fin, holds the evaluate node
low while the clock is high} 1030 2610 0 0 0.15 0.15 {}
N 1020 2380 1020 2410 {lab=r1k}
N 1020 2410 1020 2440 {lab=r1k}
N 1020 2410 1160 2410 {lab=r1k}
C {lab_wire.sym} 1100 2410 0 0 {name=l127 lab=r1k}
C {capa.sym} 1160 2440 0 0 {name=C31 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1160 2470 0 1 {name=l128 lab=vss}
C {devices/asap7_pfet.sym} 1400 2350 0 0 {name=NR112 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1420 2350 0 1 {name=l129 lab=vdd}
T {2 fins, stage-3 pull-up} 1430 2370 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1400 2590 0 0 {name=NR113 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1380 2590 0 0 {name=l130 lab=rclk}
C {lab_pin.sym} 1420 2590 0 1 {name=l131 lab=vss}
T {2 fins, clock device on top so the
state node never shares charge} 1430 2610 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1400 2710 0 0 {name=NR114 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1420 2710 0 1 {name=l132 lab=vss}
T {2 fins, stage-3 pull-down} 1430 2730 0 0 0.15 0.15 {}
N 1300 2350 1300 2530 {lab=r1y}
N 1300 2530 1300 2710 {lab=r1y}
N 1300 2350 1380 2350 {lab=r1y}
N 1300 2710 1380 2710 {lab=r1y}
N 1420 2380 1420 2530 {lab=p1n}
N 1420 2530 1420 2560 {lab=p1n}
N 1420 2530 1600 2530 {lab=p1n}
N 1600 2530 1780 2530 {lab=p1n}
N 1780 2500 1780 2530 {lab=p1n}
N 1780 2530 1780 2560 {lab=p1n}
N 1780 2530 2080 2530 {lab=p1n}
C {lab_wire.sym} 1520 2530 0 0 {name=l133 lab=p1n}
C {capa.sym} 1600 2560 0 0 {name=C30 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1600 2590 0 1 {name=l134 lab=vss}
N 1420 2620 1420 2650 {lab=r1d}
N 1420 2650 1420 2680 {lab=r1d}
N 1420 2650 1600 2650 {lab=r1d}
N 1600 2650 1780 2650 {lab=r1d}
N 1780 2620 1780 2650 {lab=r1d}
C {lab_wire.sym} 1520 2650 0 0 {name=l135 lab=r1d}
C {capa.sym} 1600 2680 0 0 {name=C32 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1600 2710 0 1 {name=l136 lab=vss}
C {devices/asap7_pfet.sym} 1760 2350 0 0 {name=NR116 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1740 2350 0 0 {name=l137 lab=rclk}
C {lab_pin.sym} 1780 2350 0 1 {name=l138 lab=vdd}
T {one fin, turns the pull-up keeper
off while the clock is high} 1790 2370 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1760 2470 0 0 {name=NR115 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1740 2470 0 0 {name=l139 lab=p1}
C {lab_pin.sym} 1780 2470 0 1 {name=l140 lab=vdd}
T {one fin, weak keeper of the state
while the clock is low} 1790 2490 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1760 2590 0 0 {name=NR117 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1740 2590 0 0 {name=l141 lab=p1}
C {lab_pin.sym} 1780 2590 0 1 {name=l142 lab=vss}
T {one fin, keeps a low state through
the stage-3 foot, so it lets go as
soon as the evaluate node falls} 1790 2610 0 0 0.15 0.15 {}
N 1780 2380 1780 2410 {lab=r1h}
N 1780 2410 1780 2440 {lab=r1h}
N 1780 2410 1920 2410 {lab=r1h}
C {lab_wire.sym} 1860 2410 0 0 {name=l143 lab=r1h}
C {capa.sym} 1920 2440 0 0 {name=C34 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1920 2470 0 1 {name=l144 lab=vss}
C {devices/asap7_pfet.sym} 2120 2470 0 0 {name=NR118 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2140 2470 0 1 {name=l145 lab=vdd}
T {2 fins, drives the swallow NAND of
cell 1} 2150 2490 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 2120 2590 0 0 {name=NR119 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2140 2590 0 1 {name=l146 lab=vss}
T {2 fins, drives the swallow NAND of
cell 1} 2150 2610 0 0 0.15 0.15 {}
N 2080 2470 2080 2530 {lab=p1n}
N 2080 2530 2080 2590 {lab=p1n}
N 2080 2470 2100 2470 {lab=p1n}
N 2080 2590 2100 2590 {lab=p1n}
N 2140 2500 2140 2530 {lab=p1}
N 2140 2530 2140 2560 {lab=p1}
N 2140 2530 2280 2530 {lab=p1}
N 2280 2530 2400 2530 {lab=p1}
C {capa.sym} 2280 2560 0 0 {name=C33 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2280 2590 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 160 3040 0 0 {name=l001 lab=vdd}
C {lab_pin.sym} 160 3560 0 0 {name=l002 lab=vss}
N 160 3040 300 3040 {lab=vdd}
N 300 3040 660 3040 {lab=vdd}
N 660 3040 1020 3040 {lab=vdd}
N 1020 3040 1420 3040 {lab=vdd}
N 1420 3040 1780 3040 {lab=vdd}
N 1780 3040 2140 3040 {lab=vdd}
N 300 3040 300 3080 {lab=vdd}
N 660 3040 660 3080 {lab=vdd}
N 1020 3040 1020 3080 {lab=vdd}
N 1420 3040 1420 3080 {lab=vdd}
N 1780 3040 1780 3080 {lab=vdd}
N 2140 3040 2140 3200 {lab=vdd}
N 160 3560 300 3560 {lab=vss}
N 300 3560 660 3560 {lab=vss}
N 660 3560 1420 3560 {lab=vss}
N 1420 3560 2140 3560 {lab=vss}
N 300 3380 300 3560 {lab=vss}
N 660 3500 660 3560 {lab=vss}
N 1420 3500 1420 3560 {lab=vss}
N 2140 3380 2140 3560 {lab=vss}
N 0 3290 80 3290 {lab=mod0}
N 80 3290 240 3290 {lab=mod0}
N 240 3230 240 3290 {lab=mod0}
N 240 3290 240 3350 {lab=mod0}
N 240 3230 260 3230 {lab=mod0}
N 240 3350 260 3350 {lab=mod0}
C {capa.sym} 80 3320 0 0 {name=C36 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 80 3350 0 1 {name=l003 lab=vss}
C {devices/asap7_pfet.sym} 280 3110 0 0 {name=NR02 model=pmos_rvt nfin=2}
C {lab_pin.sym} 260 3110 0 0 {name=l004 lab=rclk}
C {lab_pin.sym} 300 3110 0 1 {name=l005 lab=vdd}
T {2 fins, cuts stage 1 while the
clock is high} 310 3130 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 280 3230 0 0 {name=NR01 model=pmos_rvt nfin=2}
C {lab_pin.sym} 300 3230 0 1 {name=l006 lab=vdd}
T {stage-1 pull-up, 2 fins,
program bit of cell 0} 310 3250 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 280 3350 0 0 {name=NR03 model=nmos_rvt nfin=2}
C {lab_pin.sym} 300 3350 0 1 {name=l007 lab=vss}
T {2 fins, stage-1 pull-down} 310 3370 0 0 0.15 0.15 {}
N 300 3140 300 3170 {lab=r0u}
N 300 3170 300 3200 {lab=r0u}
N 300 3170 440 3170 {lab=r0u}
C {lab_wire.sym} 380 3170 0 0 {name=l008 lab=r0u}
C {capa.sym} 440 3200 0 0 {name=C37 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 440 3230 0 1 {name=l009 lab=vss}
N 300 3260 300 3290 {lab=r0x}
N 300 3290 300 3320 {lab=r0x}
N 300 3290 440 3290 {lab=r0x}
N 440 3290 600 3290 {lab=r0x}
N 600 3290 600 3350 {lab=r0x}
N 600 3350 620 3350 {lab=r0x}
C {lab_wire.sym} 520 3290 0 0 {name=l010 lab=r0x}
C {capa.sym} 440 3320 0 0 {name=C35 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 440 3350 0 1 {name=l011 lab=vss}
C {devices/asap7_pfet.sym} 640 3110 0 0 {name=NR06 model=pmos_rvt nfin=2}
C {lab_pin.sym} 620 3110 0 0 {name=l012 lab=rclk}
C {lab_pin.sym} 660 3110 0 1 {name=l013 lab=vdd}
T {2 fins, precharges the evaluate
node while the clock is low} 670 3130 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 640 3350 0 0 {name=NR07 model=nmos_rvt nfin=2}
C {lab_pin.sym} 660 3350 0 1 {name=l014 lab=vss}
T {2 fins, evaluates on the rising
clock} 670 3370 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 640 3470 0 0 {name=NR08 model=nmos_rvt nfin=2}
C {lab_pin.sym} 620 3470 0 0 {name=l015 lab=rclk}
C {lab_pin.sym} 660 3470 0 1 {name=l016 lab=vss}
T {2 fins, clocked foot} 670 3490 0 0 0.15 0.15 {}
N 660 3140 660 3290 {lab=r0y}
N 660 3290 660 3320 {lab=r0y}
N 660 3290 1020 3290 {lab=r0y}
N 1020 3260 1020 3290 {lab=r0y}
N 1020 3290 1020 3320 {lab=r0y}
N 1020 3290 1160 3290 {lab=r0y}
N 1160 3290 1300 3290 {lab=r0y}
C {lab_wire.sym} 840 3290 0 0 {name=l017 lab=r0y}
C {capa.sym} 1160 3320 0 0 {name=C38 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1160 3350 0 1 {name=l018 lab=vss}
N 660 3380 660 3410 {lab=r0e}
N 660 3410 660 3440 {lab=r0e}
N 660 3410 880 3410 {lab=r0e}
N 880 3410 1020 3410 {lab=r0e}
N 1020 3380 1020 3410 {lab=r0e}
C {lab_wire.sym} 780 3410 0 0 {name=l019 lab=r0e}
C {capa.sym} 880 3440 0 0 {name=C39 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 880 3470 0 1 {name=l020 lab=vss}
C {devices/asap7_pfet.sym} 1000 3110 0 0 {name=NR010 model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 3110 0 0 {name=l021 lab=p0n}
C {lab_pin.sym} 1020 3110 0 1 {name=l022 lab=vdd}
T {one fin, other half of the weak
keeper stack} 1030 3130 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1000 3230 0 0 {name=NR09 model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 3230 0 0 {name=l023 lab=p0n}
C {lab_pin.sym} 1020 3230 0 1 {name=l024 lab=vdd}
T {one fin, half of a two-gate stack,
weak keeper that holds the
evaluate node high against leakage} 1030 3250 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1000 3350 0 0 {name=NR011 model=nmos_rvt nfin=1}
C {lab_pin.sym} 980 3350 0 0 {name=l025 lab=p0n}
C {lab_pin.sym} 1020 3350 0 1 {name=l026 lab=vss}
T {one fin, holds the evaluate node
low while the clock is high} 1030 3370 0 0 0.15 0.15 {}
N 1020 3140 1020 3170 {lab=r0k}
N 1020 3170 1020 3200 {lab=r0k}
N 1020 3170 1160 3170 {lab=r0k}
C {lab_wire.sym} 1100 3170 0 0 {name=l027 lab=r0k}
C {capa.sym} 1160 3200 0 0 {name=C41 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1160 3230 0 1 {name=l028 lab=vss}
C {devices/asap7_pfet.sym} 1400 3110 0 0 {name=NR012 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1420 3110 0 1 {name=l029 lab=vdd}
T {2 fins, stage-3 pull-up} 1430 3130 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1400 3350 0 0 {name=NR013 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1380 3350 0 0 {name=l030 lab=rclk}
C {lab_pin.sym} 1420 3350 0 1 {name=l031 lab=vss}
T {2 fins, clock device on top so the
state node never shares charge} 1430 3370 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1400 3470 0 0 {name=NR014 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1420 3470 0 1 {name=l032 lab=vss}
T {2 fins, stage-3 pull-down} 1430 3490 0 0 0.15 0.15 {}
N 1300 3110 1300 3290 {lab=r0y}
N 1300 3290 1300 3470 {lab=r0y}
N 1300 3110 1380 3110 {lab=r0y}
N 1300 3470 1380 3470 {lab=r0y}
N 1420 3140 1420 3290 {lab=p0n}
N 1420 3290 1420 3320 {lab=p0n}
N 1420 3290 1600 3290 {lab=p0n}
N 1600 3290 1780 3290 {lab=p0n}
N 1780 3260 1780 3290 {lab=p0n}
N 1780 3290 1780 3320 {lab=p0n}
N 1780 3290 2080 3290 {lab=p0n}
C {lab_wire.sym} 1520 3290 0 0 {name=l033 lab=p0n}
C {capa.sym} 1600 3320 0 0 {name=C40 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1600 3350 0 1 {name=l034 lab=vss}
N 1420 3380 1420 3410 {lab=r0d}
N 1420 3410 1420 3440 {lab=r0d}
N 1420 3410 1600 3410 {lab=r0d}
N 1600 3410 1780 3410 {lab=r0d}
N 1780 3380 1780 3410 {lab=r0d}
C {lab_wire.sym} 1520 3410 0 0 {name=l035 lab=r0d}
C {capa.sym} 1600 3440 0 0 {name=C42 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1600 3470 0 1 {name=l036 lab=vss}
C {devices/asap7_pfet.sym} 1760 3110 0 0 {name=NR016 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1740 3110 0 0 {name=l037 lab=rclk}
C {lab_pin.sym} 1780 3110 0 1 {name=l038 lab=vdd}
T {one fin, turns the pull-up keeper
off while the clock is high} 1790 3130 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1760 3230 0 0 {name=NR015 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1740 3230 0 0 {name=l039 lab=p0}
C {lab_pin.sym} 1780 3230 0 1 {name=l040 lab=vdd}
T {one fin, weak keeper of the state
while the clock is low} 1790 3250 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1760 3350 0 0 {name=NR017 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1740 3350 0 0 {name=l041 lab=p0}
C {lab_pin.sym} 1780 3350 0 1 {name=l042 lab=vss}
T {one fin, keeps a low state through
the stage-3 foot, so it lets go as
soon as the evaluate node falls} 1790 3370 0 0 0.15 0.15 {}
N 1780 3140 1780 3170 {lab=r0h}
N 1780 3170 1780 3200 {lab=r0h}
N 1780 3170 1920 3170 {lab=r0h}
C {lab_wire.sym} 1860 3170 0 0 {name=l043 lab=r0h}
C {capa.sym} 1920 3200 0 0 {name=C44 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1920 3230 0 1 {name=l044 lab=vss}
C {devices/asap7_pfet.sym} 2120 3230 0 0 {name=NR018 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2140 3230 0 1 {name=l045 lab=vdd}
T {2 fins, drives the swallow NAND of
cell 0} 2150 3250 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 2120 3350 0 0 {name=NR019 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2140 3350 0 1 {name=l046 lab=vss}
T {2 fins, drives the swallow NAND of
cell 0} 2150 3370 0 0 0.15 0.15 {}
N 2080 3230 2080 3290 {lab=p0n}
N 2080 3290 2080 3350 {lab=p0n}
N 2080 3230 2100 3230 {lab=p0n}
N 2080 3350 2100 3350 {lab=p0n}
N 2140 3260 2140 3290 {lab=p0}
N 2140 3290 2140 3320 {lab=p0}
N 2140 3290 2280 3290 {lab=p0}
N 2280 3290 2400 3290 {lab=p0}
C {capa.sym} 2280 3320 0 0 {name=C43 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 2280 3350 0 1 {name=l047 lab=vss}
C {lab_pin.sym} 160 3800 0 0 {name=ln01 lab=vdd}
C {lab_pin.sym} 160 4320 0 0 {name=ln02 lab=vss}
N 160 3800 300 3800 {lab=vdd}
N 300 3800 1020 3800 {lab=vdd}
N 300 3800 300 3840 {lab=vdd}
N 1020 3800 1020 3960 {lab=vdd}
N 160 4320 300 4320 {lab=vss}
N 300 4320 660 4320 {lab=vss}
N 660 4320 1020 4320 {lab=vss}
N 300 4140 300 4320 {lab=vss}
N 660 4140 660 4320 {lab=vss}
N 1020 4140 1020 4320 {lab=vss}
N 0 4050 80 4050 {lab=modout2}
N 80 4050 240 4050 {lab=modout2}
N 240 3990 240 4050 {lab=modout2}
N 240 4050 240 4110 {lab=modout2}
N 240 3990 260 3990 {lab=modout2}
N 240 4110 260 4110 {lab=modout2}
C {capa.sym} 80 4080 0 0 {name=C46 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 80 4110 0 1 {name=ln03 lab=vss}
C {devices/asap7_pfet.sym} 280 3870 0 0 {name=NE2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 260 3870 0 0 {name=ln04 lab=extn}
C {lab_pin.sym} 300 3870 0 1 {name=ln05 lab=vdd}
T {2 fins, NOR stack, extension bit} 310 3890 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 280 3990 0 0 {name=NE1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 300 3990 0 1 {name=ln06 lab=vdd}
T {2 fins, NOR stack, end of cycle of
cell 2} 310 4010 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 280 4110 0 0 {name=NE3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 300 4110 0 1 {name=ln07 lab=vss}
T {one fin, NOR pull-down} 310 4130 0 0 0.15 0.15 {}
N 300 3900 300 3930 {lab=eo1}
N 300 3930 300 3960 {lab=eo1}
N 300 3930 440 3930 {lab=eo1}
C {lab_wire.sym} 380 3930 0 0 {name=ln08 lab=eo1}
C {capa.sym} 440 3960 0 0 {name=C47 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 440 3990 0 1 {name=ln09 lab=vss}
N 300 4020 300 4050 {lab=orn}
N 300 4050 300 4080 {lab=orn}
N 300 4050 440 4050 {lab=orn}
N 440 4050 660 4050 {lab=orn}
N 660 4050 660 4080 {lab=orn}
N 660 4050 960 4050 {lab=orn}
N 960 3990 960 4050 {lab=orn}
N 960 4050 960 4110 {lab=orn}
N 960 3990 980 3990 {lab=orn}
N 960 4110 980 4110 {lab=orn}
C {lab_wire.sym} 540 4050 0 0 {name=ln10 lab=orn}
C {capa.sym} 440 4080 0 0 {name=C45 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 440 4110 0 1 {name=ln11 lab=vss}
C {devices/asap7_nfet.sym} 640 4110 0 0 {name=NE4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 4110 0 0 {name=ln12 lab=extn}
C {lab_pin.sym} 660 4110 0 1 {name=ln13 lab=vss}
T {one fin, NOR pull-down} 670 4130 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1000 3990 0 0 {name=NE5 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1020 3990 0 1 {name=ln14 lab=vdd}
T {2 fins, drives the end-of-cycle
NAND of cell 1} 1030 4010 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1000 4110 0 0 {name=NE6 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1020 4110 0 1 {name=ln15 lab=vss}
T {2 fins, drives the end-of-cycle
NAND of cell 1} 1030 4130 0 0 0.15 0.15 {}
N 1020 4020 1020 4050 {lab=modin1}
N 1020 4050 1020 4080 {lab=modin1}
N 1020 4050 1160 4050 {lab=modin1}
N 1160 4050 2400 4050 {lab=modin1}
C {capa.sym} 1160 4080 0 0 {name=C48 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1160 4110 0 1 {name=ln16 lab=vss}
C {lab_pin.sym} 160 4560 0 0 {name=lg01 lab=vdd}
C {lab_pin.sym} 160 5080 0 0 {name=lg02 lab=vss}
N 160 4560 300 4560 {lab=vdd}
N 300 4560 660 4560 {lab=vdd}
N 660 4560 1020 4560 {lab=vdd}
N 300 4560 300 4720 {lab=vdd}
N 660 4560 660 4720 {lab=vdd}
N 1020 4560 1020 4720 {lab=vdd}
N 160 5080 300 5080 {lab=vss}
N 300 5080 1020 5080 {lab=vss}
N 300 5020 300 5080 {lab=vss}
N 1020 4900 1020 5080 {lab=vss}
N 0 4810 80 4810 {lab=fout1}
N 80 4810 240 4810 {lab=fout1}
N 240 4750 240 4810 {lab=fout1}
N 240 4810 240 4870 {lab=fout1}
N 240 4750 260 4750 {lab=fout1}
N 240 4870 260 4870 {lab=fout1}
C {capa.sym} 80 4840 0 0 {name=C50 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 80 4870 0 1 {name=lg03 lab=vss}
C {devices/asap7_pfet.sym} 280 4750 0 0 {name=NG1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 300 4750 0 1 {name=lg04 lab=vdd}
T {2 fins, clock gate NAND} 310 4770 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 280 4870 0 0 {name=NG3 model=nmos_rvt nfin=3}
C {lab_pin.sym} 300 4870 0 1 {name=lg05 lab=vss}
T {3 fins, clock gate NAND stack} 310 4890 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 280 4990 0 0 {name=NG4 model=nmos_rvt nfin=3}
C {lab_pin.sym} 260 4990 0 0 {name=lg06 lab=ext}
C {lab_pin.sym} 300 4990 0 1 {name=lg07 lab=vss}
T {3 fins, clock gate NAND stack} 310 5010 0 0 0.15 0.15 {}
N 300 4780 300 4810 {lab=gn}
N 300 4810 300 4840 {lab=gn}
N 300 4810 440 4810 {lab=gn}
N 440 4810 660 4810 {lab=gn}
N 660 4780 660 4810 {lab=gn}
N 660 4810 960 4810 {lab=gn}
N 960 4750 960 4810 {lab=gn}
N 960 4810 960 4870 {lab=gn}
N 960 4750 980 4750 {lab=gn}
N 960 4870 980 4870 {lab=gn}
C {lab_wire.sym} 540 4810 0 0 {name=lg08 lab=gn}
C {capa.sym} 440 4840 0 0 {name=C49 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 440 4870 0 1 {name=lg09 lab=vss}
N 300 4900 300 4930 {lab=g1}
N 300 4930 300 4960 {lab=g1}
N 300 4930 440 4930 {lab=g1}
C {lab_wire.sym} 380 4930 0 0 {name=lg10 lab=g1}
C {capa.sym} 440 4960 0 0 {name=C51 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 440 4990 0 1 {name=lg11 lab=vss}
C {devices/asap7_pfet.sym} 640 4750 0 0 {name=NG2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 620 4750 0 0 {name=lg12 lab=ext}
C {lab_pin.sym} 660 4750 0 1 {name=lg13 lab=vdd}
T {2 fins, clock gate NAND} 670 4770 0 0 0.15 0.15 {}
C {devices/asap7_pfet.sym} 1000 4750 0 0 {name=NG5 model=pmos_rvt nfin=4}
C {lab_pin.sym} 1020 4750 0 1 {name=lg14 lab=vdd}
T {4 fins, drives the clock of cell 2,
27 fins of gate} 1030 4770 0 0 0.15 0.15 {}
C {devices/asap7_nfet.sym} 1000 4870 0 0 {name=NG6 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1020 4870 0 1 {name=lg15 lab=vss}
T {4 fins, clock driver of cell 2} 1030 4890 0 0 0.15 0.15 {}
N 1020 4780 1020 4810 {lab=clk2}
N 1020 4810 1020 4840 {lab=clk2}
N 1020 4810 1160 4810 {lab=clk2}
N 1160 4810 2400 4810 {lab=clk2}
C {capa.sym} 1160 4840 0 0 {name=C52 value="\{0.15f*wires\}" m=1}
C {lab_pin.sym} 1160 4870 0 1 {name=lg16 lab=vss}
