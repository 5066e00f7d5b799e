* Stand-in models

* The ring's d_osc model (bhv_ring) and the counter's state file are written by the loop bench
* for each corner.
.model bhv_out dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
.model bhv_buffer d_buffer rise_delay=1p fall_delay=1p
