* TSPC toggle flip-flop

.subckt tspc_tff clk rst_n q qb vddv vss
* Reset holds node t high and opens the pull-down at xn10, so no node floats in ARMED.

* clock buffer: the ring node sees one inverter's gate whatever the state of the stages, whose
* clock inputs loaded it by their state and made the shrink fall 8% for wider pulses at ss_cold
xp14 ck_n clk vddv vddv sg13_lv_pmos w=0.6u l=0.13u
xn14 ck_n clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xp15 ck ck_n vddv vddv sg13_lv_pmos w=1.0u l=0.13u $ drives the four clock gates
xn15 ck ck_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* input stage, transparent while ck is low
xp1 x t vddv vddv sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.095p ps=1.68u pd=0.88u
xp2 y ck x vddv sg13_lv_pmos w=0.5u l=0.13u as=0.095p ad=0.17p ps=0.88u pd=1.68u
xn3 y t vss vss sg13_lv_nmos w=0.3u l=0.13u

* precharge stage, evaluates on ck high
xp4 z ck vddv vddv sg13_lv_pmos w=0.4u l=0.13u
xn5 z y w vss sg13_lv_nmos w=0.5u l=0.13u as=0.095p ad=0.17p ps=0.88u pd=1.68u
xn6 w ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.095p ps=1.68u pd=0.88u

* output stage on node t, the toggle's stored state
xp7 t z vddv vddv sg13_lv_pmos w=0.5u l=0.13u
xn8 t ck v vss sg13_lv_nmos w=0.5u l=0.13u as=0.095p ad=0.17p ps=0.88u pd=1.68u
xn9 v z u vss sg13_lv_nmos w=0.5u l=0.13u as=0.095p ad=0.095p ps=0.88u pd=0.88u
* rst_n in series with the pull-down so that reset never fights a ck edge
xn10 u rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.095p ps=1.68u pd=0.88u
xp11 t rst_n vddv vddv sg13_lv_pmos w=0.3u l=0.13u

* output buffers, minimum size, each drives one latch or counter input
xp12 q t vddv vddv sg13_lv_pmos w=0.6u l=0.13u
xn12 q t vss vss sg13_lv_nmos w=0.3u l=0.13u
xp13 qb q vddv vddv sg13_lv_pmos w=0.6u l=0.13u
xn13 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends tspc_tff
