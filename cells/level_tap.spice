* Ring level tap

.subckt level_tap a y vddv vss
* input inverter as small as the TSPC's clock buffer, so the ring node sees the same load
xp1 a_n a vddv vddv sg13_lv_pmos w=0.6u l=0.13u
xn1 a_n a vss vss sg13_lv_nmos w=0.3u l=0.13u
xp2 y a_n vddv vddv sg13_lv_pmos w=0.6u l=0.13u $ drives one logic input
xn2 y a_n vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends level_tap
