.subckt osc_inv3 vdd vss in out tap

* input stage
* 2/1: W*L = 2 um2 at L >= 0.5 um, the least area that holds the trip spread
xn1 tap in vss vss sg13_lv_nmos w=2u l=1u ng=2
* 16/0.5: eight times the nmos W/L puts the trip near 0.55 vdd
xp1 tap in vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4

* gain stages
* 0.15/0.13: least load on tap
xn2 mid tap vss vss sg13_lv_nmos w=0.15u l=0.13u
* 0.9/0.13: trip near the replica level, which keeps the offset of a loop closed at tap small
xp2 mid tap vdd vdd sg13_lv_pmos w=0.9u l=0.13u
* 0.6/0.13: strong pull-down for the falling edge into the latch
xn3 out mid vss vss sg13_lv_nmos w=0.6u l=0.13u
* 0.3/0.13: the rising edge comes during reset and is not timed
xp3 out mid vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends
