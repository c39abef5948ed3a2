* Ring inverter stage

.subckt ring_inv a y vddv vss
* channel length sets the stage delay: with the extracted wiring and the trim loads the loop
* spans 2.74 ns at ff -40 C to 6.3 ns at ss 85 C, and 0.19 um leaves the slow end its margin
* width twice the first cut's, so the random shrink of 64 stages falls to about 7 ps rms
xn y a vss vss sg13_lv_nmos w=1.0u l=0.19u
* PMOS four times the NMOS puts the stage near its rise-fall balance, where the trim loads act alike at both supply ends
xp y a vddv vddv sg13_lv_pmos w=4.0u l=0.19u
.ends ring_inv
