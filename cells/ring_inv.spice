* Ring inverter stage

.subckt ring_inv a y vddv vss
* channel length sets the stage delay: 64 stages give 2.8 ns at ff -40 C and 6.1 ns at ss 85 C
* NMOS is the weak side on purpose, so the shrink follows the NMOS, whose drive tracks the supply best
xn y a vss vss sg13_lv_nmos w=0.5u l=0.23u
* PMOS four times the NMOS keeps the stage off its rise-fall balance point at every corner
xp y a vddv vddv sg13_lv_pmos w=2.0u l=0.23u
.ends ring_inv
