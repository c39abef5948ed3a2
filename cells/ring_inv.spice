* Ring inverter stage

.subckt ring_inv a y vddv vss
* channel length sets the stage delay: 64 stages and the trim loads give 2.8 ns at ff -40 C and 6.2 ns at ss 85 C
* width twice the first cut's, so the random shrink of 64 stages falls to about 7 ps rms
xn y a vss vss sg13_lv_nmos w=1.0u l=0.2u
* PMOS four times the NMOS puts the stage near its rise-fall balance, where the trim loads act alike at both supply ends
xp y a vddv vddv sg13_lv_pmos w=4.0u l=0.2u
.ends ring_inv
