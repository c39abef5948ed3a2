* Ring level tap

.subckt level_tap a y vddv vss
* The drawn ring_level wire couples into the dummy's ring node, so both stages must finish
* switching well inside the narrowest counted pulse. At ss_cold a tap of half these widths
* swung its output 0.4 to 0.65 ns after the ring edge and shortened every pulse narrower than
* about 0.8 ns, which bent the transfer curve.
xp1 a_n a vddv vddv sg13_lv_pmos w=1.2u l=0.13u $ switches a_n within 0.2 ns at ss_cold
xn1 a_n a vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xp1
xp2 y a_n vddv vddv sg13_lv_pmos w=2.4u l=0.13u $ drives the ring_level wiring and one logic input
xn2 y a_n vss vss sg13_lv_nmos w=1.2u l=0.13u $ as xp2
.ends level_tap
