* TSPC toggle flip-flop

.subckt tspc_tff clk rst_n q qb vddv vss
* clock buffer: the ring node sees one inverter's gate whatever the state of the stages, whose
* clock inputs loaded it by their state and made the shrink fall 8% for wider pulses at ss_cold
xp14 ck_n clk vddv vddv sg13_lv_pmos w=0.6u l=0.13u $ small, a light load on the ring node
xn14 ck_n clk vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xp14
xp15 ck ck_n vddv vddv sg13_lv_pmos w=1.4u l=0.13u $ drives the four clock gates and their wiring
xn15 ck ck_n vss vss sg13_lv_nmos w=0.7u l=0.13u $ as xp15, for equal edges

* input stage, transparent while ck is low
* The pull-down of y also needs z high. Once z has fallen on a rising edge, the new t can no
* longer discharge y and stop z short of the rail.
xp1 x t vddv vddv sg13_lv_pmos w=0.5u l=0.13u $ raises y well within the low phase
xp2 y ck x vddv sg13_lv_pmos w=0.5u l=0.13u $ as xp1
xn16 y z s vss sg13_lv_nmos w=0.3u l=0.13u $ small, y has the whole low phase to fall
xn3 s t vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xn16

* precharge stage, evaluates on ck high
xp4 z ck vddv vddv sg13_lv_pmos w=0.3u l=0.13u $ slow enough that xn8 is off before z turns xn9 on
xn5 z y w vss sg13_lv_nmos w=1.0u l=0.13u $ with xp7, for the drawn wiring on z and t
xn6 w ck vss vss sg13_lv_nmos w=1.0u l=0.13u $ as xn5
xp18 w rst_n z vddv sg13_lv_pmos w=0.15u l=0.13u $ minimum, ties w to z in reset

* output stage on node t, the stored state
* The clock device sits next to t, and both nodes below it are discharged while ck is low, so
* the rising edge shares no charge onto t. Reset opens the stack in the middle and holds v high.
xp7 t z vddv vddv sg13_lv_pmos w=1.5u l=0.13u $ raises t past the keeper within the pulse
xn8 t ck v vss sg13_lv_nmos w=1.0u l=0.13u $ three in series, for the drawn wiring on t
xn10 v rst_n u vss sg13_lv_nmos w=1.0u l=0.13u $ as xn8
xn9 u z vss vss sg13_lv_nmos w=1.0u l=0.13u $ as xn8
xp17 v rst_n vddv vddv sg13_lv_pmos w=0.15u l=0.13u $ minimum, holds v in reset
xp11 t rst_n vddv vddv sg13_lv_pmos w=0.3u l=0.13u $ small, reset lasts two clocks

* keeper on t
* It holds the count through the idle window and settles a dying pass to one side.
xp19 t q vddv vddv sg13_lv_pmos w=0.15u l=1.0u $ long, so the stack overrides it
xn19 t q vss vss sg13_lv_nmos w=0.15u l=1.0u $ long, so xp7 overrides it

* output buffers, minimum size, each drives one latch or counter input and q the keeper
xp12 q t vddv vddv sg13_lv_pmos w=0.6u l=0.13u
xn12 q t vss vss sg13_lv_nmos w=0.3u l=0.13u
xp13 qb q vddv vddv sg13_lv_pmos w=0.6u l=0.13u
xn13 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends tspc_tff
