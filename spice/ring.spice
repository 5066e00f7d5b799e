* Four-stage ring, eight phases

.subckt ring vctrl band4 band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* Stage 0 takes ph7 and ph3 crossed, the one inversion that makes the loop oscillate
x0 ph7 ph3 ph0 ph4 vctrl band4 band3 band2 band1 band0 vdd vss ring_stage
x1 ph0 ph4 ph1 ph5 vctrl band4 band3 band2 band1 band0 vdd vss ring_stage
x2 ph1 ph5 ph2 ph6 vctrl band4 band3 band2 band1 band0 vdd vss ring_stage
x3 ph2 ph6 ph3 ph7 vctrl band4 band3 band2 band1 band0 vdd vss ring_stage

* Phase wire loads
* Each covers the whole route of its phase, from the driving stage to the next stage and the taps,
* so the stage carries none on its inputs and outputs.
C0 ph0 vss {0.5f*wires}
C1 ph1 vss {0.5f*wires}
C2 ph2 vss {0.5f*wires}
C3 ph3 vss {0.5f*wires}
C4 ph4 vss {0.5f*wires}
C5 ph5 vss {0.5f*wires}
C6 ph6 vss {0.5f*wires}
C7 ph7 vss {0.5f*wires}

.ends ring
