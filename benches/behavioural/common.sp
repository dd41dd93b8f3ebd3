* event-driven primitives for the bring-up views
.model bhv_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model bhv_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15e-12 t_fall=15e-12)
.model bhv_dff d_dff(clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model bhv_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model bhv_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model bhv_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model bhv_stage d_buffer(rise_delay=125e-12 fall_delay=125e-12)
.model bhv_wait d_buffer(rise_delay=40e-12 fall_delay=40e-12)
.model bhv_zero d_pulldown
