* ----------------------------------------------------------------------------
* ctrl.spice   controller as a Verilator co-simulation
* ----------------------------------------------------------------------------
.subckt damsac_ctrl clk rst_n comp bits3 bits2 bits1 bits0 c_pre c_s c_az c_ug c_att c_conv c_p1 c_p2 c_p2a c_p2s c_strb code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid dvdd dvss

* input bridges
.model ctrl_in adc_bridge (in_low={0.3*dvdd} in_high={0.7*dvdd} rise_delay=1n fall_delay=1n)
Ain [clk rst_n comp bits3 bits2 bits1 bits0] [d_clk d_rst_n d_comp d_bits3 d_bits2 d_bits1 d_bits0] ctrl_in

* controller
.model ctrl_rtl d_cosim simulation="$ROOT/build/cosim/damsac_ctrl_cosim.so"
Actrl [d_clk d_rst_n d_comp d_bits3 d_bits2 d_bits1 d_bits0]
+ [d_pre d_s d_az d_ug d_att d_conv d_p1 d_p2 d_p2a d_p2s d_strb
+ d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] ctrl_rtl

* output bridges
.model ctrl_out dac_bridge (out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=1n t_fall=1n)
Aout [d_pre d_s d_az d_ug d_att d_conv d_p1 d_p2 d_p2a d_p2s d_strb
+ d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [c_pre c_s c_az c_ug c_att c_conv c_p1 c_p2 c_p2a c_p2s c_strb
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid] ctrl_out

.ends damsac_ctrl
