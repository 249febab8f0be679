.include osc_inv3.spice

.subckt osc_core vdd vss rep_in vrep ramp_a ramp_b rst_a rst_b trim4 trim3 trim2 trim1 trim0 cmp_a cmp_b

* replica
* The loop is closed at the first stage's output (tap). Around all three stages the loop gain
* is near 80 dB with poles near 30 MHz, and a dominant filter pole would need about 0.5 ms.
xrep vdd vss rep_in rep_out rep_tap osc_inv3
* 16 x 0.5/50 in series: 416 kohm, with xcf0..3 a pole below fp2/(6*a0) at every corner
xrf0 rep_tap rf1 vss rppd w=0.5u l=50u
xrf1 rf1 rf2 vss rppd w=0.5u l=50u
xrf2 rf2 rf3 vss rppd w=0.5u l=50u
xrf3 rf3 rf4 vss rppd w=0.5u l=50u
xrf4 rf4 rf5 vss rppd w=0.5u l=50u
xrf5 rf5 rf6 vss rppd w=0.5u l=50u
xrf6 rf6 rf7 vss rppd w=0.5u l=50u
xrf7 rf7 rf8 vss rppd w=0.5u l=50u
xrf8 rf8 rf9 vss rppd w=0.5u l=50u
xrf9 rf9 rf10 vss rppd w=0.5u l=50u
xrf10 rf10 rf11 vss rppd w=0.5u l=50u
xrf11 rf11 rf12 vss rppd w=0.5u l=50u
xrf12 rf12 rf13 vss rppd w=0.5u l=50u
xrf13 rf13 rf14 vss rppd w=0.5u l=50u
xrf14 rf14 rf15 vss rppd w=0.5u l=50u
xrf15 rf15 vrep vss rppd w=0.5u l=50u
* 4 x 26x26 in parallel: 4.1 pF, tau 1.7 us
xcf0 vrep vss cap_cmim w=26u l=26u
xcf1 vrep vss cap_cmim w=26u l=26u
xcf2 vrep vss cap_cmim w=26u l=26u
xcf3 vrep vss cap_cmim w=26u l=26u

* start-up aid
* 1/0.13: conducts while vrep is 0.4 V off, over 1000 times rf when settled (fast, hot)
xaidu vrep vrep rep_tap vss sg13_lv_nmos w=1u l=0.13u
* 1/0.13: as xaidu, other direction
xaidd rep_tap rep_tap vrep vss sg13_lv_nmos w=1u l=0.13u

* comparators
xcmpa vdd vss ramp_a cmp_a tap_a osc_inv3
xcmpb vdd vss ramp_b cmp_b tap_b osc_inv3

* lock-up recovery
* Both comparators tripped never happens in normal running. After a supply dip it can hold
* both ramps released at the supply with the latch in its forbidden state, so a nor of the two
* comparators then discharges both ramps. It sits beside the loop, not in it.
* 0.15/0.13: least load on cmp_a and cmp_b, whose falling edges are timed
xstuck_pa stuck_mid cmp_a vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xstuck_pb stuck cmp_b stuck_mid vdd sg13_lv_pmos w=0.15u l=0.13u
xstuck_na stuck cmp_a vss vss sg13_lv_nmos w=0.15u l=0.13u
xstuck_nb stuck cmp_b vss vss sg13_lv_nmos w=0.15u l=0.13u
* 0.6/0.13: 1.5 times the mirror current with the ramp at vrep (slow, 1.08 V), least ramp load
xreca ramp_a stuck vss vss sg13_lv_nmos w=0.6u l=0.13u
xrecb ramp_b stuck vss vss sg13_lv_nmos w=0.6u l=0.13u

* trim switch drive, a set bit opens its switches
* 0.3/0.13 and 0.45/0.13: static levels, no speed needed
xtrimn0 trim0_n trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xtrimp0 trim0_n trim0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xtrimn1 trim1_n trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xtrimp1 trim1_n trim1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xtrimn2 trim2_n trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xtrimp2 trim2_n trim2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xtrimn3 trim3_n trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xtrimp3 trim3_n trim3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xtrimn4 trim4_n trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xtrimp4 trim4_n trim4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u

* ramp a
* fixed part of the ramp, the one device that sets B = R*Cfix
* 14.4x14.4: set from the extracted loop delay, so tt sits near 100 MHz at mid code
xcfixa ramp_a vss cap_cmim w=14.4u l=14.4u
* 7/0.13: I*Ron nearly cancels the injected charge, V0 within 0.6 % of vrep
xrsta ramp_a rst_a vss vss sg13_lv_nmos w=7u l=0.13u ng=2
* bit 0: 3x3 units of 14 fF, x = R*Cu near 80 ps, so code 0 sits 20 % below mid code and slow
* still lands within 1 %
xunita0_0 ramp_a bottom_a0_0 cap_cmim w=3u l=3u
* 0.3/0.13 under each unit, on its own bottom node: an open unit floats on
* little more than the switch junction, which keeps the residue near 3%
xtrima0_0 bottom_a0_0 trim0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 1: 2 units
xunita1_0 ramp_a bottom_a1_0 cap_cmim w=3u l=3u
xtrima1_0 bottom_a1_0 trim1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita1_1 ramp_a bottom_a1_1 cap_cmim w=3u l=3u
xtrima1_1 bottom_a1_1 trim1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 2: 4 units
xunita2_0 ramp_a bottom_a2_0 cap_cmim w=3u l=3u
xtrima2_0 bottom_a2_0 trim2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita2_1 ramp_a bottom_a2_1 cap_cmim w=3u l=3u
xtrima2_1 bottom_a2_1 trim2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita2_2 ramp_a bottom_a2_2 cap_cmim w=3u l=3u
xtrima2_2 bottom_a2_2 trim2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita2_3 ramp_a bottom_a2_3 cap_cmim w=3u l=3u
xtrima2_3 bottom_a2_3 trim2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 3: 8 units
xunita3_0 ramp_a bottom_a3_0 cap_cmim w=3u l=3u
xtrima3_0 bottom_a3_0 trim3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita3_1 ramp_a bottom_a3_1 cap_cmim w=3u l=3u
xtrima3_1 bottom_a3_1 trim3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita3_2 ramp_a bottom_a3_2 cap_cmim w=3u l=3u
xtrima3_2 bottom_a3_2 trim3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita3_3 ramp_a bottom_a3_3 cap_cmim w=3u l=3u
xtrima3_3 bottom_a3_3 trim3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita3_4 ramp_a bottom_a3_4 cap_cmim w=3u l=3u
xtrima3_4 bottom_a3_4 trim3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita3_5 ramp_a bottom_a3_5 cap_cmim w=3u l=3u
xtrima3_5 bottom_a3_5 trim3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita3_6 ramp_a bottom_a3_6 cap_cmim w=3u l=3u
xtrima3_6 bottom_a3_6 trim3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita3_7 ramp_a bottom_a3_7 cap_cmim w=3u l=3u
xtrima3_7 bottom_a3_7 trim3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 4: 16 units
xunita4_0 ramp_a bottom_a4_0 cap_cmim w=3u l=3u
xtrima4_0 bottom_a4_0 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita4_1 ramp_a bottom_a4_1 cap_cmim w=3u l=3u
xtrima4_1 bottom_a4_1 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita4_2 ramp_a bottom_a4_2 cap_cmim w=3u l=3u
xtrima4_2 bottom_a4_2 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita4_3 ramp_a bottom_a4_3 cap_cmim w=3u l=3u
xtrima4_3 bottom_a4_3 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita4_4 ramp_a bottom_a4_4 cap_cmim w=3u l=3u
xtrima4_4 bottom_a4_4 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita4_5 ramp_a bottom_a4_5 cap_cmim w=3u l=3u
xtrima4_5 bottom_a4_5 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita4_6 ramp_a bottom_a4_6 cap_cmim w=3u l=3u
xtrima4_6 bottom_a4_6 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita4_7 ramp_a bottom_a4_7 cap_cmim w=3u l=3u
xtrima4_7 bottom_a4_7 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita4_8 ramp_a bottom_a4_8 cap_cmim w=3u l=3u
xtrima4_8 bottom_a4_8 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita4_9 ramp_a bottom_a4_9 cap_cmim w=3u l=3u
xtrima4_9 bottom_a4_9 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita4_10 ramp_a bottom_a4_10 cap_cmim w=3u l=3u
xtrima4_10 bottom_a4_10 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita4_11 ramp_a bottom_a4_11 cap_cmim w=3u l=3u
xtrima4_11 bottom_a4_11 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita4_12 ramp_a bottom_a4_12 cap_cmim w=3u l=3u
xtrima4_12 bottom_a4_12 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita4_13 ramp_a bottom_a4_13 cap_cmim w=3u l=3u
xtrima4_13 bottom_a4_13 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita4_14 ramp_a bottom_a4_14 cap_cmim w=3u l=3u
xtrima4_14 bottom_a4_14 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunita4_15 ramp_a bottom_a4_15 cap_cmim w=3u l=3u
xtrima4_15 bottom_a4_15 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ramp b
* fixed part of the ramp, the one device that sets B = R*Cfix
* 14.4x14.4: as xcfixa
xcfixb ramp_b vss cap_cmim w=14.4u l=14.4u
* 7/0.13: as xrsta
xrstb ramp_b rst_b vss vss sg13_lv_nmos w=7u l=0.13u ng=2
* bit 0: 1 unit
xunitb0_0 ramp_b bottom_b0_0 cap_cmim w=3u l=3u
xtrimb0_0 bottom_b0_0 trim0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 1: 2 units
xunitb1_0 ramp_b bottom_b1_0 cap_cmim w=3u l=3u
xtrimb1_0 bottom_b1_0 trim1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb1_1 ramp_b bottom_b1_1 cap_cmim w=3u l=3u
xtrimb1_1 bottom_b1_1 trim1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 2: 4 units
xunitb2_0 ramp_b bottom_b2_0 cap_cmim w=3u l=3u
xtrimb2_0 bottom_b2_0 trim2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb2_1 ramp_b bottom_b2_1 cap_cmim w=3u l=3u
xtrimb2_1 bottom_b2_1 trim2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb2_2 ramp_b bottom_b2_2 cap_cmim w=3u l=3u
xtrimb2_2 bottom_b2_2 trim2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb2_3 ramp_b bottom_b2_3 cap_cmim w=3u l=3u
xtrimb2_3 bottom_b2_3 trim2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 3: 8 units
xunitb3_0 ramp_b bottom_b3_0 cap_cmim w=3u l=3u
xtrimb3_0 bottom_b3_0 trim3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb3_1 ramp_b bottom_b3_1 cap_cmim w=3u l=3u
xtrimb3_1 bottom_b3_1 trim3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb3_2 ramp_b bottom_b3_2 cap_cmim w=3u l=3u
xtrimb3_2 bottom_b3_2 trim3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb3_3 ramp_b bottom_b3_3 cap_cmim w=3u l=3u
xtrimb3_3 bottom_b3_3 trim3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb3_4 ramp_b bottom_b3_4 cap_cmim w=3u l=3u
xtrimb3_4 bottom_b3_4 trim3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb3_5 ramp_b bottom_b3_5 cap_cmim w=3u l=3u
xtrimb3_5 bottom_b3_5 trim3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb3_6 ramp_b bottom_b3_6 cap_cmim w=3u l=3u
xtrimb3_6 bottom_b3_6 trim3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb3_7 ramp_b bottom_b3_7 cap_cmim w=3u l=3u
xtrimb3_7 bottom_b3_7 trim3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 4: 16 units
xunitb4_0 ramp_b bottom_b4_0 cap_cmim w=3u l=3u
xtrimb4_0 bottom_b4_0 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb4_1 ramp_b bottom_b4_1 cap_cmim w=3u l=3u
xtrimb4_1 bottom_b4_1 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb4_2 ramp_b bottom_b4_2 cap_cmim w=3u l=3u
xtrimb4_2 bottom_b4_2 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb4_3 ramp_b bottom_b4_3 cap_cmim w=3u l=3u
xtrimb4_3 bottom_b4_3 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb4_4 ramp_b bottom_b4_4 cap_cmim w=3u l=3u
xtrimb4_4 bottom_b4_4 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb4_5 ramp_b bottom_b4_5 cap_cmim w=3u l=3u
xtrimb4_5 bottom_b4_5 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb4_6 ramp_b bottom_b4_6 cap_cmim w=3u l=3u
xtrimb4_6 bottom_b4_6 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb4_7 ramp_b bottom_b4_7 cap_cmim w=3u l=3u
xtrimb4_7 bottom_b4_7 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb4_8 ramp_b bottom_b4_8 cap_cmim w=3u l=3u
xtrimb4_8 bottom_b4_8 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb4_9 ramp_b bottom_b4_9 cap_cmim w=3u l=3u
xtrimb4_9 bottom_b4_9 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb4_10 ramp_b bottom_b4_10 cap_cmim w=3u l=3u
xtrimb4_10 bottom_b4_10 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb4_11 ramp_b bottom_b4_11 cap_cmim w=3u l=3u
xtrimb4_11 bottom_b4_11 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb4_12 ramp_b bottom_b4_12 cap_cmim w=3u l=3u
xtrimb4_12 bottom_b4_12 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb4_13 ramp_b bottom_b4_13 cap_cmim w=3u l=3u
xtrimb4_13 bottom_b4_13 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb4_14 ramp_b bottom_b4_14 cap_cmim w=3u l=3u
xtrimb4_14 bottom_b4_14 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xunitb4_15 ramp_b bottom_b4_15 cap_cmim w=3u l=3u
xtrimb4_15 bottom_b4_15 trim4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
