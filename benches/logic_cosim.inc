* Malrit logic, co-simulated in Icarus
.subckt malrit_logic clk rail_good fired stopped bit0_n trim_0 trim_1 trim_2 trim_3 trim_4
+ trim_5 trim_6 trim_7 arm ready valid latch_en over_d code_hi_0 code_hi_1 code_hi_2 code_hi_3
+ code_hi_4 code_hi_5 code_hi_6 code_hi_7 code_hi_8 sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6
+ sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 VDDV VSS

* Input buffers
xin_clk clk_b clk VDDV VSS sg13g2_buf_1
xin_rail_good rail_good_b rail_good VDDV VSS sg13g2_buf_1
xin_fired fired_b fired VDDV VSS sg13g2_buf_1
xin_stopped stopped_b stopped VDDV VSS sg13g2_buf_1
xin_bit0_n bit0_n_b bit0_n VDDV VSS sg13g2_buf_1
xin_trim_0 trim_0_b trim_0 VDDV VSS sg13g2_buf_1
xin_trim_1 trim_1_b trim_1 VDDV VSS sg13g2_buf_1
xin_trim_2 trim_2_b trim_2 VDDV VSS sg13g2_buf_1
xin_trim_3 trim_3_b trim_3 VDDV VSS sg13g2_buf_1
xin_trim_4 trim_4_b trim_4 VDDV VSS sg13g2_buf_1
xin_trim_5 trim_5_b trim_5 VDDV VSS sg13g2_buf_1
xin_trim_6 trim_6_b trim_6 VDDV VSS sg13g2_buf_1
xin_trim_7 trim_7_b trim_7 VDDV VSS sg13g2_buf_1

* Bridges and the Icarus model
* Set every bridge delay and the model's output delay to 20 ps, because
* XSPICE defaults to 1 ns. The levels follow the deck's global parameter vdd.
ain [clk_b rail_good_b fired_b stopped_b bit0_n_b trim_7_b trim_6_b trim_5_b trim_4_b trim_3_b
+ trim_2_b trim_1_b trim_0_b]
+ [d_clk d_rail_good d_fired d_stopped d_bit0_n d_trim_7 d_trim_6 d_trim_5 d_trim_4 d_trim_3
+ d_trim_2 d_trim_1 d_trim_0] to_digital
alogic [d_clk d_rail_good d_fired d_stopped d_bit0_n d_trim_7 d_trim_6 d_trim_5 d_trim_4
+ d_trim_3 d_trim_2 d_trim_1 d_trim_0]
+ [d_arm d_ready d_valid d_latch_en d_over_d d_code_8 d_code_7 d_code_6 d_code_5 d_code_4
+ d_code_3 d_code_2 d_code_1 d_code_0 d_sel_18 d_sel_17 d_sel_16 d_sel_15 d_sel_14 d_sel_13
+ d_sel_12 d_sel_11 d_sel_10 d_sel_9 d_sel_8 d_sel_7 d_sel_6 d_sel_5 d_sel_4 d_sel_3 d_sel_2
+ d_sel_1 d_sel_0] icarus
aout [d_arm d_ready d_valid d_latch_en d_over_d d_code_8 d_code_7 d_code_6 d_code_5 d_code_4
+ d_code_3 d_code_2 d_code_1 d_code_0 d_sel_18 d_sel_17 d_sel_16 d_sel_15 d_sel_14 d_sel_13
+ d_sel_12 d_sel_11 d_sel_10 d_sel_9 d_sel_8 d_sel_7 d_sel_6 d_sel_5 d_sel_4 d_sel_3 d_sel_2
+ d_sel_1 d_sel_0]
+ [arm_a ready_a valid_a latch_en_a over_d_a code_8_a code_7_a code_6_a code_5_a code_4_a
+ code_3_a code_2_a code_1_a code_0_a sel_18_a sel_17_a sel_16_a sel_15_a sel_14_a sel_13_a
+ sel_12_a sel_11_a sel_10_a sel_9_a sel_8_a sel_7_a sel_6_a sel_5_a sel_4_a sel_3_a sel_2_a
+ sel_1_a sel_0_a] to_analog

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.model icarus d_cosim simulation="ivlng" delay=20p
+ sim_args=["$ROOT/build/logic/malrit_logic_cosim.vvp"]

* Output buffers
xout_arm arm arm_a VDDV VSS sg13g2_buf_1
xout_ready ready ready_a VDDV VSS sg13g2_buf_1
xout_valid valid valid_a VDDV VSS sg13g2_buf_1
xout_latch_en latch_en latch_en_a VDDV VSS sg13g2_buf_1
xout_over_d over_d over_d_a VDDV VSS sg13g2_buf_1
xout_code_0 code_hi_0 code_0_a VDDV VSS sg13g2_buf_1
xout_code_1 code_hi_1 code_1_a VDDV VSS sg13g2_buf_1
xout_code_2 code_hi_2 code_2_a VDDV VSS sg13g2_buf_1
xout_code_3 code_hi_3 code_3_a VDDV VSS sg13g2_buf_1
xout_code_4 code_hi_4 code_4_a VDDV VSS sg13g2_buf_1
xout_code_5 code_hi_5 code_5_a VDDV VSS sg13g2_buf_1
xout_code_6 code_hi_6 code_6_a VDDV VSS sg13g2_buf_1
xout_code_7 code_hi_7 code_7_a VDDV VSS sg13g2_buf_1
xout_code_8 code_hi_8 code_8_a VDDV VSS sg13g2_buf_1
xout_sel_0 sel_0 sel_0_a VDDV VSS sg13g2_buf_1
xout_sel_1 sel_1 sel_1_a VDDV VSS sg13g2_buf_1
xout_sel_2 sel_2 sel_2_a VDDV VSS sg13g2_buf_1
xout_sel_3 sel_3 sel_3_a VDDV VSS sg13g2_buf_1
xout_sel_4 sel_4 sel_4_a VDDV VSS sg13g2_buf_1
xout_sel_5 sel_5 sel_5_a VDDV VSS sg13g2_buf_1
xout_sel_6 sel_6 sel_6_a VDDV VSS sg13g2_buf_1
xout_sel_7 sel_7 sel_7_a VDDV VSS sg13g2_buf_1
xout_sel_8 sel_8 sel_8_a VDDV VSS sg13g2_buf_1
xout_sel_9 sel_9 sel_9_a VDDV VSS sg13g2_buf_1
xout_sel_10 sel_10 sel_10_a VDDV VSS sg13g2_buf_1
xout_sel_11 sel_11 sel_11_a VDDV VSS sg13g2_buf_1
xout_sel_12 sel_12 sel_12_a VDDV VSS sg13g2_buf_1
xout_sel_13 sel_13 sel_13_a VDDV VSS sg13g2_buf_1
xout_sel_14 sel_14 sel_14_a VDDV VSS sg13g2_buf_1
xout_sel_15 sel_15 sel_15_a VDDV VSS sg13g2_buf_1
xout_sel_16 sel_16 sel_16_a VDDV VSS sg13g2_buf_1
xout_sel_17 sel_17 sel_17_a VDDV VSS sg13g2_buf_1
xout_sel_18 sel_18 sel_18_a VDDV VSS sg13g2_buf_1
.ends
