* Ring core

.subckt core pulse_n clear_n fired bit0 bit0_n vddv vss
xring pulse_n clear_n tap tap_pair vddv vss ring

* counter stage, released by fired
xtff tap fired bit0 bit0_n vddv vss tspc_tff

* dummy load at the node of opposite polarity, held in reset, so the tap adds no shrink
xdummy tap_pair vss dummy_q dummy_qb vddv vss tspc_tff
.ends core
