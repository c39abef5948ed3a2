* Shrink trim unit

.subckt trim_unit odd even sel vddv vss w=0.3u ng=1
* sel high loads the odd ring node and frees the even one, which adds shrink, and low does
* the reverse, so the loop sees the same load at every code. Each load is an NMOS whose
* source and drain follow a static control: its channel forms only while the ring node stands
* a threshold above the control, so no switch sits in the ring path and no bias is needed.
* Disabled, a load keeps its overlap and depletion capacitance, which is the same on both
* nodes and cancels in the shrink.

* Drive the load controls locally
* Each ring edge pushes the channel charge of a load into its control. A weak driver lets the
* control follow the edge, and the trim then tracks the supply, so each driver scales with its load.
xsel_n sel_n sel vss vss sg13_lv_nmos w={1.5*w} l=0.13u ng={ng} $ holds sel_n within a few mV
xsel_p sel_n sel vddv vddv sg13_lv_pmos w={3.0*w} l=0.13u ng={ng} $ holds sel_n within a few mV
xfree_n free sel_n vss vss sg13_lv_nmos w={1.5*w} l=0.13u ng={ng} $ holds free within a few mV
xfree_p free sel_n vddv vddv sg13_lv_pmos w={3.0*w} l=0.13u ng={ng} $ holds free within a few mV

* ring loads with long channels: per um of width, 0.34 um gave 4 times the shrink of 0.15 um,
* while the loop load grows mostly with width
xodd sel_n odd sel_n vss sg13_lv_nmos w={w} l=0.34u ng={ng}
xeven free even free vss sg13_lv_nmos w={w} l=0.34u ng={ng}
.ends trim_unit
