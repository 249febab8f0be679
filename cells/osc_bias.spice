.subckt osc_bias vdd vss off off_n nbias

* pmos mirror
* 4/2: long l for output resistance
xm4 mirror mirror vdd vdd sg13_lv_pmos w=4u l=2u
* 4/2: copy of xm4
xm5 rtop mirror vdd vdd sg13_lv_pmos w=4u l=2u
* 4/2: copy of xm4
xm6 nbias mirror vdd vdd sg13_lv_pmos w=4u l=2u

* delta-vgs core
* The resistor sits between the gates, so i * r = vgs1 - vgs2 with xm2 at
* twice the width of xm1. vgs2 is also the drain voltage of xm1.
* 1/0.5: short l raises vgs2 to keep xm1 saturated at ff and 85 c
xm1 rbot rtop vss vss sg13_lv_nmos w=1u l=0.5u
* 2/0.5: twice xm1
xm2 mirror rbot vss vss sg13_lv_nmos w=2u l=0.5u ng=2
* 23 kohm, 2.4 uA at tt
xr rtop rbot vss rppd w=1u l=90u

* output diode
* 4/2: same as the ota tail
xm3 nbias nbias vss vss sg13_lv_nmos w=4u l=2u

* start-up
* sense starts low on the cap, so xst2 feeds rbot until the mirror has
* charged sense to vdd through xst1. xst2 then carries no current, and xst1 only that of xst3.
* Fed into rtop, xst2 held a false state with xm1 on, xm2 off and nbias at 0.08 V, because
* xst3 keeps sense low once the mirror is off. Into rbot its current turns xm2 on, so mirror falls
* and xst1 turns the start-up off.
* 4/2: copy of xm4
xst1 sense mirror vdd vdd sg13_lv_pmos w=4u l=2u
* 0.5/0.5: small, since it only has to lift rbot past xm2's threshold
xst2 rbot sense st_src vdd sg13_lv_pmos w=0.5u l=0.5u
* 2/0.13: series switch, open in power-down while sense is held low
xst2_on st_src off vdd vdd sg13_lv_pmos w=2u l=0.13u
* 150 fF: holds sense low through the supply ramp
xc sense vss cap_cmim w=10u l=10u
* A supply dip that stops the core could leave sense charged and xst2 off for good.
* xst3 drains sense whenever the mirror is off, so the start-up re-arms itself.
* 0.15/100: 0.21 to 0.26 uA, 7 to 16% of the mirror current
xst3 sense vdd vss vss sg13_lv_nmos w=0.15u l=100u

* power-down
* The mirror gate is pulled to vdd and nbias to vss. sense is discharged, so the start-up is
* armed at every wake; xst3 alone would take about 0.45 us after a short power-down.
* 0.5/0.13: static levels, no speed needed
xoff_mirror mirror off_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoff_nbias nbias off vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff_sense sense off vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire loads
xw1 mirror vss cparasitic c=3f
xw2 rtop vss cparasitic c=3f
xw3 rbot vss cparasitic c=3f
xw4 nbias vss cparasitic c=5f
xw5 sense vss cparasitic c=2f
.ends
