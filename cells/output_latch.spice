* Output latch
.subckt output_latch d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 d_8 d_9 over_d ready_d valid_d latch_en en code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 over ready valid vdd vddv vss

* Every device is minimum size except the latch_en inverter. The clamps must be
* minimum to hold their leakage on vdd in power-down, and the latches only drive
* clamp inputs.

* Invert latch_en locally
xlatch_en_n latch_en_n latch_en vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives 22 transmission-gate inputs
xlatch_en_p latch_en_n latch_en vddv vddv sg13_lv_pmos w=0.45u l=0.13u $ drives 22 transmission-gate inputs

* Latch and clamp code bit 0
xcode_0_in_n code_0_store latch_en d_0 vss sg13_lv_nmos w=0.15u l=0.13u
xcode_0_in_p code_0_store latch_en_n d_0 vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_0_fwd_n code_0_store_n code_0_store vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_0_fwd_p code_0_store_n code_0_store vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_0_back_n code_0_held code_0_store_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_0_back_p code_0_held code_0_store_n vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_0_hold_n code_0_store latch_en_n code_0_held vss sg13_lv_nmos w=0.15u l=0.13u
xcode_0_hold_p code_0_store latch_en code_0_held vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_0_clamp_pa code_0_clamp_n en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_0_clamp_pb code_0_clamp_n code_0_held vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_0_clamp_na code_0_clamp_n code_0_held code_0_stack vss sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 pd=9.8e-07 as=1.35e-14 ps=3.3e-07
xcode_0_clamp_nb code_0_stack en vss vss sg13_lv_nmos w=0.15u l=0.13u ad=1.35e-14 pd=3.3e-07 as=5.1e-14 ps=9.8e-07
xcode_0_out_n code_0 code_0_clamp_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_0_out_p code_0 code_0_clamp_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* Latch and clamp code bit 1
xcode_1_in_n code_1_store latch_en d_1 vss sg13_lv_nmos w=0.15u l=0.13u
xcode_1_in_p code_1_store latch_en_n d_1 vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_1_fwd_n code_1_store_n code_1_store vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_1_fwd_p code_1_store_n code_1_store vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_1_back_n code_1_held code_1_store_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_1_back_p code_1_held code_1_store_n vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_1_hold_n code_1_store latch_en_n code_1_held vss sg13_lv_nmos w=0.15u l=0.13u
xcode_1_hold_p code_1_store latch_en code_1_held vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_1_clamp_pa code_1_clamp_n en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_1_clamp_pb code_1_clamp_n code_1_held vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_1_clamp_na code_1_clamp_n code_1_held code_1_stack vss sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 pd=9.8e-07 as=1.35e-14 ps=3.3e-07
xcode_1_clamp_nb code_1_stack en vss vss sg13_lv_nmos w=0.15u l=0.13u ad=1.35e-14 pd=3.3e-07 as=5.1e-14 ps=9.8e-07
xcode_1_out_n code_1 code_1_clamp_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_1_out_p code_1 code_1_clamp_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* Latch and clamp code bit 2
xcode_2_in_n code_2_store latch_en d_2 vss sg13_lv_nmos w=0.15u l=0.13u
xcode_2_in_p code_2_store latch_en_n d_2 vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_2_fwd_n code_2_store_n code_2_store vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_2_fwd_p code_2_store_n code_2_store vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_2_back_n code_2_held code_2_store_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_2_back_p code_2_held code_2_store_n vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_2_hold_n code_2_store latch_en_n code_2_held vss sg13_lv_nmos w=0.15u l=0.13u
xcode_2_hold_p code_2_store latch_en code_2_held vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_2_clamp_pa code_2_clamp_n en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_2_clamp_pb code_2_clamp_n code_2_held vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_2_clamp_na code_2_clamp_n code_2_held code_2_stack vss sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 pd=9.8e-07 as=1.35e-14 ps=3.3e-07
xcode_2_clamp_nb code_2_stack en vss vss sg13_lv_nmos w=0.15u l=0.13u ad=1.35e-14 pd=3.3e-07 as=5.1e-14 ps=9.8e-07
xcode_2_out_n code_2 code_2_clamp_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_2_out_p code_2 code_2_clamp_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* Latch and clamp code bit 3
xcode_3_in_n code_3_store latch_en d_3 vss sg13_lv_nmos w=0.15u l=0.13u
xcode_3_in_p code_3_store latch_en_n d_3 vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_3_fwd_n code_3_store_n code_3_store vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_3_fwd_p code_3_store_n code_3_store vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_3_back_n code_3_held code_3_store_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_3_back_p code_3_held code_3_store_n vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_3_hold_n code_3_store latch_en_n code_3_held vss sg13_lv_nmos w=0.15u l=0.13u
xcode_3_hold_p code_3_store latch_en code_3_held vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_3_clamp_pa code_3_clamp_n en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_3_clamp_pb code_3_clamp_n code_3_held vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_3_clamp_na code_3_clamp_n code_3_held code_3_stack vss sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 pd=9.8e-07 as=1.35e-14 ps=3.3e-07
xcode_3_clamp_nb code_3_stack en vss vss sg13_lv_nmos w=0.15u l=0.13u ad=1.35e-14 pd=3.3e-07 as=5.1e-14 ps=9.8e-07
xcode_3_out_n code_3 code_3_clamp_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_3_out_p code_3 code_3_clamp_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* Latch and clamp code bit 4
xcode_4_in_n code_4_store latch_en d_4 vss sg13_lv_nmos w=0.15u l=0.13u
xcode_4_in_p code_4_store latch_en_n d_4 vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_4_fwd_n code_4_store_n code_4_store vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_4_fwd_p code_4_store_n code_4_store vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_4_back_n code_4_held code_4_store_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_4_back_p code_4_held code_4_store_n vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_4_hold_n code_4_store latch_en_n code_4_held vss sg13_lv_nmos w=0.15u l=0.13u
xcode_4_hold_p code_4_store latch_en code_4_held vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_4_clamp_pa code_4_clamp_n en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_4_clamp_pb code_4_clamp_n code_4_held vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_4_clamp_na code_4_clamp_n code_4_held code_4_stack vss sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 pd=9.8e-07 as=1.35e-14 ps=3.3e-07
xcode_4_clamp_nb code_4_stack en vss vss sg13_lv_nmos w=0.15u l=0.13u ad=1.35e-14 pd=3.3e-07 as=5.1e-14 ps=9.8e-07
xcode_4_out_n code_4 code_4_clamp_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_4_out_p code_4 code_4_clamp_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* Latch and clamp code bit 5
xcode_5_in_n code_5_store latch_en d_5 vss sg13_lv_nmos w=0.15u l=0.13u
xcode_5_in_p code_5_store latch_en_n d_5 vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_5_fwd_n code_5_store_n code_5_store vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_5_fwd_p code_5_store_n code_5_store vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_5_back_n code_5_held code_5_store_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_5_back_p code_5_held code_5_store_n vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_5_hold_n code_5_store latch_en_n code_5_held vss sg13_lv_nmos w=0.15u l=0.13u
xcode_5_hold_p code_5_store latch_en code_5_held vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_5_clamp_pa code_5_clamp_n en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_5_clamp_pb code_5_clamp_n code_5_held vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_5_clamp_na code_5_clamp_n code_5_held code_5_stack vss sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 pd=9.8e-07 as=1.35e-14 ps=3.3e-07
xcode_5_clamp_nb code_5_stack en vss vss sg13_lv_nmos w=0.15u l=0.13u ad=1.35e-14 pd=3.3e-07 as=5.1e-14 ps=9.8e-07
xcode_5_out_n code_5 code_5_clamp_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_5_out_p code_5 code_5_clamp_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* Latch and clamp code bit 6
xcode_6_in_n code_6_store latch_en d_6 vss sg13_lv_nmos w=0.15u l=0.13u
xcode_6_in_p code_6_store latch_en_n d_6 vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_6_fwd_n code_6_store_n code_6_store vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_6_fwd_p code_6_store_n code_6_store vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_6_back_n code_6_held code_6_store_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_6_back_p code_6_held code_6_store_n vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_6_hold_n code_6_store latch_en_n code_6_held vss sg13_lv_nmos w=0.15u l=0.13u
xcode_6_hold_p code_6_store latch_en code_6_held vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_6_clamp_pa code_6_clamp_n en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_6_clamp_pb code_6_clamp_n code_6_held vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_6_clamp_na code_6_clamp_n code_6_held code_6_stack vss sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 pd=9.8e-07 as=1.35e-14 ps=3.3e-07
xcode_6_clamp_nb code_6_stack en vss vss sg13_lv_nmos w=0.15u l=0.13u ad=1.35e-14 pd=3.3e-07 as=5.1e-14 ps=9.8e-07
xcode_6_out_n code_6 code_6_clamp_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_6_out_p code_6 code_6_clamp_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* Latch and clamp code bit 7
xcode_7_in_n code_7_store latch_en d_7 vss sg13_lv_nmos w=0.15u l=0.13u
xcode_7_in_p code_7_store latch_en_n d_7 vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_7_fwd_n code_7_store_n code_7_store vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_7_fwd_p code_7_store_n code_7_store vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_7_back_n code_7_held code_7_store_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_7_back_p code_7_held code_7_store_n vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_7_hold_n code_7_store latch_en_n code_7_held vss sg13_lv_nmos w=0.15u l=0.13u
xcode_7_hold_p code_7_store latch_en code_7_held vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_7_clamp_pa code_7_clamp_n en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_7_clamp_pb code_7_clamp_n code_7_held vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_7_clamp_na code_7_clamp_n code_7_held code_7_stack vss sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 pd=9.8e-07 as=1.35e-14 ps=3.3e-07
xcode_7_clamp_nb code_7_stack en vss vss sg13_lv_nmos w=0.15u l=0.13u ad=1.35e-14 pd=3.3e-07 as=5.1e-14 ps=9.8e-07
xcode_7_out_n code_7 code_7_clamp_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_7_out_p code_7 code_7_clamp_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* Latch and clamp code bit 8
xcode_8_in_n code_8_store latch_en d_8 vss sg13_lv_nmos w=0.15u l=0.13u
xcode_8_in_p code_8_store latch_en_n d_8 vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_8_fwd_n code_8_store_n code_8_store vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_8_fwd_p code_8_store_n code_8_store vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_8_back_n code_8_held code_8_store_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_8_back_p code_8_held code_8_store_n vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_8_hold_n code_8_store latch_en_n code_8_held vss sg13_lv_nmos w=0.15u l=0.13u
xcode_8_hold_p code_8_store latch_en code_8_held vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_8_clamp_pa code_8_clamp_n en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_8_clamp_pb code_8_clamp_n code_8_held vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_8_clamp_na code_8_clamp_n code_8_held code_8_stack vss sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 pd=9.8e-07 as=1.35e-14 ps=3.3e-07
xcode_8_clamp_nb code_8_stack en vss vss sg13_lv_nmos w=0.15u l=0.13u ad=1.35e-14 pd=3.3e-07 as=5.1e-14 ps=9.8e-07
xcode_8_out_n code_8 code_8_clamp_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_8_out_p code_8 code_8_clamp_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* Latch and clamp code bit 9
xcode_9_in_n code_9_store latch_en d_9 vss sg13_lv_nmos w=0.15u l=0.13u
xcode_9_in_p code_9_store latch_en_n d_9 vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_9_fwd_n code_9_store_n code_9_store vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_9_fwd_p code_9_store_n code_9_store vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_9_back_n code_9_held code_9_store_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_9_back_p code_9_held code_9_store_n vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_9_hold_n code_9_store latch_en_n code_9_held vss sg13_lv_nmos w=0.15u l=0.13u
xcode_9_hold_p code_9_store latch_en code_9_held vddv sg13_lv_pmos w=0.15u l=0.13u
xcode_9_clamp_pa code_9_clamp_n en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_9_clamp_pb code_9_clamp_n code_9_held vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcode_9_clamp_na code_9_clamp_n code_9_held code_9_stack vss sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 pd=9.8e-07 as=1.35e-14 ps=3.3e-07
xcode_9_clamp_nb code_9_stack en vss vss sg13_lv_nmos w=0.15u l=0.13u ad=1.35e-14 pd=3.3e-07 as=5.1e-14 ps=9.8e-07
xcode_9_out_n code_9 code_9_clamp_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcode_9_out_p code_9 code_9_clamp_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* Latch and clamp the over flag
xover_in_n over_store latch_en over_d vss sg13_lv_nmos w=0.15u l=0.13u
xover_in_p over_store latch_en_n over_d vddv sg13_lv_pmos w=0.15u l=0.13u
xover_fwd_n over_store_n over_store vss vss sg13_lv_nmos w=0.15u l=0.13u
xover_fwd_p over_store_n over_store vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xover_back_n over_held over_store_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xover_back_p over_held over_store_n vddv vddv sg13_lv_pmos w=0.15u l=0.13u
xover_hold_n over_store latch_en_n over_held vss sg13_lv_nmos w=0.15u l=0.13u
xover_hold_p over_store latch_en over_held vddv sg13_lv_pmos w=0.15u l=0.13u
xover_clamp_pa over_clamp_n en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xover_clamp_pb over_clamp_n over_held vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xover_clamp_na over_clamp_n over_held over_stack vss sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 pd=9.8e-07 as=1.35e-14 ps=3.3e-07
xover_clamp_nb over_stack en vss vss sg13_lv_nmos w=0.15u l=0.13u ad=1.35e-14 pd=3.3e-07 as=5.1e-14 ps=9.8e-07
xover_out_n over over_clamp_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xover_out_p over over_clamp_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* Clamp ready and valid
* These two flags have no latch.
xready_clamp_pa ready_clamp_n en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xready_clamp_pb ready_clamp_n ready_d vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xready_clamp_na ready_clamp_n ready_d ready_stack vss sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 pd=9.8e-07 as=1.35e-14 ps=3.3e-07
xready_clamp_nb ready_stack en vss vss sg13_lv_nmos w=0.15u l=0.13u ad=1.35e-14 pd=3.3e-07 as=5.1e-14 ps=9.8e-07
xready_out_n ready ready_clamp_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xready_out_p ready ready_clamp_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xvalid_clamp_pa valid_clamp_n en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xvalid_clamp_pb valid_clamp_n valid_d vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xvalid_clamp_na valid_clamp_n valid_d valid_stack vss sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 pd=9.8e-07 as=1.35e-14 ps=3.3e-07
xvalid_clamp_nb valid_stack en vss vss sg13_lv_nmos w=0.15u l=0.13u ad=1.35e-14 pd=3.3e-07 as=5.1e-14 ps=9.8e-07
xvalid_out_n valid valid_clamp_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xvalid_out_p valid valid_clamp_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* Add wire loads
* Estimates until layout. The clamp stack nodes are shared diffusion without a wire.
cw_latch_en latch_en vss 5f
cw_latch_en_n latch_en_n vss 5f
cw_en en vss 5f
cw_d_0 d_0 vss 1f
cw_code_0_store code_0_store vss 0.5f
cw_code_0_store_n code_0_store_n vss 0.5f
cw_code_0_held code_0_held vss 1f
cw_code_0_clamp_n code_0_clamp_n vss 0.5f
cw_code_0 code_0 vss 1f
cw_d_1 d_1 vss 1f
cw_code_1_store code_1_store vss 0.5f
cw_code_1_store_n code_1_store_n vss 0.5f
cw_code_1_held code_1_held vss 1f
cw_code_1_clamp_n code_1_clamp_n vss 0.5f
cw_code_1 code_1 vss 1f
cw_d_2 d_2 vss 1f
cw_code_2_store code_2_store vss 0.5f
cw_code_2_store_n code_2_store_n vss 0.5f
cw_code_2_held code_2_held vss 1f
cw_code_2_clamp_n code_2_clamp_n vss 0.5f
cw_code_2 code_2 vss 1f
cw_d_3 d_3 vss 1f
cw_code_3_store code_3_store vss 0.5f
cw_code_3_store_n code_3_store_n vss 0.5f
cw_code_3_held code_3_held vss 1f
cw_code_3_clamp_n code_3_clamp_n vss 0.5f
cw_code_3 code_3 vss 1f
cw_d_4 d_4 vss 1f
cw_code_4_store code_4_store vss 0.5f
cw_code_4_store_n code_4_store_n vss 0.5f
cw_code_4_held code_4_held vss 1f
cw_code_4_clamp_n code_4_clamp_n vss 0.5f
cw_code_4 code_4 vss 1f
cw_d_5 d_5 vss 1f
cw_code_5_store code_5_store vss 0.5f
cw_code_5_store_n code_5_store_n vss 0.5f
cw_code_5_held code_5_held vss 1f
cw_code_5_clamp_n code_5_clamp_n vss 0.5f
cw_code_5 code_5 vss 1f
cw_d_6 d_6 vss 1f
cw_code_6_store code_6_store vss 0.5f
cw_code_6_store_n code_6_store_n vss 0.5f
cw_code_6_held code_6_held vss 1f
cw_code_6_clamp_n code_6_clamp_n vss 0.5f
cw_code_6 code_6 vss 1f
cw_d_7 d_7 vss 1f
cw_code_7_store code_7_store vss 0.5f
cw_code_7_store_n code_7_store_n vss 0.5f
cw_code_7_held code_7_held vss 1f
cw_code_7_clamp_n code_7_clamp_n vss 0.5f
cw_code_7 code_7 vss 1f
cw_d_8 d_8 vss 1f
cw_code_8_store code_8_store vss 0.5f
cw_code_8_store_n code_8_store_n vss 0.5f
cw_code_8_held code_8_held vss 1f
cw_code_8_clamp_n code_8_clamp_n vss 0.5f
cw_code_8 code_8 vss 1f
cw_d_9 d_9 vss 1f
cw_code_9_store code_9_store vss 0.5f
cw_code_9_store_n code_9_store_n vss 0.5f
cw_code_9_held code_9_held vss 1f
cw_code_9_clamp_n code_9_clamp_n vss 0.5f
cw_code_9 code_9 vss 1f
cw_over_d over_d vss 1f
cw_over_store over_store vss 0.5f
cw_over_store_n over_store_n vss 0.5f
cw_over_held over_held vss 1f
cw_over_clamp_n over_clamp_n vss 0.5f
cw_over over vss 1f
cw_ready_d ready_d vss 1f
cw_ready_clamp_n ready_clamp_n vss 0.5f
cw_ready ready vss 1f
cw_valid_d valid_d vss 1f
cw_valid_clamp_n valid_clamp_n vss 0.5f
cw_valid valid vss 1f
.ends output_latch
