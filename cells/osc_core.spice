.include osc_inv3.spice

.subckt osc_core vdd vss rep_in vrep ramp_a ramp_b rst_a rst_b trim4 trim3 trim2 trim1 trim0 cmp_a cmp_b

* replica
* The loop is closed at the first stage's output (tap). Around all three stages the loop gain
* is near 80 dB with poles near 30 MHz, and a dominant filter pole would need about 0.5 ms.
xrep vdd vss rep_in rep_out rep_tap osc_inv3
* 0.5/800: 416 kohm, with xcf a pole below fp2/(6*a0) at every corner
xrf rep_tap vrep vss rppd w=0.5u l=800u
* 52x52: 4.1 pF, tau 1.7 us
xcf vrep vss cap_cmim w=52u l=52u
* 5f: vrep route to osc_vtoi
xwvrep vrep vss cparasitic c=5f
* 2f: unused replica output
xwrep rep_out vss cparasitic c=2f

* start-up aid
* 1/0.13: conducts while vrep is 0.4 V off, over 1000 times rf when settled (fast, hot)
xaidu vrep vrep rep_tap vss sg13_lv_nmos w=1u l=0.13u
* 1/0.13: as xaidu, other direction
xaidd rep_tap rep_tap vrep vss sg13_lv_nmos w=1u l=0.13u

* comparators
xcmpa vdd vss ramp_a cmp_a tap_a osc_inv3
xcmpb vdd vss ramp_b cmp_b tap_b osc_inv3
* 2f: route to the latch
xwcmpa cmp_a vss cparasitic c=2f
* 2f: route to the latch
xwcmpb cmp_b vss cparasitic c=2f

* lock-up recovery
* Both comparators tripped never happens in normal running. After a supply dip it can hold
* both ramps released at the supply with the latch in its forbidden state, so a nor of the two
* comparators then discharges both ramps. It sits beside the loop, not in it.
* 0.15/0.13: least load on cmp_a and cmp_b, whose falling edges are timed
xstuck_pa stuck_mid cmp_a vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xstuck_pb stuck cmp_b stuck_mid vdd sg13_lv_pmos w=0.15u l=0.13u
xstuck_na stuck cmp_a vss vss sg13_lv_nmos w=0.15u l=0.13u
xstuck_nb stuck cmp_b vss vss sg13_lv_nmos w=0.15u l=0.13u
* 0.4/0.13: 1.5 times the mirror current with the ramp at vrep (slow, 1.08 V), least ramp load
xreca ramp_a stuck vss vss sg13_lv_nmos w=0.4u l=0.13u
xrecb ramp_b stuck vss vss sg13_lv_nmos w=0.4u l=0.13u
* 1f: nor output and its route to both ramps
xwstuck stuck vss cparasitic c=1f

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
* 8.6x8.6: set from the measured loop delay, slow lands near code 26 and fast near code 5
xcfixa ramp_a vss cap_cmim w=8.6u l=8.6u
* 5/0.13: I*Ron nearly cancels the injected charge, V0 within 0.3% of vrep
xrsta ramp_a rst_a vss vss sg13_lv_nmos w=5u l=0.13u ng=2
* 5f: ramp route
xwrampa ramp_a vss cparasitic c=5f
* bit 0: 2x2.2 units of 6.9 fF, 6.8 fF with the open switch, x = 72 ps
xunita0_0 ramp_a bottom_a0 cap_cmim w=2u l=2.2u
* 0.3/0.13 a unit: small junction keeps the open-switch residue near 3%
xtrima0 bottom_a0 trim0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 1: 2 units
xunita1_0 ramp_a bottom_a1 cap_cmim w=2u l=2.2u
xunita1_1 ramp_a bottom_a1 cap_cmim w=2u l=2.2u
* 2x 0.3/0.13: one finger a unit
xtrima1 bottom_a1 trim1_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2
* bit 2: 4 units
xunita2_0 ramp_a bottom_a2 cap_cmim w=2u l=2.2u
xunita2_1 ramp_a bottom_a2 cap_cmim w=2u l=2.2u
xunita2_2 ramp_a bottom_a2 cap_cmim w=2u l=2.2u
xunita2_3 ramp_a bottom_a2 cap_cmim w=2u l=2.2u
* 4x 0.3/0.13: one finger a unit
xtrima2 bottom_a2 trim2_n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4
* bit 3: 8 units
xunita3_0 ramp_a bottom_a3 cap_cmim w=2u l=2.2u
xunita3_1 ramp_a bottom_a3 cap_cmim w=2u l=2.2u
xunita3_2 ramp_a bottom_a3 cap_cmim w=2u l=2.2u
xunita3_3 ramp_a bottom_a3 cap_cmim w=2u l=2.2u
xunita3_4 ramp_a bottom_a3 cap_cmim w=2u l=2.2u
xunita3_5 ramp_a bottom_a3 cap_cmim w=2u l=2.2u
xunita3_6 ramp_a bottom_a3 cap_cmim w=2u l=2.2u
xunita3_7 ramp_a bottom_a3 cap_cmim w=2u l=2.2u
* 8x 0.3/0.13: one finger a unit
xtrima3 bottom_a3 trim3_n vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8
* bit 4: 16 units
xunita4_0 ramp_a bottom_a4 cap_cmim w=2u l=2.2u
xunita4_1 ramp_a bottom_a4 cap_cmim w=2u l=2.2u
xunita4_2 ramp_a bottom_a4 cap_cmim w=2u l=2.2u
xunita4_3 ramp_a bottom_a4 cap_cmim w=2u l=2.2u
xunita4_4 ramp_a bottom_a4 cap_cmim w=2u l=2.2u
xunita4_5 ramp_a bottom_a4 cap_cmim w=2u l=2.2u
xunita4_6 ramp_a bottom_a4 cap_cmim w=2u l=2.2u
xunita4_7 ramp_a bottom_a4 cap_cmim w=2u l=2.2u
xunita4_8 ramp_a bottom_a4 cap_cmim w=2u l=2.2u
xunita4_9 ramp_a bottom_a4 cap_cmim w=2u l=2.2u
xunita4_10 ramp_a bottom_a4 cap_cmim w=2u l=2.2u
xunita4_11 ramp_a bottom_a4 cap_cmim w=2u l=2.2u
xunita4_12 ramp_a bottom_a4 cap_cmim w=2u l=2.2u
xunita4_13 ramp_a bottom_a4 cap_cmim w=2u l=2.2u
xunita4_14 ramp_a bottom_a4 cap_cmim w=2u l=2.2u
xunita4_15 ramp_a bottom_a4 cap_cmim w=2u l=2.2u
* 16x 0.3/0.13: one finger a unit
xtrima4 bottom_a4 trim4_n vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16

* ramp b
* fixed part of the ramp, the one device that sets B = R*Cfix
* 8.6x8.6: as xcfixa
xcfixb ramp_b vss cap_cmim w=8.6u l=8.6u
* 5/0.13: as xrsta
xrstb ramp_b rst_b vss vss sg13_lv_nmos w=5u l=0.13u ng=2
* 5f: ramp route
xwrampb ramp_b vss cparasitic c=5f
* bit 0: 1 units
xunitb0_0 ramp_b bottom_b0 cap_cmim w=2u l=2.2u
* 1x 0.3/0.13: one finger a unit
xtrimb0 bottom_b0 trim0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 1: 2 units
xunitb1_0 ramp_b bottom_b1 cap_cmim w=2u l=2.2u
xunitb1_1 ramp_b bottom_b1 cap_cmim w=2u l=2.2u
* 2x 0.3/0.13: one finger a unit
xtrimb1 bottom_b1 trim1_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2
* bit 2: 4 units
xunitb2_0 ramp_b bottom_b2 cap_cmim w=2u l=2.2u
xunitb2_1 ramp_b bottom_b2 cap_cmim w=2u l=2.2u
xunitb2_2 ramp_b bottom_b2 cap_cmim w=2u l=2.2u
xunitb2_3 ramp_b bottom_b2 cap_cmim w=2u l=2.2u
* 4x 0.3/0.13: one finger a unit
xtrimb2 bottom_b2 trim2_n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4
* bit 3: 8 units
xunitb3_0 ramp_b bottom_b3 cap_cmim w=2u l=2.2u
xunitb3_1 ramp_b bottom_b3 cap_cmim w=2u l=2.2u
xunitb3_2 ramp_b bottom_b3 cap_cmim w=2u l=2.2u
xunitb3_3 ramp_b bottom_b3 cap_cmim w=2u l=2.2u
xunitb3_4 ramp_b bottom_b3 cap_cmim w=2u l=2.2u
xunitb3_5 ramp_b bottom_b3 cap_cmim w=2u l=2.2u
xunitb3_6 ramp_b bottom_b3 cap_cmim w=2u l=2.2u
xunitb3_7 ramp_b bottom_b3 cap_cmim w=2u l=2.2u
* 8x 0.3/0.13: one finger a unit
xtrimb3 bottom_b3 trim3_n vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8
* bit 4: 16 units
xunitb4_0 ramp_b bottom_b4 cap_cmim w=2u l=2.2u
xunitb4_1 ramp_b bottom_b4 cap_cmim w=2u l=2.2u
xunitb4_2 ramp_b bottom_b4 cap_cmim w=2u l=2.2u
xunitb4_3 ramp_b bottom_b4 cap_cmim w=2u l=2.2u
xunitb4_4 ramp_b bottom_b4 cap_cmim w=2u l=2.2u
xunitb4_5 ramp_b bottom_b4 cap_cmim w=2u l=2.2u
xunitb4_6 ramp_b bottom_b4 cap_cmim w=2u l=2.2u
xunitb4_7 ramp_b bottom_b4 cap_cmim w=2u l=2.2u
xunitb4_8 ramp_b bottom_b4 cap_cmim w=2u l=2.2u
xunitb4_9 ramp_b bottom_b4 cap_cmim w=2u l=2.2u
xunitb4_10 ramp_b bottom_b4 cap_cmim w=2u l=2.2u
xunitb4_11 ramp_b bottom_b4 cap_cmim w=2u l=2.2u
xunitb4_12 ramp_b bottom_b4 cap_cmim w=2u l=2.2u
xunitb4_13 ramp_b bottom_b4 cap_cmim w=2u l=2.2u
xunitb4_14 ramp_b bottom_b4 cap_cmim w=2u l=2.2u
xunitb4_15 ramp_b bottom_b4 cap_cmim w=2u l=2.2u
* 16x 0.3/0.13: one finger a unit
xtrimb4 bottom_b4 trim4_n vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16
.ends
