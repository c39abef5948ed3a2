* Malrit logic, co-simulated in Icarus
.subckt malrit_logic clk rail_good fired stopped bit0_n ring_level trim_0 trim_1 trim_2 trim_3
+ trim_4 trim_5 trim_6 trim_7 arm ready valid latch_en over_d code_hi_0 code_hi_1 code_hi_2
+ code_hi_3 code_hi_4 code_hi_5 code_hi_6 code_hi_7 code_hi_8 sel_0 sel_1 sel_2 sel_3 sel_4
+ sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18
+ VDDV VSS

* Input buffers into the bridge on the nets that move during a conversion
xin_clk clk_b clk VDDV VSS sg13g2_buf_1
xin_rail_good rail_good_b rail_good VDDV VSS sg13g2_buf_1
xin_fired fired_b fired VDDV VSS sg13g2_buf_1
xin_stopped stopped_b stopped VDDV VSS sg13g2_buf_1
xin_bit0_n bit0_n_b bit0_n VDDV VSS sg13g2_buf_1
xin_ring_level ring_level_b ring_level VDDV VSS sg13g2_buf_1

* Input pins of the synthesised logic on every input net, written by make logic
* The buffers above only feed the bridge, so their own inputs come on top of these pins.
xpins clk rail_good fired stopped bit0_n ring_level trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 trim_6
+ trim_7 VSS malrit_logic_pins

* Bridges and the Icarus model
* The trim pins are static while the ring runs, so the bridge reads them directly.
* Set every bridge delay and the model's output delay to 20 ps, because
* XSPICE defaults to 1 ns. The levels follow the deck's global parameter vdd, but the upper
* code bits and the selects leave at unit level and work the switches at the end.
ain [clk_b rail_good_b fired_b stopped_b bit0_n_b ring_level_b trim_7 trim_6 trim_5 trim_4
+ trim_3 trim_2 trim_1 trim_0]
+ [d_clk d_rail_good d_fired d_stopped d_bit0_n d_ring_level d_trim_7 d_trim_6 d_trim_5
+ d_trim_4 d_trim_3 d_trim_2 d_trim_1 d_trim_0] to_digital
alogic [d_clk d_rail_good d_fired d_stopped d_bit0_n d_ring_level d_trim_7 d_trim_6 d_trim_5
+ d_trim_4 d_trim_3 d_trim_2 d_trim_1 d_trim_0]
+ [d_arm d_ready d_valid d_latch_en d_over_d d_code_8 d_code_7 d_code_6 d_code_5 d_code_4
+ d_code_3 d_code_2 d_code_1 d_code_0 d_sel_18 d_sel_17 d_sel_16 d_sel_15 d_sel_14 d_sel_13
+ d_sel_12 d_sel_11 d_sel_10 d_sel_9 d_sel_8 d_sel_7 d_sel_6 d_sel_5 d_sel_4 d_sel_3 d_sel_2
+ d_sel_1 d_sel_0] icarus
aout [d_arm d_ready d_valid d_latch_en d_over_d]
+ [arm_a ready_a valid_a latch_en_a over_d_a] to_analog
alevel [d_code_8 d_code_7 d_code_6 d_code_5 d_code_4 d_code_3 d_code_2 d_code_1 d_code_0 d_sel_18
+ d_sel_17 d_sel_16 d_sel_15 d_sel_14 d_sel_13 d_sel_12 d_sel_11 d_sel_10 d_sel_9 d_sel_8
+ d_sel_7 d_sel_6 d_sel_5 d_sel_4 d_sel_3 d_sel_2 d_sel_1 d_sel_0]
+ [code_8_a code_7_a code_6_a code_5_a code_4_a code_3_a code_2_a code_1_a code_0_a sel_18_a
+ sel_17_a sel_16_a sel_15_a sel_14_a sel_13_a sel_12_a sel_11_a sel_10_a sel_9_a sel_8_a
+ sel_7_a sel_6_a sel_5_a sel_4_a sel_3_a sel_2_a sel_1_a sel_0_a] to_level

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.model to_level dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p
.model level_up sw vt=0.5 vh=0.1 ron=1.5k roff=1e12
.model level_down sw vt=0.5 vh=0.1 ron=1e12 roff=1.5k
.model icarus d_cosim simulation="ivlng" delay=20p
+ sim_args=["$ROOT/build/logic/malrit_logic_cosim.vvp"]

* Output buffers
xout_arm arm arm_a VDDV VSS sg13g2_buf_1
xout_ready ready ready_a VDDV VSS sg13g2_buf_1
xout_valid valid valid_a VDDV VSS sg13g2_buf_1
xout_latch_en latch_en latch_en_a VDDV VSS sg13g2_buf_1
xout_over_d over_d over_d_a VDDV VSS sg13g2_buf_1
* The counter's upper bits feed only the output latch's transmission gates, and the selects
* are static while the ring runs and drive only the gates of the trim units' local drivers.
* Two switches of 1.5 kohm, to the gated rail and to ground, stand for each of their output
* buffers (a buf_1 at tt gives 1.0 kohm pulling low and 1.8 kohm pulling high). A source that
* followed the rail instead made the operating point fail at ss_cold.
scode_up_0 VDDV code_hi_0 code_0_a VSS level_up
scode_down_0 code_hi_0 VSS code_0_a VSS level_down
scode_up_1 VDDV code_hi_1 code_1_a VSS level_up
scode_down_1 code_hi_1 VSS code_1_a VSS level_down
scode_up_2 VDDV code_hi_2 code_2_a VSS level_up
scode_down_2 code_hi_2 VSS code_2_a VSS level_down
scode_up_3 VDDV code_hi_3 code_3_a VSS level_up
scode_down_3 code_hi_3 VSS code_3_a VSS level_down
scode_up_4 VDDV code_hi_4 code_4_a VSS level_up
scode_down_4 code_hi_4 VSS code_4_a VSS level_down
scode_up_5 VDDV code_hi_5 code_5_a VSS level_up
scode_down_5 code_hi_5 VSS code_5_a VSS level_down
scode_up_6 VDDV code_hi_6 code_6_a VSS level_up
scode_down_6 code_hi_6 VSS code_6_a VSS level_down
scode_up_7 VDDV code_hi_7 code_7_a VSS level_up
scode_down_7 code_hi_7 VSS code_7_a VSS level_down
scode_up_8 VDDV code_hi_8 code_8_a VSS level_up
scode_down_8 code_hi_8 VSS code_8_a VSS level_down
ssel_up_0 VDDV sel_0 sel_0_a VSS level_up
ssel_down_0 sel_0 VSS sel_0_a VSS level_down
ssel_up_1 VDDV sel_1 sel_1_a VSS level_up
ssel_down_1 sel_1 VSS sel_1_a VSS level_down
ssel_up_2 VDDV sel_2 sel_2_a VSS level_up
ssel_down_2 sel_2 VSS sel_2_a VSS level_down
ssel_up_3 VDDV sel_3 sel_3_a VSS level_up
ssel_down_3 sel_3 VSS sel_3_a VSS level_down
ssel_up_4 VDDV sel_4 sel_4_a VSS level_up
ssel_down_4 sel_4 VSS sel_4_a VSS level_down
ssel_up_5 VDDV sel_5 sel_5_a VSS level_up
ssel_down_5 sel_5 VSS sel_5_a VSS level_down
ssel_up_6 VDDV sel_6 sel_6_a VSS level_up
ssel_down_6 sel_6 VSS sel_6_a VSS level_down
ssel_up_7 VDDV sel_7 sel_7_a VSS level_up
ssel_down_7 sel_7 VSS sel_7_a VSS level_down
ssel_up_8 VDDV sel_8 sel_8_a VSS level_up
ssel_down_8 sel_8 VSS sel_8_a VSS level_down
ssel_up_9 VDDV sel_9 sel_9_a VSS level_up
ssel_down_9 sel_9 VSS sel_9_a VSS level_down
ssel_up_10 VDDV sel_10 sel_10_a VSS level_up
ssel_down_10 sel_10 VSS sel_10_a VSS level_down
ssel_up_11 VDDV sel_11 sel_11_a VSS level_up
ssel_down_11 sel_11 VSS sel_11_a VSS level_down
ssel_up_12 VDDV sel_12 sel_12_a VSS level_up
ssel_down_12 sel_12 VSS sel_12_a VSS level_down
ssel_up_13 VDDV sel_13 sel_13_a VSS level_up
ssel_down_13 sel_13 VSS sel_13_a VSS level_down
ssel_up_14 VDDV sel_14 sel_14_a VSS level_up
ssel_down_14 sel_14 VSS sel_14_a VSS level_down
ssel_up_15 VDDV sel_15 sel_15_a VSS level_up
ssel_down_15 sel_15 VSS sel_15_a VSS level_down
ssel_up_16 VDDV sel_16 sel_16_a VSS level_up
ssel_down_16 sel_16 VSS sel_16_a VSS level_down
ssel_up_17 VDDV sel_17 sel_17_a VSS level_up
ssel_down_17 sel_17 VSS sel_17_a VSS level_down
ssel_up_18 VDDV sel_18 sel_18_a VSS level_up
ssel_down_18 sel_18 VSS sel_18_a VSS level_down
.ends
