* ============================================================================
* rowramp_ctrl_cosim.spice: controller in d_cosim with its bridges
* ============================================================================
* The deck defines the model rowramp_ctrl_model (d_cosim, the Verilated
* library). Bridge delays are set, since XSPICE defaults to 1 ns. Each
* control leaves through 200 ohm, the drive of a small logic cell.

.subckt rowramp_ctrl_cosim dvdd dvss clk rst_n bias_good start trim_load
+ trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 delay_load delay_in1 delay_in0
+ trip4 trip3 trip2 trip1 trip0 code_sel1 code_sel0
+ samp az sel ramp_reset steer half trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ busy cal_done cal_fault bias_lost cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ code6 code5 code4 code3 code2 code1 code0

.model to_logic adc_bridge in_low={0.4*dvdd} in_high={0.6*dvdd} rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={dvdd} t_rise=80p t_fall=80p

a_in [bias_good code_sel1 code_sel0 clk rst_n start trim_load trim_in6 trim_in5 trim_in4 trim_in3
+ trim_in2 trim_in1 trim_in0 delay_load delay_in1 delay_in0 trip4 trip3 trip2 trip1 trip0]
+ [d_bias_good d_sel1 d_sel0 d_clk d_rst_n d_start d_trim_load d_ti6 d_ti5 d_ti4 d_ti3
+ d_ti2 d_ti1 d_ti0 d_delay_load d_di1 d_di0 d_trip4 d_trip3 d_trip2 d_trip1 d_trip0] to_logic

a_ctrl [d_bias_good d_sel1 d_sel0 d_clk d_rst_n d_start d_trim_load d_ti6 d_ti5 d_ti4 d_ti3
+ d_ti2 d_ti1 d_ti0 d_delay_load d_di1 d_di0 d_trip4 d_trip3 d_trip2 d_trip1 d_trip0]
+ [d_samp d_az d_sel d_ramp_reset d_steer d_half d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_busy d_cal_done d_cal_fault d_bias_lost d_cal6 d_cal5 d_cal4 d_cal3 d_cal2 d_cal1 d_cal0
+ d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] rowramp_ctrl_model

a_out [d_samp d_az d_sel d_ramp_reset d_steer d_half d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [samp_s az_s sel_s ramp_reset_s steer_s half_s t6_s t5_s t4_s t3_s t2_s t1_s t0_s] to_analog
r_samp samp_s samp 200
r_az   az_s   az   200
r_sel  sel_s  sel  200
r_rst  ramp_reset_s ramp_reset 200
r_st   steer_s steer 200
r_half half_s half 200
r_t6   t6_s trim6 200
r_t5   t5_s trim5 200
r_t4   t4_s trim4 200
r_t3   t3_s trim3 200
r_t2   t2_s trim2 200
r_t1   t1_s trim1 200
r_t0   t0_s trim0 200

* status and codes, read by the benches only
a_read [d_busy d_cal_done d_cal_fault d_bias_lost d_cal6 d_cal5 d_cal4 d_cal3 d_cal2 d_cal1 d_cal0
+ d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [busy cal_done cal_fault bias_lost cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ code6 code5 code4 code3 code2 code1 code0] to_analog

.ends rowramp_ctrl_cosim
