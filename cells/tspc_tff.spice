* TSPC toggle flip-flop

.subckt tspc_tff clk rst_n q qb vddv vss
* Reset holds node t high and opens the pull-down at xn10, so no node floats in ARMED.

* input stage, transparent while clk is low
xp1 x t vddv vddv sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.095p ps=1.68u pd=0.88u
xp2 y clk x vddv sg13_lv_pmos w=0.5u l=0.13u as=0.095p ad=0.17p ps=0.88u pd=1.68u
xn3 y t vss vss sg13_lv_nmos w=0.3u l=0.13u

* precharge stage, evaluates on clk high
xp4 z clk vddv vddv sg13_lv_pmos w=0.4u l=0.13u
xn5 z y w vss sg13_lv_nmos w=0.5u l=0.13u as=0.095p ad=0.17p ps=0.88u pd=1.68u
xn6 w clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.095p ps=1.68u pd=0.88u

* output stage on node t, the toggle's stored state
xp7 t z vddv vddv sg13_lv_pmos w=0.5u l=0.13u
xn8 t clk v vss sg13_lv_nmos w=0.5u l=0.13u as=0.095p ad=0.17p ps=0.88u pd=1.68u
xn9 v z u vss sg13_lv_nmos w=0.5u l=0.13u as=0.095p ad=0.095p ps=0.88u pd=0.88u
* rst_n in series with the pull-down so that reset never fights a clk edge
xn10 u rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.095p ps=1.68u pd=0.88u
xp11 t rst_n vddv vddv sg13_lv_pmos w=0.3u l=0.13u

* output buffers, minimum size, each drives one latch or counter input
xp12 q t vddv vddv sg13_lv_pmos w=0.6u l=0.13u
xn12 q t vss vss sg13_lv_nmos w=0.3u l=0.13u
xp13 qb q vddv vddv sg13_lv_pmos w=0.6u l=0.13u
xn13 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends tspc_tff
