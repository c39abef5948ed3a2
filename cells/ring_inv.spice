* Ring inverter stage

.subckt ring_inv a y vddv vss
* channel length sets the stage delay: with the extracted wiring and the trim loads the loop
* spans 2.75 ns at ff -40 C to 6.35 ns at ss 85 C, and 0.19 um leaves the slow end its margin
* width twice the first cut's; the random shrink of 64 stages is still about 13 ps rms at tt
* on the drawn core, which the trim range covers
xn y a vss vss sg13_lv_nmos w=1.0u l=0.19u
* PMOS four times the NMOS: the trim loads act mostly on the falling edge, and an NMOS 1.6 times as
* wide cut the trim range to a fifth
xp y a vddv vddv sg13_lv_pmos w=4.0u l=0.19u
.ends ring_inv
