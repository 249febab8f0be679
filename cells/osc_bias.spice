.subckt osc_bias vdd vss nbias

* pmos mirror
* 4/2: long l for output resistance
xm4 pd pd vdd vdd sg13_lv_pmos w=4u l=2u
* 4/2: copy of xm4
xm5 rtop pd vdd vdd sg13_lv_pmos w=4u l=2u
* 4/2: copy of xm4
xm6 nbias pd vdd vdd sg13_lv_pmos w=4u l=2u

* delta-vgs core
* The resistor sits between the gates, so i * r = vgs1 - vgs2 with xm2 at
* twice the width of xm1. vgs2 is also the drain voltage of xm1.
* 1/0.5: short l raises vgs2 to keep xm1 saturated at ff and 85 c
xm1 rbot rtop vss vss sg13_lv_nmos w=1u l=0.5u
* 2/0.5: twice xm1
xm2 pd rbot vss vss sg13_lv_nmos w=2u l=0.5u ng=2
* 23 kohm, 2.4 uA at tt
xr rtop rbot vss rppd w=1u l=90u

* output diode
* 4/2: same as the ota tail
xm3 nbias nbias vss vss sg13_lv_nmos w=4u l=2u

* start-up
* sense starts low on the cap, so xst2 feeds rbot until the mirror has
* charged sense to vdd through xst1. xst2 then carries no current, and xst1 only that of xst3.
* Fed into rtop, xst2 held a false state with xm1 on, xm2 off and nbias at 0.08 V, because
* xst3 keeps sense low once the mirror is off. Into rbot its current turns xm2 on, so pd falls
* and xst1 turns the start-up off.
* 4/2: copy of xm4
xst1 sense pd vdd vdd sg13_lv_pmos w=4u l=2u
* 0.5/0.5: small, since it only has to lift rbot past xm2's threshold
xst2 rbot sense vdd vdd sg13_lv_pmos w=0.5u l=0.5u
* 150 fF: holds sense low through the supply ramp
xc sense vss cap_cmim w=10u l=10u
* A supply dip that stops the core could leave sense charged and xst2 off for good.
* xst3 drains sense whenever the mirror is off, so the start-up re-arms itself.
* 0.15/100: 0.21 to 0.26 uA, 7 to 16% of the mirror current
xst3 sense vdd vss vss sg13_lv_nmos w=0.15u l=100u

* wire loads
xw1 pd vss cparasitic c=3f
xw2 rtop vss cparasitic c=3f
xw3 rbot vss cparasitic c=3f
xw4 nbias vss cparasitic c=5f
xw5 sense vss cparasitic c=2f
.ends
