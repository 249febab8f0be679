.subckt osc_vtoi vdd vss off off_n nbias vref fb x iramp_a iramp_b rep_in

* ota, output at the vref side
* 8/2: weak inversion keeps the tail above 0.1 V, 16 um2 for offset
xm1 pgate vref tail vss sg13_lv_nmos w=8u l=2u ng=2
* 8/2: pair of xm1
xm2 load fb tail vss sg13_lv_nmos w=8u l=2u ng=2
* 2/1: small load keeps the mirror pole far above crossover
xm3 load load vdd vdd sg13_lv_pmos w=2u l=1u
* 2/1: pair of xm3
xm4 pgate load vdd vdd sg13_lv_pmos w=2u l=1u
* 4/2: copy of the bias diode
xm5 tail nbias vss vss sg13_lv_nmos w=4u l=2u

* start-up clamp
* The gate load is too large for the tail current to slew after power-up.
* xst1 pulls pgate down while x is far below vref and sits at vgs = 0 once
* the loop has settled.
* 2/1: a few uA with x 0.4 V below vref, under 1 nA settled
xst1 pgate vref st_src vss sg13_lv_nmos w=2u l=1u
* 2/0.13: series switch, open in power-down, where pgate and vref are both high
xst1_on st_src off_n x vss sg13_lv_nmos w=2u l=0.13u

* pass device and resistor
* 140/1: |vov| under 0.1 V holds pgate above 0.5 V at slow
xm7 pass_d pgate vdd vdd sg13_lv_pmos w=140u l=1u ng=28
* 35/0.3: cascode, the same as the ramp cascodes, so all three mirror drains sit alike
xm7c x vcas pass_d vdd sg13_lv_pmos w=35u l=0.3u ng=7
* 27 x 2/1.535 in series, 6.3 kohm. The heads (-950 ppm/K) are 15 % of each short segment and
* cancel the body's +170 ppm/K, so the resistor adds no first-order drift over temperature. One
* 48.5 um bar moved the frequency by -0.9 % at 85 C and +0.8 % at -40 C.
xr0 x r1 vss rppd w=2u l=1.535u
xr1 r1 r2 vss rppd w=2u l=1.535u
xr2 r2 r3 vss rppd w=2u l=1.535u
xr3 r3 r4 vss rppd w=2u l=1.535u
xr4 r4 r5 vss rppd w=2u l=1.535u
xr5 r5 r6 vss rppd w=2u l=1.535u
xr6 r6 r7 vss rppd w=2u l=1.535u
xr7 r7 r8 vss rppd w=2u l=1.535u
xr8 r8 r9 vss rppd w=2u l=1.535u
xr9 r9 r10 vss rppd w=2u l=1.535u
xr10 r10 r11 vss rppd w=2u l=1.535u
xr11 r11 r12 vss rppd w=2u l=1.535u
xr12 r12 r13 vss rppd w=2u l=1.535u
xr13 r13 r14 vss rppd w=2u l=1.535u
xr14 r14 r15 vss rppd w=2u l=1.535u
xr15 r15 r16 vss rppd w=2u l=1.535u
xr16 r16 r17 vss rppd w=2u l=1.535u
xr17 r17 r18 vss rppd w=2u l=1.535u
xr18 r18 r19 vss rppd w=2u l=1.535u
xr19 r19 r20 vss rppd w=2u l=1.535u
xr20 r20 r21 vss rppd w=2u l=1.535u
xr21 r21 r22 vss rppd w=2u l=1.535u
xr22 r22 r23 vss rppd w=2u l=1.535u
xr23 r23 r24 vss rppd w=2u l=1.535u
xr24 r24 r25 vss rppd w=2u l=1.535u
xr25 r25 r26 vss rppd w=2u l=1.535u
xr26 r26 vss vss rppd w=2u l=1.535u

* ramp mirrors
* 140/1: copy of xm7
xm8 mirror_a pgate vdd vdd sg13_lv_pmos w=140u l=1u ng=28
* 35/0.3: isolates the mirror drain from the ramp
xm8c iramp_a vcas mirror_a vdd sg13_lv_pmos w=35u l=0.3u ng=7
* 140/1: copy of xm7
xm9 mirror_b pgate vdd vdd sg13_lv_pmos w=140u l=1u ng=28
* 35/0.3: as xm8c
xm9c iramp_b vcas mirror_b vdd sg13_lv_pmos w=35u l=0.3u ng=7

* cascode bias
* A copy of the ramp current at 1/28 sets vcas, so the mirror drains track the supply.
* 5/1: one finger of xm7
xcb_src cb_n pgate vdd vdd sg13_lv_pmos w=5u l=1u
xcb_nd cb_n cb_n vss vss sg13_lv_nmos w=2u l=2u
xcb_ns vcas cb_n vss vss sg13_lv_nmos w=2u l=2u
* 0.5/1.4: splits the headroom between mirror and cascode so that both stay saturated at the
* ramp's crossing at every crossing of process, passives, supply and temperature (32 mV least, at
* ff, 85 C, bcs, 1.08 V), with 37 mV left at the code-31 peak at slow; 0.3 left the cascodes
* 59 mV short at the crossing at ff, 85 C, and 0.9 the mirrors short everywhere
xcb vcas vcas cb_src vdd sg13_lv_pmos w=0.5u l=1.4u
* 5/0.13: series switch, open in power-down, about 2 mV at the diode's 3.5 uA
xcb_on cb_src off vdd vdd sg13_lv_pmos w=5u l=0.13u

* power-down
* pgate is pulled to vdd, which stops the pass device and the mirrors. vcas is pulled low with
* the diode's source open, so the cascodes are fully on at wake and x follows pgate at once;
* held at vdd, vcas came down on the diode's few uA and xst1 drove pgate far past its level.
* The replica input is disconnected from vref and pulled low, so the replica draws no current
* and its loop charges vref to vdd. At wake xst1 then pulls pgate down.
* 1/0.13: static levels, no speed needed
xoff_pgate pgate off_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xoff_vcas vcas off vss vss sg13_lv_nmos w=1u l=0.13u
* 1/0.13 each: a gate load only, so the switch adds no dc error to the replica
xrep_n vref off_n rep_in vss sg13_lv_nmos w=1u l=0.13u
xrep_p vref off rep_in vdd sg13_lv_pmos w=1u l=0.13u
xoff_rep rep_in off vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire loads
xw1 pgate vss cparasitic c=10f
xw2 x vss cparasitic c=5f
xw_rep rep_in vss cparasitic c=3f
xw3 tail vss cparasitic c=2f
xw4 load vss cparasitic c=2f
xw5 vcas vss cparasitic c=5f
.ends
