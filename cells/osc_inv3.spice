.subckt osc_inv3 vdd vss in out tap

* input stage
* 2.8/0.8: the nmos threshold spreads most per area, so its area is close to the pmos one
xn1 tap in vss vss sg13_lv_nmos w=2.8u l=0.8u ng=1
* 14/0.25: short l for speed, about sixteen times the nmos W/L puts the trip near 0.52 vdd
xp1 tap in vdd vdd sg13_lv_pmos w=14u l=0.25u ng=2

* gain stages
* 0.15/0.13: least load on tap
xn2 mid tap vss vss sg13_lv_nmos w=0.15u l=0.13u
* 0.8/0.13: trip near the replica level, which keeps the offset of a loop closed at tap small
xp2 mid tap vdd vdd sg13_lv_pmos w=0.8u l=0.13u
* 0.6/0.13: strong pull-down for the falling edge into the latch
xn3 out mid vss vss sg13_lv_nmos w=0.6u l=0.13u
* 0.3/0.13: the rising edge comes during reset and is not timed
xp3 out mid vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends
