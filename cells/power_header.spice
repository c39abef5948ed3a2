* Power header
.subckt power_header vdd vss en vddv rail_good

* Switch the gated rail
* The channel is longer than minimum to hold the off current at ff_hot below 300 nA.
xheader vddv gate vdd vdd sg13_lv_pmos w=200u l=0.18u ng=40 $ below 1% drop at 0.5 mA at ss at both temperature ends

* Drive the header gate
* The weak pull-down and the header's gate-drain capacitance set the slope of vddv,
* which limits the in-rush current into the gated domain.
xgate_up gate en vdd vdd sg13_lv_pmos w=2u l=0.13u $ turns the header off within 2 ns
xgate_down gate en vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, in-rush near 5 mA at ff

* Detect the gate low
xlow_n gate_low gate vss vss sg13_lv_nmos w=0.6u l=0.13u $ skewed to trip at 0.2 to 0.3 V
xlow_p gate_low gate vdd vdd sg13_lv_pmos w=0.15u l=1u $ weak, lowers the trip point

* Wait for the gate to settle
* The header gate is still falling when gate_low trips. This stage waits until it
* is below about 50 mV, with the same kind of weak NMOS as the gate ramp.
xdelay_n settle_n gate_low vss vss sg13_lv_nmos w=0.15u l=5u $ 3 to 4 ns
xdelay_p settle_n gate_low vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ fast reset
xdelay_cap vdd settle_n vdd vdd sg13_lv_pmos w=1u l=1u $ MOS load tied to vdd, no bias in power-down
xsettled_n settled settle_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives one NAND input
xsettled_p settled settle_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u $ drives one NAND input

* Flag rail good
* The en input cuts the NMOS stack, so a floating vddv draws no current in power-down.
xgood_p1 good_n en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ speed is not needed
xgood_p2 good_n settled vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ speed is not needed
xgood_p3 good_n vddv vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ speed is not needed
xgood_n1 good_n en stack_1 vss sg13_lv_nmos w=0.3u l=0.13u ad=1.02e-13 pd=1.28e-06 as=2.7e-14 ps=4.8e-07 $ stack of three, speed is not needed
xgood_n2 stack_1 settled stack_2 vss sg13_lv_nmos w=0.3u l=0.13u ad=2.7e-14 pd=4.8e-07 as=2.7e-14 ps=4.8e-07 $ stack of three, speed is not needed
xgood_n3 stack_2 vddv vss vss sg13_lv_nmos w=0.3u l=0.13u ad=2.7e-14 pd=4.8e-07 as=1.02e-13 ps=1.28e-06 $ stack of three, speed is not needed
xout_n rail_good good_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives the reset synchroniser
xout_p rail_good good_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u $ drives the reset synchroniser

* Add wire loads
* Estimates until layout. The stack nodes are shared diffusion without a wire.
cw_en en vss 1f
cw_gate gate vss 5f
cw_gate_low gate_low vss 1f
cw_settle_n settle_n vss 1f
cw_settled settled vss 1f
cw_good_n good_n vss 1f
cw_rail_good rail_good vss 1f
.ends power_header
