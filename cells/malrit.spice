* Malrit macro

.subckt malrit vdd vss en clk start stop ready valid code_0 code_1 code_2 code_3 code_4
+ code_5 code_6 code_7 code_8 code_9 over

* gated rail
xheader vdd vss en vddv rail_good power_header

* edges to pulse
xpulse start stop arm fired stopped pulse_n vddv vss pulse_latch

* ring, shrink gates and first counter stage; arm doubles as the ring clear
* The trim stands at the default code 147 (about 14 ps at tt on the nominal die) until the
* control gets its trim latch and the macro its trim pins.
xcore pulse_n arm fired bit0 bit0_n vddv vddv vss vss vddv vddv vddv vddv vddv vddv vddv vddv vddv vss vss vss vss vss vss vddv vss core

* control and counter, kit standard cells
xlogic clk rail_good fired stopped bit0_n arm ready_d valid_d latch_en over_d
+ code_hi_0 code_hi_1 code_hi_2 code_hi_3 code_hi_4 code_hi_5 code_hi_6 code_hi_7 code_hi_8
+ vddv vss malrit_logic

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
cw_rail_good rail_good vss 3f
cw_latch_en latch_en vss 5f
.ends malrit
