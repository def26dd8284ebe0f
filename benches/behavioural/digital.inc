* XSPICE models shared by the behavioural blocks; every delay is set, since the defaults are 1 ns
.model behav_adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1p fall_delay=1p)
.model behav_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=5p t_fall=5p)
.model behav_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=1p fall_delay=1p)
.model behav_and d_and(rise_delay=1p fall_delay=1p)
.model behav_or d_or(rise_delay=1p fall_delay=1p)
.model behav_inv d_inverter(rise_delay=1p fall_delay=1p)
.model behav_reset_delay d_buffer(rise_delay=45p fall_delay=10p)
.model behav_one d_pullup(load=1f)
.model behav_buf d_buffer(rise_delay=1p fall_delay=1p)
