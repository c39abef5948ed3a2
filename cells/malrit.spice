* Malrit macro

.subckt malrit vdd vss en clk start stop ready valid code_0 code_1 code_2 code_3 code_4
+ code_5 code_6 code_7 code_8 code_9 over trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 trim_6 trim_7

* gated rail
xheader vdd vss en vddv rail_good power_header

* edges to pulse
xpulse start stop arm fired stopped pulse_n vddv vss pulse_latch

* ring, shrink gates and first counter stage; arm doubles as the ring clear
xcore pulse_n arm fired bit0 bit0_n ring_level sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9
+ sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 vddv vss core

* control, counter and trim latch, kit standard cells
xlogic clk rail_good fired stopped bit0_n ring_level trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 trim_6
+ trim_7 arm ready_d valid_d latch_en over_d
+ code_hi_0 code_hi_1 code_hi_2 code_hi_3 code_hi_4 code_hi_5 code_hi_6 code_hi_7 code_hi_8
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14
+ sel_15 sel_16 sel_17 sel_18 vddv vss malrit_logic

* held code and clamped outputs
xout bit0 code_hi_0 code_hi_1 code_hi_2 code_hi_3 code_hi_4 code_hi_5 code_hi_6 code_hi_7
+ code_hi_8 over_d ready_d valid_d latch_en en code_0 code_1 code_2 code_3 code_4 code_5
+ code_6 code_7 code_8 code_9 over ready valid vdd vddv vss output_latch

* wire load estimates until layout, nets that cross the macro
cw_pulse_n pulse_n vss 3f
cw_arm arm vss 5f
cw_fired fired vss 4f
cw_stopped stopped vss 3f
cw_bit0 bit0 vss 3f
cw_bit0_n bit0_n vss 3f
cw_ring_level ring_level vss 3f
cw_rail_good rail_good vss 3f
cw_latch_en latch_en vss 5f
cw_sel_0 sel_0 vss 5f
cw_sel_1 sel_1 vss 5f
cw_sel_2 sel_2 vss 5f
cw_sel_3 sel_3 vss 5f
cw_sel_4 sel_4 vss 5f
cw_sel_5 sel_5 vss 5f
cw_sel_6 sel_6 vss 5f
cw_sel_7 sel_7 vss 5f
cw_sel_8 sel_8 vss 5f
cw_sel_9 sel_9 vss 5f
cw_sel_10 sel_10 vss 5f
cw_sel_11 sel_11 vss 5f
cw_sel_12 sel_12 vss 5f
cw_sel_13 sel_13 vss 5f
cw_sel_14 sel_14 vss 5f
cw_sel_15 sel_15 vss 5f
cw_sel_16 sel_16 vss 5f
cw_sel_17 sel_17 vss 5f
cw_sel_18 sel_18 vss 5f
.ends malrit
