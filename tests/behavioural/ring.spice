* Stand-in ring

* A phase integrator of the fitted tuning curve. d_osc places its edges between time points, so
* the frequency does not follow the simulator's step. Only ph0 is driven, for the divider. The
* varactors' capacitance and DC current on vctrl are the ring bench's (ring_cvar, ring_leak).
.subckt ring vctrl band4 band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
aphase vctrl ph0 bhv_ring
cvar vctrl vss {ring_cvar}
ileak vctrl vss {ring_leak}
rband4 band4 vss 1meg
rband3 band3 vss 1meg
rband2 band2 vss 1meg
rband1 band1 vss 1meg
rband0 band0 vss 1meg
.ends
