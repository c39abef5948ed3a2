* Fixed shrink unit

.subckt shrink_load odd even vddv vss w=5u ng=4
* a trim unit held selected, with its controls on the rails: the odd load's channel forms
* above a threshold and adds shrink, the even load's never does
* short channels, since the long ones of the trim units tracked the supply 3 times as much here
xodd vss odd vss vss sg13_lv_nmos w={w} l=0.15u ng={ng}
* cancels the odd load's overlap capacitance, which alone tracked the supply 5 times as much
xeven vddv even vddv vss sg13_lv_nmos w={w} l=0.15u ng={ng}
.ends shrink_load
