* Malrit logic, co-simulated in Icarus
.subckt malrit_logic clk rail_good fired stopped bit0_n trim_0 trim_1 trim_2 trim_3 trim_4
+ trim_5 trim_6 trim_7 arm ready valid latch_en over_d code_hi_0 code_hi_1 code_hi_2 code_hi_3
+ code_hi_4 code_hi_5 code_hi_6 code_hi_7 code_hi_8 sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6
+ sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 VDDV VSS

* Input buffers on the nets that move during a conversion
xin_clk clk_b clk VDDV VSS sg13g2_buf_1
xin_rail_good rail_good_b rail_good VDDV VSS sg13g2_buf_1
xin_fired fired_b fired VDDV VSS sg13g2_buf_1
xin_stopped stopped_b stopped VDDV VSS sg13g2_buf_1
xin_bit0_n bit0_n_b bit0_n VDDV VSS sg13g2_buf_1

* The trim pins are static while the ring runs, so the bridge reads them directly and a
* capacitor stands for the input of the trim latch
ctrim_0 trim_0 VSS 2f
ctrim_1 trim_1 VSS 2f
ctrim_2 trim_2 VSS 2f
ctrim_3 trim_3 VSS 2f
ctrim_4 trim_4 VSS 2f
ctrim_5 trim_5 VSS 2f
ctrim_6 trim_6 VSS 2f
ctrim_7 trim_7 VSS 2f

* Bridges and the Icarus model
* Set every bridge delay and the model's output delay to 20 ps, because
* XSPICE defaults to 1 ns. The levels follow the deck's global parameter vdd, but the
* selects leave at unit level and the sources at the end scale them by the gated rail.
ain [clk_b rail_good_b fired_b stopped_b bit0_n_b trim_7 trim_6 trim_5 trim_4 trim_3
+ trim_2 trim_1 trim_0]
+ [d_clk d_rail_good d_fired d_stopped d_bit0_n d_trim_7 d_trim_6 d_trim_5 d_trim_4 d_trim_3
+ d_trim_2 d_trim_1 d_trim_0] to_digital
alogic [d_clk d_rail_good d_fired d_stopped d_bit0_n d_trim_7 d_trim_6 d_trim_5 d_trim_4
+ d_trim_3 d_trim_2 d_trim_1 d_trim_0]
+ [d_arm d_ready d_valid d_latch_en d_over_d d_code_8 d_code_7 d_code_6 d_code_5 d_code_4
+ d_code_3 d_code_2 d_code_1 d_code_0 d_sel_18 d_sel_17 d_sel_16 d_sel_15 d_sel_14 d_sel_13
+ d_sel_12 d_sel_11 d_sel_10 d_sel_9 d_sel_8 d_sel_7 d_sel_6 d_sel_5 d_sel_4 d_sel_3 d_sel_2
+ d_sel_1 d_sel_0] icarus
aout [d_arm d_ready d_valid d_latch_en d_over_d d_code_8 d_code_7 d_code_6 d_code_5 d_code_4
+ d_code_3 d_code_2 d_code_1 d_code_0]
+ [arm_a ready_a valid_a latch_en_a over_d_a code_8_a code_7_a code_6_a code_5_a code_4_a
+ code_3_a code_2_a code_1_a code_0_a] to_analog
asel [d_sel_18 d_sel_17 d_sel_16 d_sel_15 d_sel_14 d_sel_13 d_sel_12 d_sel_11 d_sel_10 d_sel_9
+ d_sel_8 d_sel_7 d_sel_6 d_sel_5 d_sel_4 d_sel_3 d_sel_2 d_sel_1 d_sel_0]
+ [sel_18_a sel_17_a sel_16_a sel_15_a sel_14_a sel_13_a sel_12_a sel_11_a sel_10_a sel_9_a
+ sel_8_a sel_7_a sel_6_a sel_5_a sel_4_a sel_3_a sel_2_a sel_1_a sel_0_a] to_level

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.model to_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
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
* The selects are static while the ring runs and drive only the gates of the trim units'
* local drivers, so a source that follows the gated rail, behind 1.5 kohm (a buf_1 at tt gives
* 1.0 kohm pulling low and 1.8 kohm pulling high), stands for each output buffer
bsel_0 sel_0_r VSS v=v(sel_0_a)*v(VDDV)
rsel_0 sel_0_r sel_0 1.5k
bsel_1 sel_1_r VSS v=v(sel_1_a)*v(VDDV)
rsel_1 sel_1_r sel_1 1.5k
bsel_2 sel_2_r VSS v=v(sel_2_a)*v(VDDV)
rsel_2 sel_2_r sel_2 1.5k
bsel_3 sel_3_r VSS v=v(sel_3_a)*v(VDDV)
rsel_3 sel_3_r sel_3 1.5k
bsel_4 sel_4_r VSS v=v(sel_4_a)*v(VDDV)
rsel_4 sel_4_r sel_4 1.5k
bsel_5 sel_5_r VSS v=v(sel_5_a)*v(VDDV)
rsel_5 sel_5_r sel_5 1.5k
bsel_6 sel_6_r VSS v=v(sel_6_a)*v(VDDV)
rsel_6 sel_6_r sel_6 1.5k
bsel_7 sel_7_r VSS v=v(sel_7_a)*v(VDDV)
rsel_7 sel_7_r sel_7 1.5k
bsel_8 sel_8_r VSS v=v(sel_8_a)*v(VDDV)
rsel_8 sel_8_r sel_8 1.5k
bsel_9 sel_9_r VSS v=v(sel_9_a)*v(VDDV)
rsel_9 sel_9_r sel_9 1.5k
bsel_10 sel_10_r VSS v=v(sel_10_a)*v(VDDV)
rsel_10 sel_10_r sel_10 1.5k
bsel_11 sel_11_r VSS v=v(sel_11_a)*v(VDDV)
rsel_11 sel_11_r sel_11 1.5k
bsel_12 sel_12_r VSS v=v(sel_12_a)*v(VDDV)
rsel_12 sel_12_r sel_12 1.5k
bsel_13 sel_13_r VSS v=v(sel_13_a)*v(VDDV)
rsel_13 sel_13_r sel_13 1.5k
bsel_14 sel_14_r VSS v=v(sel_14_a)*v(VDDV)
rsel_14 sel_14_r sel_14 1.5k
bsel_15 sel_15_r VSS v=v(sel_15_a)*v(VDDV)
rsel_15 sel_15_r sel_15 1.5k
bsel_16 sel_16_r VSS v=v(sel_16_a)*v(VDDV)
rsel_16 sel_16_r sel_16 1.5k
bsel_17 sel_17_r VSS v=v(sel_17_a)*v(VDDV)
rsel_17 sel_17_r sel_17 1.5k
bsel_18 sel_18_r VSS v=v(sel_18_a)*v(VDDV)
rsel_18 sel_18_r sel_18 1.5k
.ends
