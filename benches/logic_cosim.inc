* Malrit logic, co-simulated in Icarus
.subckt malrit_logic clk rail_good fired stopped bit0_n arm ready valid latch_en over_d
+ code_hi_0 code_hi_1 code_hi_2 code_hi_3 code_hi_4 code_hi_5 code_hi_6 code_hi_7 code_hi_8
+ VDDV VSS

* Input buffers
xin_clk clk_b clk VDDV VSS sg13g2_buf_1
xin_rail_good rail_good_b rail_good VDDV VSS sg13g2_buf_1
xin_fired fired_b fired VDDV VSS sg13g2_buf_1
xin_stopped stopped_b stopped VDDV VSS sg13g2_buf_1
xin_bit0_n bit0_n_b bit0_n VDDV VSS sg13g2_buf_1

* Bridges and the Icarus model
* Set every bridge delay and the model's output delay to 20 ps, because
* XSPICE defaults to 1 ns. The levels follow the deck's global parameter vdd.
ain [clk_b rail_good_b fired_b stopped_b bit0_n_b]
+ [d_clk d_rail_good d_fired d_stopped d_bit0_n] to_digital
alogic [d_clk d_rail_good d_fired d_stopped d_bit0_n]
+ [d_arm d_ready d_valid d_latch_en d_over_d d_code_8 d_code_7 d_code_6 d_code_5 d_code_4
+ d_code_3 d_code_2 d_code_1 d_code_0] icarus
aout [d_arm d_ready d_valid d_latch_en d_over_d d_code_8 d_code_7 d_code_6 d_code_5 d_code_4
+ d_code_3 d_code_2 d_code_1 d_code_0]
+ [arm_a ready_a valid_a latch_en_a over_d_a code_8_a code_7_a code_6_a code_5_a code_4_a
+ code_3_a code_2_a code_1_a code_0_a] to_analog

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
.ends
