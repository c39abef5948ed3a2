* Ring core

.subckt core pulse_n clear_n fired bit0 bit0_n ring_level sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 vddv vss
xring pulse_n clear_n tap tap_pair level_pair level_node sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 vddv vss ring

* counter stage, released by fired
xtff tap fired bit0 bit0_n vddv vss tspc_tff

* dummy load at the node of opposite polarity, held in reset, so the tap adds no shrink
xdummy tap_pair vss dummy_q dummy_qb vddv vss tspc_tff

* ring state for DONE, low at rest, with its dummy at the node of opposite polarity
xlevel level_node ring_level vddv vss level_tap
xlevel_dummy level_pair dummy_level vddv vss level_tap
.ends core
