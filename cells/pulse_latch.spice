* Pulse latch

.subckt pulse_latch start stop arm fired stopped pulse_n vddv vss
* Enable each set input only after it is seen low while armed, so an input still high at
* re-arming sets nothing. The stop enable is set from arm as the start enable is, and start_seen
* gates the set of stop_seen instead, so a stop that comes before start_seen has risen still ends
* the pulse, while a stop in the idle time before a start sets nothing.
* The latch nodes stay inside the cell, and the control and the TSPC reset see them through
* buffers, because the counter's ten resets on fired held back the start of the pulse but not
* its end.

* input inverters for the low-level enables, minimum size
xpis start_n start vddv vddv sg13_lv_pmos w=0.6u l=0.13u
xnis start_n start vss vss sg13_lv_nmos w=0.3u l=0.13u
xpip stop_n stop vddv vddv sg13_lv_pmos w=0.6u l=0.13u
xnip stop_n stop vss vss sg13_lv_nmos w=0.3u l=0.13u

* start enable: set by arm with start low, cleared by disarm
xp1a s1_n arm vddv vddv sg13_lv_pmos w=0.5u l=0.13u
xp1b s1_n start_n vddv vddv sg13_lv_pmos w=0.5u l=0.13u
xn1a s1_n arm m_1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u
xn1b m_1 start_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.98u
xp2a start_en s1_n vddv vddv sg13_lv_pmos w=0.5u l=0.13u
xp2b start_en start_en_n vddv vddv sg13_lv_pmos w=0.5u l=0.13u
xn2a start_en s1_n m_2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u
xn2b m_2 start_en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.98u
xp3a start_en_n arm vddv vddv sg13_lv_pmos w=0.5u l=0.13u
xp3b start_en_n start_en vddv vddv sg13_lv_pmos w=0.5u l=0.13u
xn3a start_en_n arm m_3 vss sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u
xn3b m_3 start_en vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.98u

* start latch: set by the start edge, held until disarm
xp4a s2_n start vddv vddv sg13_lv_pmos w=0.6u l=0.13u
xp4b s2_n start_en vddv vddv sg13_lv_pmos w=0.6u l=0.13u
xn4a s2_n start m_4 vss sg13_lv_nmos w=0.8u l=0.13u as=0.152p ad=0.272p ps=1.18u pd=2.28u
xn4b m_4 start_en vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
xp5a start_seen s2_n vddv vddv sg13_lv_pmos w=0.8u l=0.13u
xp5b start_seen start_seen_n vddv vddv sg13_lv_pmos w=0.8u l=0.13u
xn5a start_seen s2_n m_5 vss sg13_lv_nmos w=0.8u l=0.13u as=0.152p ad=0.272p ps=1.18u pd=2.28u
xn5b m_5 start_seen_n vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
xp6a start_seen_n arm vddv vddv sg13_lv_pmos w=0.5u l=0.13u
xp6b start_seen_n start_seen vddv vddv sg13_lv_pmos w=0.5u l=0.13u
xn6a start_seen_n arm m_6 vss sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u
xn6b m_6 start_seen vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.98u

* stop enable: set by arm with stop low, cleared by disarm
xp7a s3_n arm vddv vddv sg13_lv_pmos w=0.5u l=0.13u $ as the start enable, off the timed path
xp7b s3_n stop_n vddv vddv sg13_lv_pmos w=0.5u l=0.13u $ as xp7a
xn7a s3_n arm m_7 vss sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u $ as xp7a
xn7b m_7 stop_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.98u $ as xp7a
xp8a stop_en s3_n vddv vddv sg13_lv_pmos w=0.5u l=0.13u
xp8b stop_en stop_en_n vddv vddv sg13_lv_pmos w=0.5u l=0.13u
xn8a stop_en s3_n m_8 vss sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u
xn8b m_8 stop_en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.98u
xp9a stop_en_n arm vddv vddv sg13_lv_pmos w=0.5u l=0.13u
xp9b stop_en_n stop_en vddv vddv sg13_lv_pmos w=0.5u l=0.13u
xn9a stop_en_n arm m_9 vss sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u
xn9b m_9 stop_en vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.98u

* stop latch: set by the stop edge once start_seen, held until disarm
* Stop sits at the top of the stack, since it comes last in every conversion longer than the
* latch's own delay, so its edge finds the lower nodes already discharged.
xp10a s4_n stop vddv vddv sg13_lv_pmos w=0.6u l=0.13u $ as the set gate of start_seen, since its rise is not timed
xp10b s4_n start_seen vddv vddv sg13_lv_pmos w=0.6u l=0.13u $ as xp10a
xp10c s4_n stop_en vddv vddv sg13_lv_pmos w=0.6u l=0.13u $ as xp10a
xn10a s4_n stop m_10a vss sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u $ three in series pull down as the two of 0.8 um in the set gate of start_seen
xn10b m_10a start_seen m_10b vss sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.228p ps=1.58u pd=1.58u $ as xn10a
xn10c m_10b stop_en vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.228p ps=3.08u pd=1.58u $ as xn10a
xp11a stop_seen s4_n vddv vddv sg13_lv_pmos w=0.8u l=0.13u
xp11b stop_seen stop_seen_n vddv vddv sg13_lv_pmos w=0.8u l=0.13u
xn11a stop_seen s4_n m_11 vss sg13_lv_nmos w=0.8u l=0.13u as=0.152p ad=0.272p ps=1.18u pd=2.28u
xn11b m_11 stop_seen_n vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
xp12a stop_seen_n arm vddv vddv sg13_lv_pmos w=0.8u l=0.13u
xp12b stop_seen_n stop_seen vddv vddv sg13_lv_pmos w=0.8u l=0.13u
xn12a stop_seen_n arm m_12 vss sg13_lv_nmos w=0.8u l=0.13u as=0.152p ad=0.272p ps=1.18u pd=2.28u
xn12b m_12 stop_seen vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u

* pulse driver into NAND A, sized for its 1.4x gate load
xp13a pulse_n start_seen vddv vddv sg13_lv_pmos w=1.6u l=0.13u
xp13b pulse_n stop_seen_n vddv vddv sg13_lv_pmos w=1.6u l=0.13u
xn13a pulse_n start_seen m_13 vss sg13_lv_nmos w=1.6u l=0.13u as=0.304p ad=0.544p ps=1.98u pd=3.88u
xn13b m_13 stop_seen_n vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u

* output buffers to the control and the TSPC reset
xp14 fired_n start_seen vddv vddv sg13_lv_pmos w=0.6u l=0.13u $ small, a light load on the latch node
xn14 fired_n start_seen vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xp14
xp15 fired fired_n vddv vddv sg13_lv_pmos w=2.4u l=0.13u $ ten counter resets, the synchroniser, the TSPC reset and their wiring, about 65 fF
xn15 fired fired_n vss vss sg13_lv_nmos w=1.2u l=0.13u $ as xp15
xp16 stopped_n stop_seen vddv vddv sg13_lv_pmos w=0.6u l=0.13u $ as xp14
xn16 stopped_n stop_seen vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xp14
xp17 stopped stopped_n vddv vddv sg13_lv_pmos w=0.6u l=0.13u $ one control input and its wiring, about 8 fF
xn17 stopped stopped_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xp17

* wire load estimates until layout
cw_start_n start_n vss 0.5f
cw_stop_n stop_n vss 0.5f
cw_s1_n s1_n vss 0.5f
cw_start_en start_en vss 0.5f
cw_start_en_n start_en_n vss 0.5f
cw_s2_n s2_n vss 0.5f
cw_start_seen start_seen vss 0.5f
cw_start_seen_n start_seen_n vss 0.5f
cw_s3_n s3_n vss 0.5f
cw_stop_en stop_en vss 0.5f
cw_stop_en_n stop_en_n vss 0.5f
cw_s4_n s4_n vss 0.5f
cw_stop_seen stop_seen vss 0.5f
cw_stop_seen_n stop_seen_n vss 0.5f
cw_fired_n fired_n vss 0.5f
cw_stopped_n stopped_n vss 0.5f
cw_pulse_n pulse_n vss 0.5f
.ends pulse_latch
