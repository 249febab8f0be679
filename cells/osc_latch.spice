.subckt osc_latch vdd vss en pd cmp_a cmp_b rst_a rst_b clk off off_n

* set-reset latch
* cmp_b low sets q, cmp_a low resets it
* 2/2 nands: each reset driver hangs on one latch node, so a ramp is released two gates after its partner's crossing
xq_pa q cmp_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xq_pb q qb vdd vdd sg13_lv_pmos w=2u l=0.13u
xq_na q cmp_b q_mid vss sg13_lv_nmos w=2u l=0.13u
xq_nb q_mid qb vss vss sg13_lv_nmos w=2u l=0.13u
xqb_pa qb cmp_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xqb_pb qb q vdd vdd sg13_lv_pmos w=2u l=0.13u
xqb_na qb cmp_a qb_mid vss sg13_lv_nmos w=2u l=0.13u
xqb_nb qb_mid q vss vss sg13_lv_nmos w=2u l=0.13u

* ramp a reset, not q
* 4/2: drives the reset switch gate and its wire to the core
xra_p rst_a q vdd vdd sg13_lv_pmos w=4u l=0.13u
xra_n rst_a q vss vss sg13_lv_nmos w=2u l=0.13u

* run bit
* run_set is en, forced high while the wake count runs and low in power-down. It sets run at
* once; low, it clears run only while q is high, so a disable never cuts a ramp b crossing
* short and the clock stops low after a whole high phase
xset_n run_set_n en ready_a_n pd_n vdd vss sg13g2_o21ai_1
xset run_set run_set_n vdd vss sg13g2_inv_1
xclr_pa clr_mid run_set vdd vdd sg13_lv_pmos w=1u l=0.13u
xclr_pb clr rst_a clr_mid vdd sg13_lv_pmos w=1u l=0.13u
xclr_na clr run_set vss vss sg13_lv_nmos w=0.5u l=0.13u
xclr_nb clr rst_a vss vss sg13_lv_nmos w=0.5u l=0.13u
xrun_pa run_mid clr vdd vdd sg13_lv_pmos w=1u l=0.13u
xrun_pb run run_n run_mid vdd sg13_lv_pmos w=1u l=0.13u
xrun_na run clr vss vss sg13_lv_nmos w=0.5u l=0.13u
xrun_nb run run_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xrunn_pa runn_mid run_set vdd vdd sg13_lv_pmos w=1u l=0.13u
xrunn_pb run_n run runn_mid vdd sg13_lv_pmos w=1u l=0.13u
xrunn_na run_n run_set vss vss sg13_lv_nmos w=0.5u l=0.13u
xrunn_nb run_n run vss vss sg13_lv_nmos w=0.5u l=0.13u

* ramp b reset, q or not run
* 4/4: as strong as the ramp a driver, with two nmos in series
xrb_pa rst_b qb vdd vdd sg13_lv_pmos w=4u l=0.13u
xrb_pb rst_b run vdd vdd sg13_lv_pmos w=4u l=0.13u
xrb_na rst_b qb rb_mid vss sg13_lv_nmos w=4u l=0.13u
xrb_nb rb_mid run vss vss sg13_lv_nmos w=4u l=0.13u

* clock buffer, gated by ready_b
* 1/0.5 on q as before, the series pair 1/1 keeps the pull-down as strong
* 6/3 output: drives a kit buf_8 input and its wire with sharp edges
xck1_p ck1 q vdd vdd sg13_lv_pmos w=1u l=0.13u
xck1_pr ck1 ready_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xck1_n ck1 q ck1_mid vss sg13_lv_nmos w=1u l=0.13u
xck1_nr ck1_mid ready_b vss vss sg13_lv_nmos w=1u l=0.13u
xck2_p clk ck1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xck2_n clk ck1 vss vss sg13_lv_nmos w=3u l=0.13u

* power-down
* pd acts as en low first. The analog blocks are switched off only once q is low with run
* clear, so both ramps are in reset and no clk pulse is cut short.
xpd_n pd_n pd vdd vss sg13g2_inv_1
xoff_raw off_raw pd rst_a run_n vdd vss sg13g2_nand3_1
xoff off off_raw vdd vss sg13g2_inv_2
xoff_nb off_n off vdd vss sg13g2_inv_2

* wake count
* After power-down the oscillator runs about 30 cycles with clk held low, about 360 ns at slow,
* while vrep settles from vdd; 16 cycles left the first period 24 % short at slow. A charge
* pump counts them: cpump is charged to vdd while q is high and shared into ccount while q is
* low, so ccount steps up by about 2 % of what is left each cycle and crosses the inverter's
* trip after ln 2 times the ratio of 47. Six kit flip-flops did the same and doubled the
* simulation time of every whole-IP bench. ccount is cleared while off and stays at vdd in
* normal running, where the pump moves no charge.
* 0.5/0.13 each: 15 fF to charge in a half period. The share switch is a transmission gate,
* since a PMOS alone stopped passing charge near its threshold at slow and the count ran past 43.
xpump cpump rst_a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xshare_p count q cpump vdd sg13_lv_pmos w=0.5u l=0.13u
xshare_n count rst_a cpump vss sg13_lv_nmos w=0.5u l=0.13u
xclear count off vss vss sg13_lv_nmos w=0.5u l=0.13u
* 3x3 and 22x22: 13.5 and 726 fF, so a count of about 33 before switch charge
xcpump cpump vss cap_cmim w=3u l=3u
xccount count vss cap_cmim w=22u l=22u

* ready flags
* ready_a follows ccount. ready_b is set while q is low once ready_a is set, but only with en
* high, so a count that ends with en low lets no clk pulse through. run_set cannot stand in
* for en here: it falls two gates after ready_a rises, and the overlap set ready_b. ready_b is
* cleared with ready_a, which also clears it at power-up.
xready_a_n ready_a_n count vdd vss sg13g2_inv_1
xready_a ready_a ready_a_n vdd vss sg13g2_inv_1
xset_b set_b_n ready_a rst_a en vdd vss sg13g2_nand3_1
xready_b ready_b set_b_n ready_b_n vdd vss sg13g2_nand2_1
xready_b_n ready_b_n ready_b ready_a vdd vss sg13g2_nand2_1

* wire loads
xw_q q vss cparasitic c=2f
xw_qb qb vss cparasitic c=2f
xw_rst_a rst_a vss cparasitic c=6f
xw_rst_b rst_b vss cparasitic c=6f
xw_run run vss cparasitic c=1f
xw_clk clk vss cparasitic c=8f
.ends
