.subckt ctrl_cosim clk rst_n ringdown comp rst_int loop_en kick dout
actl_in [clk rst_n ringdown comp] [d_clk d_rst_n d_ringdown d_comp] kn_ctrl_in
.model kn_ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
actl [d_clk d_rst_n d_ringdown d_comp] [d_rst_int d_loop_en d_kick d_dout] kn_ctrl_cosim
.model kn_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/kn_ctrl.vvp"] delay=10p)
actl_out [d_rst_int d_loop_en d_kick d_dout] [rst_int loop_en kick dout] kn_ctrl_out
.model kn_ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p)
.ends ctrl_cosim
