* Stand-in models

.model bhv_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bhv_out dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.model bhv_dff d_dff clk_delay=5p set_delay=5p reset_delay=5p
.model bhv_and d_and rise_delay=30p fall_delay=5p
.model bhv_pullup d_pullup
.model bhv_divide d_fdiv div_factor=10 high_cycles=5 i_count=0 rise_delay=5p fall_delay=5p
.model bhv_switch sw vt={vdd/2} vh=0.01 ron=100 roff=1e12
