Design notes
============

Each entry records a failure met during design, its cause and the fix. Every figure names the
run that made it, by its bench or command and its commit. Most come from CI runs (``.ci/run`` on
a clean clone, which runs ``signoff run`` on both configurations) and from ``signoff sim`` of
single benches. Others come from the sweeps, which are separate commands: the dip sweep
(benches/dip_sweep.tcl, ``make dips``), ``make temp-sweep``, ``make crossings`` and the
time-step study (``make steps``). Scratch copies of the benches and scratch decks were not kept,
and a figure from one says so, as does a figure whose run is not recorded at all.

The first design was simulated on the schematic. It was committed in cde8181, and f807380
changed only comments in it. From commit bf413f7 on, the whole-IP benches run with the core
extracted from its drawn layout. Commit e4a2abc added the power-down input pd. It changed the
latch's clock buffer and added power-down switches to every block but the core and a wake
count to the latch, and every figure of the whole IP moved a little with it. Commit 0d903d9
made the V-to-I resistor 27 short segments, which moved the figures at slow and fast and over
temperature. The current figures are those of the CI run of commit 3caf831, as in the
datasheet, "Sources of the figures". A figure from any other run is history and names its own
commit.

Replica loop around three inverters
-----------------------------------

Symptom
   With the replica closed from the third inverter through Rf and Cf, the replica_loop bench
   gave a phase margin of -68 deg at tt with a 0.28 us filter. This and the other figures of
   the three-stage loop below came from scratch copies of the bench before commit cde8181,
   which were not kept.

Cause
   The three-stage chain had a DC gain of 77 to 91 dB and its second pole between 3.7 and
   65 MHz across corners. A dominant filter pole at fp2/(6 A0) would need a time constant of
   0.1 to 9 ms, which no rppd and cap_cmim of sensible size can give. A pseudo-resistor of that
   size fails on gate leakage (up to 67 pA at fast, hot).

Fix
   The loop is closed from the first inverter's output (tap), as in the one-inverter bias
   generator of "Research on the Circuit Design of the LSI for an RFID Tag for Biomedical Signal
   Measurement", section 5.6.1. The replica keeps the whole osc_inv3, so it is drawn alike with
   the comparators. The second stage is skewed so that its trip point sits near the first
   stage's self-bias level. In the CI run of commit f807380 the offset bench gave a systematic
   offset of at most 0.87 mV. With the first stage resized and the core drawn, it gave 0.25,
   0.96 and 1.03 mV at tt, slow and fast in the CI run of commit 602b604, where the
   replica_loop bench gave 78.2 to 88.3 deg.

Start-up aid wired backwards
----------------------------

Symptom
   vrep settled no faster with the aid than without it.

Cause
   Gate and source of the two diode-connected devices across Rf were swapped.

Fix
   Rewired. vrep then came within 1 % of its final value 0.22 to 0.29 us after the supply
   reached 1.08 V. No bench prints that time, and the run that gave it is not recorded.

Comparator delay over budget
----------------------------

Symptom
   The comparator alone took 0.52 ns at tt and 0.80 ns at slow from the ramp crossing vrep to
   cmp falling through half supply, against 0.25 ns for the whole loop delay (delay bench with
   ``signoff sim`` on the schematic of commit cde8181).

Cause
   At a ramp slope of about 0.1 V/ns the first stage output moves with gm times the overdrive
   into about 12 fF, and the first stage must be large for matching and skewed with a wide
   PMOS. Sizes between N 2/1, P 16/0.5 and N 4/0.5, P 24/0.5 gave 0.53 to 0.38 ns at tt, and
   the faster ones tripped at 0.47 to 0.49 vdd and drew 100 to 127 uA in the replica. These
   sizings ran in scratch copies of the delay bench before commit cde8181, which were not kept.

Fix
   Not fixed in the first design. The specified skew (trip near 0.55 vdd) and the replica
   current budget were kept, and the fixed ramp capacitor was set from the measured delay. The
   drift row was met with 3.55 % at slow in the CI run of commit f807380. The first stage was
   resized in commit bf413f7 (see "Drift after the comparator was resized"). The stretch rows
   delay and drift_tight stay open in the pending list. In the CI run of commit 602b604 the osc
   bench gave a loop delay of 0.59, 0.95 and 0.42 ns at tt, slow and fast, against 0.32 ns.

Slow latch path
---------------

Symptom
   In the first latch, the latch, driver and release took 0.31 ns after cmp_a fell at tt (a
   scratch copy of the delay bench before commit cde8181, not kept).

Cause
   Ramp B's reset came through six gates: both latch nands, an inverter, a nand with the run
   bit and two buffers.

Fix
   Each reset driver hangs directly on one latch node (rst_a from q, rst_b a nand of qb and
   run), so each ramp is released two gates after its partner's crossing. The latch part fell to
   0.12 ns at tt (delay bench, tlatch_a_ns, with ``signoff sim`` on the schematic of commit
   cde8181).

Beta multiplier devices
-----------------------

Symptom
   Several failures while sizing osc_bias and osc_vtoi: the pass device's Vsg rose with width,
   pgate fell to 0.28 to 0.33 V at slow, xbias.xm1 lost saturation at fast (-30 mV), and the
   OTA load mirror cost 9 deg of phase margin. These figures, and those of the cause below, came
   from scratch sizing runs before commit cde8181, which were not kept.

Cause
   Single wide fingers suffer the kit's width effect on threshold. The slow PMOS threshold was
   0.58 to 0.63 V. xm1's drain voltage equals xm2's gate voltage, which drops at ff and 85 C.
   A 4/2 load mirror put about 200 fF on its pole.

Fix
   5 um fingers, a 160/2 pass device and mirrors, xm1 at L = 0.5 um with a width ratio of 2,
   and a 2/1 load mirror. pgate then sat at 0.55 V at slow (vtoi_dc bench with ``signoff sim``
   on the schematic of commit cde8181). The vtoi_loop bench gave 82.8 to 84.1 deg in the CI run
   of commit f807380 and, after later changes to the converter, 71.0 to 72.6 deg in the CI run
   of commit 7f8024b. With the power-down switches it gave 70.9 to 72.4 deg in the CI run of
   commit 602b604.

V-to-I loop slow to settle at power-up
--------------------------------------

Symptom
   At slow, x reached vref 1.1 us after the supply passed 1.08 V. The run is not recorded.

Cause
   The OTA tail cannot slew pgate, which carries about 6.7 pF of gate and rides up with the
   supply.

Fix
   A clamp (xvtoi.xst1, gate vref, source x) pulls pgate down while x is far below vref and sits
   at zero Vgs once settled. On the schematic of commit cde8181 x settled 0.32 us after the
   supply passed 1.08 V. That run is not recorded either. The bias_ramp bench prints this time
   (x_settle_us), but it has no row, so sign-off does not run it.

Bias start-up needed
--------------------

Symptom
   Without the start-up branch the beta multiplier stayed off at slow, with 0.5 mV across its
   resistor against 33 mV (a scratch run before commit cde8181, not kept).

Fix
   A start-up branch feeds the beta multiplier until the mirror has charged a 150 fF node
   (sense) to vdd. It fed rtop at first and feeds rbot since commit b395e48 (see "Bias held in
   a false state by its start-up"). The node is drained again whenever the mirror is off (see
   "Start-up re-arm"). The startup bench covers start-up from zero, and in the CI run of commit
   602b604 it gave bias_start 100.10, 100.04 and 100.12 % at tt, slow and fast.

Ramp start level measured wrongly
---------------------------------

Symptom
   The whole-IP bench that first read V0 gave 2.4 % of vrep at fast, where the core_ramp bench
   read 0.2 % (runs before commit cde8181, not kept).

Cause
   The start level was extrapolated from the ramp at 100 and 200 ps after release. The ramp
   capacitance varies with voltage (the comparator's gate capacitance), so the early slope is not
   the slope at the trip point.

Fix
   V0 is read in the core_ramp bench against a reference ramp released by an ideal bench
   switch, and the ramp_start row uses that figure. It read -0.24, -0.15 and -0.20 % at tt,
   slow and fast in the CI run of commit f807380, and 0.48, 0.58 and 0.54 % of Vtrip in the CI
   run of commit 7f8024b. In the CI run of commit 602b604 it read at most 0.58 %.

Short window at slow
--------------------

Symptom
   The drift bench at slow failed with 23 to 25 rising edges where 26 were needed.

Cause
   The first fixed ramp capacitor (11 x 11 um) put slow near 75 MHz, too slow for 25 periods in
   the 350 ns deck of the time. Both figures came from scratch runs before commit cde8181, which
   were not kept.

Fix
   The fixed capacitor was set to 8.6 x 8.6 um from the measured loop delay. In the CI run of
   commit f807380 slow landed at code 26, fast at code 5, and tt ran at 98.86 MHz at mid code,
   and the 350 ns window then held at least 26 edges above about 78 MHz. The fixed part grew to
   14.4 x 14.4 um with the drawn trim array (commit 4f52239), and the clock window was later cut
   to 8 periods after 6 (see "Sign-off over its 30-minute aim").

Noise analysis with a save list
-------------------------------

Symptom
   The jitter bench stopped with "no data saved for Noise analysis".

Cause
   The ``save`` list of the preceding transient also applied to ``.noise``.

Fix
   ``save all`` before the operating point and the noise runs.

Power-up with en low
--------------------

Symptom
   A review of the run bit found that the latch and the run bit have no defined state at
   power-up with en low, so one whole clk cycle could come out.

Cause
   Nothing resets q or run while the supply ramps.

Fix
   None needed for the rows, since no runt and no stuck state can follow. A start-up run with
   en tied low (the startup deck, 1.6 us, slow and tt, outside CI) on the schematic of commit
   cde8181 gave no clk edge at all, with clk at 3 mV (slow) and 69 mV (tt) at the end. The
   states q high or run high at power-up were not forced in that run, and it has not been run
   on a later design. The datasheet allows one whole cycle.

Lock-up after a supply dip
--------------------------

Symptom
   With the supply at 0.3 V for 1 us and ramped back in 1 us, clk never toggled again at tt,
   slow and fast, with en from the steady logic supply and, at tt and slow, with en from the
   dipping one (dip bench on commit 8567e5a, Supply dips). The bias, vrep and x recovered
   within about 1 us of the supply's return.

Cause
   At 0.3 V the mirrors still charge both ramps to the supply, and the reset switches have no
   gate drive. Both comparators trip, both latch inputs are low and q = qb = 1. rst_a = not q
   and rst_b = nand(qb, run) are then both low, so both ramps stay released as the supply
   returns, and both comparators stay tripped.

Fix
   A nor of cmp_a and cmp_b in osc_core (net stuck) drives an NMOS from each ramp to vss. Both
   comparators tripped never occurs in normal running. The first switch was 0.4/0.13. With the
   ramp at vrep it sank 73.8 uA against the mirror's 48.3 uA at slow, which leaves room for its
   mismatch (an operating point of the whole IP of commit 74558ad with a copy of the switch,
   not kept). The switch became 0.6/0.13 in commit 9be0330, after commit bf413f7 had raised
   the ramp current, and the current of the wider switch against the larger mirror has no
   recorded run. Once one comparator releases, the latch leaves its forbidden state and the
   normal resets take over.

   The nor is beside the loop, not in it, but its gates load cmp_a and cmp_b. With 0.3/0.13
   PMOS in the nor td grew by 3.5 ps at tt (a run before commit 74558ad, not kept), so the nor
   is built from 0.15/0.13 devices. With those, the osc bench on commits 8567e5a and 74558ad
   gave 2.4 ps more at tt and 3.6 ps more at slow (Design review, R1). In the CI run of commit
   602b604 the dip row read 0.003, 0.0009 and 0.009 % at tt, slow and fast.

Start-up re-arm
---------------

Symptom
   A review found that the start-up node sense had no discharge path, so a dip that stopped the
   beta multiplier with sense still charged would leave xst2 off and the bias dead. No dip tried
   showed it.

Cause
   In every dip tried the bias either kept running or sense fell with the supply. At 0.6 V (tt)
   and 0.5 V (slow) the bias kept 24 mV and 5 mV across its resistor, against 55 mV and 33 mV
   before the dip. At 0.3 V it stopped, but xst1 then conducts from sense back into the falling
   supply, so sense stayed within 0.09 V of a 0.3 V dip and fell to 0.26 to 0.31 V in a 100 ns
   dip to 0 V. xst2 then turned on as the supply came back, and the bias restarted at a supply of
   0.5 to 0.8 V. These figures come from a copy of the dip bench that also saved the bias nodes,
   run on the bias of commit 8567e5a and not kept.

Fix
   A 0.15/100 NMOS from sense to vss with its gate at vdd (xbias.xst3) drains sense whenever the
   mirror is off. On the bias of commit 74558ad it drew 0.21, 0.24 and 0.26 uA at slow, tt and
   fast, 7 to 16 % of the mirror current, and sense sat 9.5 mV under vdd at slow. Those
   operating points are not recorded. In a 1 us dip to 0.3 V at slow the same copy of the dip
   bench showed the bias stop (0.03 mV) and restart at a supply of about 0.8 V, as before. The
   startup bench passed at every corner in the sign-off run of commit 9be0330. The other dips
   were covered by the dip sweep (``make dips``) on commit 8dd2331 and earlier, before the
   0.5/1.4 cascode bias diode (Supply dips).

Ramp capacitance set by MOS devices
-----------------------------------

Symptom
   At tt and mid code the ramp capacitance at the crossing was 485 fF (jitter bench,
   capacitance_ff, on the schematic before commit bf413f7, in a run whose commit is not
   recorded), while the cap_cmim on a ramp was about 221 fF.

Cause
   The comparator's first stage (10 um² of thin-oxide gate, about 15 fF/um², with Miller gain
   at the crossing) added 181 fF, and the drain of the 160/2 mirror added 103 fF. Both were
   measured by removing each load from a scratch copy of the ramp (not kept).

Fix
   Three attempts, each measured with the ramp_cap bench in the runs for commit bf413f7. First,
   a smaller and faster first stage (N 2.8/0.8, P 14/0.25, 5.7 um²) cut the comparator's part
   to about 95 fF. Second, cascodes (35/0.3) between the mirrors and the ramps isolate the
   mirror drains. Third, the cap_cmim was raised with R lowered to 6.3 kohm, at the cost of
   supply current (459.2 uA at tt in the CI run of commit 602b604). The share reached 72 % on
   the first extracted core in those runs. In the CI run of commit 602b604 the ramp
   capacitance at the crossing at mid code was 719, 755 and 672 fF at tt, slow and fast, and
   the cap_cmim share was 74.7, 77.8 and 72.1 % (ramp_cap bench), about 540 fF at tt. Layout
   wiring on the ramp (about 53 fF in the core configuration's run of the CI run of commit
   7f8024b, and power-down left osc_core unchanged) and the comparator keep it below 75 %, and
   more cap_cmim would need more current than the 500 uA row allows. The stretch row
   cmim_share stays open.

Drift after the comparator was resized
--------------------------------------

Symptom
   Drift at slow (1.08 V, 85 C) was 3.55 % on the schematic, with a loop delay of 0.98 ns, in
   the CI run of commit f807380.

Cause
   The loop delay changed by about 0.3 ns between 1.08 V and 1.32 V at slow (a run that is not
   recorded), and the large, slow first stage dominated it.

Fix
   The first stage was sized from the measured mismatch instead of the 2 um² rule. A sweep of
   72 sizings (comparator alone at the real ramp, scratch decks not kept) gave the delay, input
   capacitance, trip ratio and a mismatch estimate from each device's threshold sensitivity
   and the kit's Pelgrom coefficients. N 2.8/0.8 with P 14/0.25 (ng 2) tripped at 0.525 vdd,
   was 28 % faster and had an estimated sigma of 1.72 mV. On the schematic with wire loads the
   faster comparator alone left slow drift at 3.56 % (a scratch run, not kept), because the
   mirror's channel-length modulation and the MOS part of the ramp capacitance moved with it.
   Together with the cascodes and the larger cap_cmim the drift fell to 2.74 % at slow, 2.39 %
   at tt and 2.18 % at fast (drift bench with ``signoff sim`` on the schematic, in the runs for
   commit bf413f7, before the drawn core went into the whole IP).

   These schematic figures are history. On the extracted core the drift was 3.10, 3.55 and
   2.84 % at tt, slow and fast in the CI run of commit 7f8024b, and 3.12, 3.56 and 2.87 % in
   that of commit 602b604. The worst of 20 mismatch samples a corner was 3.67, 3.82 and
   5.09 mV in the run of 7f8024b (offset bench, extracted core), and the core configuration's
   offset bench gave the same three figures on the core alone. In the run of 602b604 the worst
   sample was 5.09 mV, at fast, on the whole IP and on the core alone.

Drawn comparator slower than its schematic
------------------------------------------

Symptom
   The extracted comparator took 0.50 ns at tt against 0.36 ns on the schematic (delay bench,
   in the runs for commit bf413f7).

Cause
   The first stage's output (tap) carries 6 fF of wiring and the second stage's output 3 fF,
   mostly coupling to the source columns on vdd (extracted netlist, in the runs for commit
   bf413f7). The comparator is very sensitive there. The
   same loads added to the schematic slowed it by 100 ps at tt and 175 ps at slow (a scratch
   run, not kept). The first layout also put the two-finger pmos output on both outer
   diffusions.

Fix
   The output of an even-fingered device now takes the shared inner diffusion, which gave
   0.485 ns (delay bench, in the runs for commit bf413f7). The rest is left as drawn. In the CI
   run of commit 602b604 the extracted drift was 3.57 % at slow against 4 %, and the osc bench
   gave td 0.59 ns at tt.

Cascode bias that did not track the supply
------------------------------------------

Symptom
   With vcas from a pmos diode fed by the beta multiplier, the pass device's cascode was
   140 mV out of saturation at fast (scratch dc deck, not kept).

Cause
   The diode's current followed the beta multiplier, not the ramp current, and its vsg grew
   to 1.1 V at ff and 85 C in the same deck.

Fix
   vcas comes from a pmos diode fed by a 1/28 copy of the ramp current. Its length was then
   split between mirror and cascode headroom at code 31 and slow. 0.3/2.5 left xm8c at -27 mV
   and 0.3/1.4 gave 60 mV (headroom bench, in the runs for commit bf413f7). The diode was
   widened to 0.5/1.4 in commit 6e65117 (see "Cascodes out of saturation at the crossing"),
   and in the CI run of commit 602b604 the headroom bench gave 37.3 mV at the code-31 peak and
   51.0 mV at the crossing at slow.

Trim steps far from binary on the drawn core
--------------------------------------------

Symptom
   On the drawn core of commit bf413f7, code 28 to 29 moved the slow frequency by 0.4 % and 29
   to 30 by 2.4 %, and code 0 reached only 13 % below mid code at fast (trim bench on that
   commit).

Cause
   Each bit's bottom plates shared one metal4 bus, routed beside the other bits' buses. The
   buses coupled 18 to 52 fF to each other, so an open unit stayed tied to ground or to the
   other ramp.

Fix
   Every unit has its own switch under its plate and its own bottom node (commit b039203). The
   unit grew to 3 x 3 um and the fixed part to 14.4 x 14.4 um (commit 4f52239). In the
   extracted netlist of the new array each bottom node saw under 1.9 fF, at most 0.18 fF of it
   from another bit. The extraction that gave these figures, like the one that gave the bus
   coupling above, is not recorded by commit. In the CI run of commit 602b604 the trim bench
   put code 0 20.58 % below and code 31 32.73 % above mid code at tt.

Benches that broke on the drawn core
------------------------------------

Symptom
   core_ramp stopped with a time step too small, jitter stopped at its first time step, and
   headroom found no device.

Cause
   In core_ramp both ramps crossed vrep together, so both comparators tripped and the lock-up
   recovery fired against the bench's ideal current sources. In jitter an inductor closed the
   held comparator's loop at dc, which the extracted core did not survive. The drawn core's
   devices carry no schematic names, so the headroom bench could not read the replica's
   input stage.

Fix
   core_ramp closes its reference switch before ramp b reaches vrep. jitter closes the loop
   through 1 Gohm and holds the input with 1 mF. headroom leaves out the replica's input
   stage, which is saturated by construction because its gate and drain meet through Rf.

Bias held in a false state by its start-up
------------------------------------------

Symptom
   In a sweep of the osc bench over temperature at tt (``make temp-sweep`` on the drawn core
   with the start-up feeding rtop, a commit after c9504f1 that the history does not keep), the
   point at 1.2 V and 10 C read 99.39 MHz, 1.6 % under the line through its neighbours, and
   drew 7 uA more than at 27 C. The ramp slope was 2.4 % low, and node x sat 11.7 mV under
   vrep, because the V-to-I amplifier's tail had risen to 0.51 V. The trim bench's slow code 23
   at the crossing of ff transistors and wcs passives showed the same signature, 115 ps a
   period slower and 12 uA more (``make crossings`` on commit db5e89f).

Cause
   The bias had started in a second stable state, with nbias at 0.08 V. The start-up device
   xst2 fed rtop, which turned xm1 on hard, held rbot at 0.10 V and xm2 off, so pd stayed high
   and xst1 could not charge sense against the re-arm leak xst3. xst2 then stayed on, and its
   own current through the bias resistor held the state. Each bench starts from an operating
   point, and at some temperatures and corners the solver found this state. A bias block
   operating point from a nodeset in that state kept it at -40, 10 and 27 C at tt and at 27 C
   with ff transistors and wcs passives. The run is not recorded.

Fix
   xst2 feeds rbot instead (commit b395e48). Its current then turns xm2 on, pd falls and xst1
   charges sense, which turns the start-up off, so no state can hold xst2 on. From the same
   nodesets the bias block came to its one state (nbias 0.305, 0.288, 0.283 and 0.265 V at
   -40, 10, 27 and 85 C at tt, 0.243 V at ff with wcs), and it started from a supply ramp at
   tt, slow and fast as before. These bias block runs are not recorded either. In the CI run of
   commit 602b604 the startup bench passed at every corner.

Model without an operating point
--------------------------------

Symptom
   The model deck reported a singular matrix on the phase node with en low, gmin and source
   stepping failed, and ngspice fell back to a transient operating point.

Cause
   Newton's early steps pass through en high or a high phase, where the phase equation does
   not depend on the phase. analysis("static") reads false at the operating point with OpenVAF
   and ngspice, so it cannot tell the operating point apart.

Fix
   At time zero ($abstime) the phase is held at the cycle start. Operating points with en low
   and with en high now converge directly.

Model fast by the ramp partner's discharge
------------------------------------------

Symptom
   The first model bench read 104.9 MHz against 100.7 MHz on the transistors at tt. The
   model's ramp time was 4.20 ns against the IP's 4.39 ns from release to crossing, while td
   agreed. These runs were made before commit c7c1350 and are not kept, as are those behind
   the figures of the cause below.

Cause
   The block bench released each ramp with its partner long in reset. In the IP the partner
   discharges from about 0.70 V about 0.1 ns after the release, and the extracted ramps are
   coupled by 20.8 fF, so the ramp just released stays flat for about 0.2 ns (about 15 fC).
   Another 0.4 % came from the supply, because the IP's 457 uA through the harness's 10 ohm
   left its replica voltage and current 0.4 % below those of blocks fed at 1.2 V. A last
   0.4 % at fast came from loading each ramp with an off copy of the cascode, as core_ramp does,
   in place of the saturated device of the IP.

Fix
   The ramp times come from the core with the latch, so that each ramp is released as in the
   IP, and each ramp is loaded by a copy of the V-to-I cascode biased at its own gate voltage.
   The block benches then ran at the IP's mean supply, taken from the delay run. Agreement went
   from 4.1 % to 0.18, 0.23 and 0.30 % at tt, slow and fast (model bench in the CI run of
   commit 8dd2331). The delay run went later (see the next entry).

Model parameters read from the whole IP
---------------------------------------

Symptom
   The model bench read td, and the supply level and half period of its block runs, from a
   whole-IP run at code 16. td was the partner's release less the crossing in that run, so the
   IP's half period was its ramp time plus td by construction, and model_agreement tested only
   the ramp time.

Cause
   The whole-IP run was the one place where the delay was read at the real ramp slope, and the
   other figures were read from it as well.

Fix
   Every parameter now comes from block runs (tcl/blockmodel, shared with the trimlogic bench).
   td is the mean delay of both ramps from the crossing to the partner's release in the core and
   latch run at code 16, where the ramp has the slope of the IP at mid code. The supply level of
   the blocks is vdd less the harness's 10 ohm times their current, taken from the V-to-I sweep
   and from a free-running core and latch run at vdd, which also gives the half period for the
   schedules. The only whole-IP run left is the one the model is compared with. At tt the block
   td was 0.589 ns against 0.594 ns from the whole IP, and the blocks' supply level was
   1.1954 V, as in the whole IP (model bench at tt on commits bb17be0 and 382f5d2). The 5 ps
   follow from the slope at the crossing, 0.139 V/ns in the block run against 0.135 V/ns in the
   IP, with ramp times within 0.3 %. model_agreement read 0.15, 0.19 and 0.27 % at tt, slow and
   fast (model bench on 50d7a87 at slow and on 382f5d2 at tt and fast, the same bench),
   0.15, 0.22 and 0.19 % in the CI run of commit 7f8024b, and 0.14, 0.23 and 0.15 % in that of
   commit 602b604.

   The transient block decks run with a maximum step of 40 ps. On the core and latch deck at tt
   the code-15 td was 0.5915, 0.5921, 0.5926 and 0.5911 ns at 5, 10, 20 and 40 ps, and the ramp
   times stayed within 0.02 %, while the run took 155 s at 5 ps and 42 s at 40 ps (scratch copies
   of the model bench's deck on commit bb17be0).

Model slow at the high codes
----------------------------

Symptom
   The model was 1.4 % slow at code 31 (131.76 against 133.67 MHz) while it agreed within
   0.18 % at code 16 and 0.37 % at code 0 (model deck with the parameters of the model bench at
   tt on commit bb17be0, against the whole-IP runs of the model bench at tt on 382f5d2).

Cause
   The comparator is quicker on a steeper ramp. In the core and latch run at tt (model bench on
   commits bb17be0 and 382f5d2) the loop delay was 0.546 ns at code 31, where the ramp crossed
   the trip point at 0.196 V/ns, and 0.589 ns at code 16 at 0.139 V/ns. The model has one td,
   read at mid code, so every half period at code 31 carried 43 ps too much, 1.1 % of it.

Fix
   Each code's capacitance now holds its ramp time plus its own loop delay less td. The delay
   is nearly linear in the capacitance (at code 23 it lay within 2 ps of the line through codes
   31 and 15), so the bits still add. The model then agreed within 0.33, 0.15 and 0.17 % at codes
   0, 16 and 31 (model bench at tt on 382f5d2), and the CI run of commit 7f8024b gave the same.
   In the CI run of commit 602b604 it agreed within 0.31, 0.14 and 0.17 %.

Search longer than estimated
----------------------------

Symptom
   In the trimlogic bench done rose near 399 us, not after the 250 us first estimated. The run
   is not recorded by commit.

Cause
   osc_trim drops the reference window after each code change, so a search takes 13 reference
   periods after the first reference edge, and up to 14 (427 us) at other phases of the
   reference.

Fix
   The bench stops at a fixed 420 us, with the first reference edge 1 us after the release.
   The stop holds for that phase only, which the bench's deck fixes.

Reset that never fired in the search testbench
----------------------------------------------

Symptom
   In tests/search_tb.sv the first case's reset check read trim and done as x.

Cause
   rst_n was declared with the value 0, which gives no falling edge in simulation, so the
   edge-triggered asynchronous reset never fired.

Fix
   The testbench starts rst_n at x, so the assertion is an x-to-0 edge. The d_cosim deck drives
   a real falling edge on rst_n after time zero for the same reason.

Co-simulation time spent in the kernel
--------------------------------------

Symptom
   The trimlogic runs spent about as much system time as user time.

Cause
   The Icarus side of d_cosim hands control to ngspice and back on every time step through
   thread hand-offs (1.19 M futex calls in a 40 us run of 98 000 steps, a run whose commit is
   not recorded).

Fix
   None. The step is held at 20 points a period of the fastest code, and the three cases run
   two at a time. The bench took 136 s in the CI run of commit 7f8024b and 144 s in that of
   commit ee13296 (``make times``).

Co-simulation that lost its logic in a clone
--------------------------------------------

Symptom
   In a CI run before this fix, on a commit that the history does not keep, the trimlogic bench
   had not finished after 30 minutes. The slow case's log read "osc_trim_cosim.vvp: Unable to
   open input file" under a lowercased path, and the fast case warned of 3/0 and 6/0
   co-simulator port counts and ran on.

Cause
   ngspice lowercases the .model line, so the absolute path of the compiled logic in sim_args
   broke in a folder with capitals (the clone's temporary folder). The bench then waited for
   every case before it reported the failure, and the fast case, with no logic, did not end.

Fix
   The deck names the compiled logic by its bare, lowercase name, and ngspice runs in the run
   folder. A port-count warning is an error, and a failed case stops the others. The bench
   passed from a clone in a folder with capitals (failures = 0, 70 s, ``signoff sim`` of the
   trimlogic bench on a commit that the history does not keep). In the CI run of commit
   602b604, from a clean clone, it passed with no failures.

Slow-corner runs at the time-out
--------------------------------

Symptom
   The CI run of commit 8dd2331 ended SIGNOFF FAIL with four runs that had not finished after
   the 30-minute default: trim at slow and fast, and startup and dip at slow. The machine also
   carried the crossing, temperature and dip sweeps, up to six simulations beside the CI's own.

Cause
   These runs were close to the limit even with a moderate load. Run again on the same commit
   with four to seven simulations on the 8 cores, trim took 1213 s at slow and 1391 s at fast,
   startup 1486 s at slow and the slow dips 1515 to 1523 s each (``signoff sim`` and
   benches/dip_sweep.tcl).

Fix
   trim, startup and dip got 45 minutes a run in signoff/osc.toml, and the design was
   unchanged. Shortening the slow-corner runs was left open at first. The time steps and
   windows of "Sign-off over its 30-minute aim" shortened them, and the 45-minute limits went.

Trim bench as the longest run
-----------------------------

Symptom
   The trim bench was the costliest bench in CI. It ran eight to nine whole-IP transients one
   after another at each corner (1213 s at slow, 1391 s at fast, see the entry above).

Cause
   The successive-approximation search spent five runs before it checked the two neighbours
   of its result, and codes 0, 16 and 31 ran at every corner although the span rows are
   judged at tt only.

Fix
   The period is close to linear in the code, because it goes as the ramp capacitance plus a
   fixed delay. The bench interpolates the period between two measured codes to predict the
   code nearest 100 MHz, runs that code and both neighbours, and moves one code at a time
   while a neighbour is nearer. At tt the span codes 0, 16 and 31 serve as the two points,
   and elsewhere codes 16 and 24 do. Runs that do not depend on each other go up to three at
   once, each ngspice on one thread, and a failed run fails the bench. The bench prints the
   landing code, error_pct, the step to the code below and above (step_down_pct,
   step_up_pct), every simulated frequency, and the span only at tt.

   Note that ``signoff sim --corner slow`` holds every row of the bench to that corner, so it
   reports span_low and span_high as not measured and exits non-zero there. Sign-off judges
   them at tt alone.

   Every corner landed on the code of the earlier search (``signoff sim`` on commit 06b0880,
   wall time with seven to ten simulations on the 8 cores):

   ======  ====  =========  ==============  ====  =========
   corner  code  error_pct  step down, up   runs  wall time
   ======  ====  =========  ==============  ====  =========
   tt      16    0.717 %    1.53 %, 1.66 %  5     539 s
   slow    25    0.058 %    1.98 %, 2.03 %  4     519 s
   fast    3     0.570 %    1.29 %, 1.33 %  5     614 s
   ======  ====  =========  ==============  ====  =========

   After the cascode bias change of commit 6e65117 the search landed at codes 15, 25 and 2
   (0.70, 0.18 and 0.59 %) in the CI run of commit 7f8024b, where the bench's three runs took
   964 s in all (``make times``). With power-down it landed at codes 16, 25 and 3 again
   (0.76, 0.08 and 0.64 %, steps of 1.53 and 1.66 %, 1.98 and 2.03 %, 1.30 and 1.33 %) in the
   CI run of commit 602b604. The three runs took 984 s in the CI run of commit ee13296.

Sign-off over its 30-minute aim
-------------------------------

Symptom
   CI on a clean clone of commit 20d245a passed in 52 min 19 s on 8 cores with 305 CPU
   minutes, against an aim of 30 minutes. A machine with 2 cores would have needed over
   150 minutes.

Cause
   Every whole-IP transient ran with a 10 ps maximum step (20 ps for startup, dip and
   headroom), chosen by habit, and at 10 ps the step binds almost everywhere. The clock
   figures read 20 periods after 5, so the osc, drift and trim decks ran 350 to 450 ns. The
   trim search took eight to nine whole-IP runs a corner, the model bench ran a whole-IP
   delay run beside its comparison, the offset bench swept 200 mV in 20 uV steps in each of
   its 126 runs, and the startup bench ran to 4 us.

Fix
   A time-step study (``make steps``, Time-step study, runs on commits b4385f0 to 37cc897,
   whose benches and decks are the same) ran each whole-IP bench at tt and slow with a 5 ps
   step as the reference and with 20, 30 and 40 ps, and the osc cases also with 10 and 15 ps.
   The error is not monotonic in the step, so each candidate is judged on its own. The delay,
   ramp_cap, headroom, jitter and enable benches held every bound at every candidate, and the
   startup bench at 30 and 40 ps. The dip bench held at 40 ps, while at 30 ps its frequencies
   before and after the dip moved by 0.027 % at slow (its row, their difference, stayed within
   0.001 points). The drift bench held only at 20 ps (at 30 ps its slow point moved by
   0.026 %, at 40 ps its tt point by 0.021 %). In the five osc cases first run (codes 0, 16
   and 31 at tt, 16 and 25 at slow) 10 and 40 ps held, while 15, 20 and 30 ps each moved code
   31 at tt or a slow code by 0.020 to 0.031 %. Three more osc cases, slow code 24 and fast
   codes 3 and 16, showed that 40 ps does not hold beyond the first five. Fast code 16 moved by
   0.044 % and code 3 by 0.035 %. From 15 ps up the step error of the clock frequency is of
   the size of the bound with either sign, so the osc, trim and model benches keep 10 ps, the
   only step that held in all eight. The startup, dip and enable benches run at 40 ps, the
   drift bench at 20 ps, and delay, ramp_cap, headroom and jitter at 40 ps. The dip and
   startup benches were not run at fast in the study, where 40 ps moved the osc bench's
   frequency. The dip row compares two frequencies of one run, whose step errors largely
   cancel. Each deck takes its step from ``.param tmax``, and the trim and model benches from
   ``oscmeas::whole_step``.

   The clock figures read 8 periods after 6. In the five osc references of the study (codes
   0, 16 and 31 at tt, 16 and 25 at slow) that window read within 0.006 % of 20 periods after
   5, and the drift within 0.002 points, while 10 periods after 8 moved code 31 by 0.018 %
   because the clock still settles slowly after 8 periods. The osc and drift decks stop at
   230 ns, the trim decks at 230 ns, or 270 ns below code 12, where slow runs down to 65 MHz,
   and the supply current is averaged over the same 8 periods. The startup bench stops at
   3.3 us, because at slow the supply reaches 1.08 V only at 1 us and its last 20 periods must
   follow the 3 periods at 3 us. Cut there, startup runs at tt at 5 and 30 ps and at slow at 30
   ps, made before commit 7d643f6 and not kept, gave error_pct within 0.002 points and
   bias_pct within 0.001 points of their 4 us figures.

   The offset bench finds each trip point with a 1 mV sweep and then 10 uV steps within 2 mV
   of it, which took a run from 22 to 4 s. The 20 mismatch samples at tt read the same to
   1 uV before and after the change (worst 3.666 mV, ``signoff sim signoff/core.toml offset``
   on the core of commit bb17be0). The trim search and the model bench are in "Trim bench as
   the longest run" and "Model parameters read from the whole IP".

   The drift bench keeps its 1.2 V, 27 C reference in each of its four runs a corner. signoff
   runs each supply and temperature point in a folder of its own, so the four cannot share
   one reference run, and the reference is cut to the same 230 ns as the point.

   The CI run of commit b4385f0, with the windows above and startup, dip and enable still at
   30 ps, passed in 30 min 24 s and 140 CPU minutes, while two 5 ps study runs at nice 19
   shared the machine. The dip run at slow ended last. It started 10 minutes in, because
   signoff started the runs in the order of the rows and the dip row came after the locked
   rows and the enable row, and it took 14 minutes. The planted faults took a further
   4.6 minutes after the rows, set by the model bench at tt, which ran its whole-IP runs at
   codes 16, 0 and 31 one after another. The dip row now comes first among the own rows, and
   the model bench runs those codes at once, up to three ngspice on one thread each, through
   the runner that the trim bench uses (oscmeas::run_decks). A signoff sim of the model bench
   at tt then took 111 s in place of 287 s, with the same figures to the last printed digit
   (commit c12c56d).

   The CI run of commit 05d3b4c, with startup, dip and enable at 40 ps, passed in 26 min 17 s
   and 148.6 CPU minutes with nothing else running (README, "Simulation time"). Its dip run at
   slow started 8.6 minutes in and took 14.4 minutes, no quicker than at 30 ps in the run
   before, and its faults took 2 minutes. Its benches took 6 % more time than those of b4385f0
   while simulating less, so the CPU time of the same work varied by that much between runs.
   The CI run of commit 04d372b, which changed only how the deck runner reports a failure, gave
   the same figures and took 26 min 56 s and 151.6 CPU minutes, 1.6 minutes over the
   150-minute aim. In that run what was left was mostly the startup and dip benches (about 60
   of the 150 minutes), whose rows fix their simulated time, and the drift bench's four supply
   and temperature points a corner, which the locked row runs one to a folder, each with its
   own reference.

   The CI run of commit 6e65117, after the cascode bias change, took 28 min 12 s and 160.5 CPU
   minutes. Its offset bench, whose circuit did not change, took 12 % longer than in the run
   before, so the CPU time of the same work moved by that much between runs. The CI run of
   commit 7f8024b, which changed only documents after 6e65117, gave the same figures in 29 min
   25 s and 165.9 CPU minutes. There the startup and dip benches took 3933 of the 9501 bench
   seconds (``make times``). The 150-minute aim was missed in the runs of 04d372b, 6e65117 and
   7f8024b by 1.6 to 15.9 minutes while the time of the same work grew from run to run, and
   the 30-minute aim was met with 35 s to spare.

   The CI run of commit ee13296, whose circuit is that of 602b604, took 36 min 11 s and
   218.7 CPU minutes of user time with power-down and the wake, pd and pd_pulse benches, so
   both aims were missed. Its jitter bench failed (see "Operating point lost with the
   charge-pump count"). The startup and dip benches took 5334 of the 12321 bench seconds, and
   the wake, pd_pulse and pd benches 696 s (``make times``).

Cascodes out of saturation at the crossing
------------------------------------------

Symptom
   The saturation row, read at ramp A's peak at code 31, missed at three low-supply crossings
   in xvtoi.xm8c: -133 mV at ff, 85 C, bcs, -81 mV at ss, 27 C, bcs and -9 mV at ff, 27 C, wcs
   (``make crossings`` on commit 0fd4a14, Crossings of the corners). The ramp's part after its
   crossing does not set the period, so the headroom bench now also reads every margin at the
   crossing, 0.6 to 0.9 ns before the peak. At the crossing the same runs read -59 mV in
   xvtoi.xm7c and -58 mV in xvtoi.xm8c at ff, 85 C, bcs, -11 mV in xvtoi.xcb_ns at ss, 27 C,
   bcs, and +65 mV at ff, 27 C, wcs (headroom bench at those crossings on commit baa46f5). At
   slow, 1.08 V and -40 C, where the row binds, it read 57 mV at the peak and 106 mV at the
   crossing (``signoff sim`` on baa46f5).

Cause
   At the crossing the drains of the resistor branch's cascode xm7c and of ramp A's cascode
   xm8c both sit at vrep, so the two are in the same state. At ff and 85 C, vcas from the
   0.3/1.4 diode xcb left the mirror devices xm7 and xm8 about 160 mV above their saturation
   voltage while the cascodes lacked 59 mV. The ramp current equals Vrep/R at the crossing, but
   earlier in the ramp xm8c has more drain voltage than xm7c, so the current along the ramp
   depended on the cascodes' output resistance. The drift point at fast, 85 C and 1.08 V is
   this crossing, and it gave the largest drift at fast (3.06 % in the CI runs of commits
   05d3b4c and 04d372b). How much of that the cascodes caused was not measured. At ss, 27 C,
   bcs only the cascode bias sink xcb_ns was in triode, and the mirrors and cascodes were
   saturated at the crossing.

Fix
   xcb sets vcas, and with it the split of vdd - vrep between mirror and cascode. Its width
   was swept with the headroom bench at slow and at the low-supply crossings (on commit 5ec4502
   with only xcb's width changed, least margin in mV at the code-31 peak and at the crossing):

   =====  ===========  ================  ================  ================
   xcb W  slow         ff, 85 C, bcs     ss, 27 C, bcs     ff, 27 C, wcs
   =====  ===========  ================  ================  ================
   0.3    57, 106      -133, -59         -81, -11          -9, 65
   0.45   49, 62       -77, 15           -28, 65           51, 71
   0.5    36, 50       -63, 33           -14, 70           47, 56
   0.55   25, 38       -49, 49           -1, 56            35, 44
   0.6    16, 29       -36, 49           11, 44            24, 33
   0.9    -21, -12     -18, -7           -22, -8           -19, -13
   =====  ===========  ================  ================  ================

   At 0.5 um every device was saturated at the crossing at every crossing, with 33 mV least at
   ff, 85 C, bcs, and the binding row kept 36 mV at slow. At the 1.32 V crossings the same
   sweep gave least margins of 74 mV or more at the peak and 82 mV or more at the crossing.
   The peak still misses at ff, 85 C, bcs and at ss, 27 C, bcs, after the crossing, so those
   two stay in the pending list. At fast, 85 C, 1.08 V the drift fell from 3.06 to 2.84 %,
   since the ramp current no longer leans on the cascodes' output resistance, and at tt the
   mid-code frequency moved from 100.72 to 100.84 MHz (``signoff sim`` of the osc and drift
   benches on the tree committed as 6e65117). The CI runs of commits 6e65117 and 7f8024b gave
   the same, with the trim search landing at codes 15, 25 and 2 (0.70, 0.18 and 0.59 %) in
   place of 16, 25 and 3, and with 36.2 mV at the peak and 49.6 mV at the crossing at slow.
   On a working tree just before commit e4a2abc, with the cascode bias diode's power-down
   switch, the headroom bench read -65, -17 and +48 mV at the peak and +32, +72 and +57 mV at
   the crossing at ff, 85 C, bcs, ss, 27 C, bcs and ff, 27 C, wcs (all 1.08 V). None of the
   low-supply crossings was run on commit 602b604, whose CI run gave 37.3 mV at the peak and
   51.0 mV at the crossing at slow.

   The bias_start figure at slow moved from 100.07 % in the CI run of commit 04d372b to 98.95 %
   in that of 6e65117. The bench samples the beta multiplier's resistor voltage at one
   instant, on which the running clock leaves a ripple of about +-0.8 % (32.79 to 33.33 mV
   around 2 us against 33.14 mV at the end), so the sample moves with the clock's phase when
   the frequency moves. The run that gave the ripple figures is not recorded.

Runner error named by whichever deck ended first
------------------------------------------------

Symptom
   The tcltest case trim-2, which makes every trim deck fail, passed in the CI run of commit
   05d3b4c and failed in the next ``make test``, naming code 31's log in place of code 0's.

Cause
   oscmeas::run_decks, which runs the trim and model benches' decks at once, kept the error of
   the deck that ended first, so with several failed decks the message depended on timing.

Fix
   The runner keeps every deck's failure and raises that of the first failed deck in the order
   given. tests/runs.test runs a quick and a slow failing deck in both orders. Three runs of
   ``make test`` on commit 04d372b then passed all 317 cases, and so did the CI run of commit
   7f8024b.

Headroom bench passing on nothing read
--------------------------------------

Symptom
   The headroom bench started its least margin at 10 V, so an empty device list, or reads
   that all failed, printed 10000 mV and passed the saturation row.

Cause
   A failed ``meas`` leaves its vector as it was, and the loop kept only reads below the
   running least.

Fix
   Every read starts at -1 V, and the least margin starts at -1 V until a device is listed,
   so a failed read or an empty list prints -1000 mV and fails the row. tests/headroom.test
   runs the bench at slow with one device name garbled and expects a failure that names it.

Power-down without a change to the core
---------------------------------------

Symptom
   Power-down must stop the replica, whose first inverter draws its crossing current while
   its input sits at vrep. A series switch in the replica's inverter would have to appear in
   both comparators too, which changes the drawn and extracted core and the matching that
   the offset rows rest on.

Cause
   The replica's input is its own pin, rep_in, which osc_top used to join to vrep.

Fix
   osc_vtoi now joins vref to rep_in through a transmission gate and pulls rep_in low in
   power-down, so the replica inverter is static and its loop charges vrep to vdd through the
   416 kohm filter, with no current once charged. osc_core and its layout are unchanged. The
   other paths are cut as follows: the bias mirror gate is pulled to vdd and nbias to vss, the
   start-up branch xst2 gets a series switch and its sense node is discharged so that the
   start-up is armed at every wake, pgate is pulled to vdd, vcas is pulled to vss with the
   cascode bias diode's source switched open, and the V-to-I start-up clamp xst1 gets a series
   switch (without it 69 uA flowed at tt, the planted fault start_clamp_unswitched). osc_latch
   raises off only once q is low with the run bit clear, so both ramps are in reset and no clk
   pulse is cut short. The plan held pgate at its level and stopped the branches with vcas. A
   held level does not survive a long power-down, whose state is the operating point with pd
   high, so pgate is pulled to vdd and xst1 pulls it down at wake, since vref then starts at
   vdd.

Wake with the cascodes held off
-------------------------------

Symptom
   The first wake bench at tt (``signoff sim`` on a working tree before commit e4a2abc, with a
   single 1.1 us deck) released clk after 16 cycles with periods of 4.1 ns that
   grew to 9.9 ns over 150 ns. x rose to 1.09 V while vref was at 0.66 V.

Cause
   vcas was pulled to vdd in power-down. At wake it came down on the cascode bias branch's few
   uA, so the cascodes stayed off, x stayed near ground and xst1 kept pulling pgate down, to
   0.6 V against 0.73 V settled. When the cascodes turned on, x overshot and the OTA slewed
   pgate back on its tail current.

Fix
   vcas is pulled to vss in power-down with the diode's source switched open, so the cascodes
   are fully on at wake and x follows pgate at once. A scratch copy of the run with this fix
   gave a first period 0.5 % short at tt.

Wake count and vrep settling at slow
------------------------------------

Symptom
   With a wake count of 16 cycles, the first period after a long power-down was 23.6 % short
   at slow (9.21 against 12.05 ns), and the periods came within 2 % of the settled one only
   about 100 ns later (wake bench with ``signoff sim`` on a working tree before commit
   e4a2abc). A tail current three times larger in the V-to-I OTA still left the
   first period 4.3 % short, and pulling vrep to vss in power-down left the clock without a
   single edge in the 750 ns run, because the OTA then slews pgate all the way down from vdd
   (scratch copies of that run, not kept).

Cause
   vrep starts at vdd after a long power-down and settles through the replica loop, 5 % high
   200 ns after the wake and 1 % high after 300 ns at slow. The ramp current follows vrep
   while the comparator trip point is set by its devices, so a high vrep shortens the period
   by the same share. Vrep cancels between threshold and current only when both are settled.

Fix
   The count is about 30 cycles, so clk is released once vrep is within about 0.5 % at slow.
   The wake time stays well inside 1 us. Holding vrep through a long power-down would need a
   switch in the replica's filter inside osc_core, which was not drawn.

Wake count that doubled the simulation time
-------------------------------------------

Symptom
   The osc bench at tt took 190 CPU seconds with a ripple count of six kit flip-flops in the
   latch against 103 s with the flip-flops taken out (scratch copies of the bench's run
   folder, run side by side). Every whole-IP bench carries the latch.

Cause
   Each sg13g2_dfrbp_1 holds 34 transistors, so the six added 204 PSP devices to an IP of
   about 300, and ngspice evaluates them at every step even while the count is held reset.

Fix
   A charge pump counts the cycles with four transistors, two cap_cmim and two inverters:
   a 13.5 fF capacitor is charged to vdd in each high phase of q and shared into a 726 fF one
   in each low phase, and the larger crosses the inverter's trip after about 30 cycles. The
   osc bench at tt then took 96 s. The count is not exact, since it rests on the inverter's
   trip and the capacitor ratio, which the wake bench covers at every corner. The first pump
   shared its charge through a PMOS alone, which stops conducting once the small capacitor
   falls to about its threshold. At slow the count had reached only 0.41 V after 43 cycles
   and clk never started in the run (scratch copy of the wake run at slow, with the count's
   nodes saved), so the share switch is now a transmission gate.

Operating point lost with the charge-pump count
-----------------------------------------------

Symptom
   The jitter bench failed in the CI run of commit ee13296: its noise analysis takes an
   operating point without the harness's initial conditions, and gmin and source stepping
   both failed, where the bench had run in 58 s before.

Cause
   The count capacitor has no DC path while the clock is stopped, and with the count low the
   run bit is forced set, so the stopped IP has no DC solution in that state. A weak PMOS
   keeper on the count, gated by ready, made the operating point fail as well (scratch copy of
   the jitter run).

Fix
   The harness sets the same state as .nodeset, which an operating point without initial
   conditions also uses, and the keeper was left out. The jitter bench then gave 9.76 ps again
   in 73 CPU seconds (``signoff sim`` of the jitter bench on commit 602b604). Without a keeper
   the count rests on the share switch's leakage while en is low; a count that leaked below the
   inverter's trip would run the clock, with clk held low, for about 30 cycles before it stops
   again. Leakage over a long stop was not simulated.


Drift at the slow corner's trimmed code
---------------------------------------

Symptom
   The drift row was run at mid code only. Once the trim bench held its landed code at the
   row's four supply and temperature points (commit d0ced36), the slow corner's code 25 moved
   by 4.008 % at 1.08 V and 85 C, against at most 4 %. tt at code 16 moved by 3.12 % and fast
   at code 3 by 2.52 % (trim bench with ``signoff sim`` on d0ced36). Mid code drifts less at
   slow (3.57 % in the CI run of commit 602b604) because its half period is about 6 ns at
   83 MHz, where a landed code runs 5 ns at 100 MHz.

   Read 8 periods after 6, as the search reads its codes, the same slow runs gave 3.999 %.
   Copies of the reference and the 1.08 V, 85 C deck run to 450 ns read 4.0063 % after 8
   periods and 4.0077, 4.0076 and 4.0073 % after 10, 12 and 20, because the reference still
   slows by about 0.01 % over its first 10 periods. The held code is read 8 periods after 10.

Cause
   At slow and code 25 the delay bench gave a loop delay of 0.92 ns at 1.08 V and 0.72 ns at
   1.2 V at 27 C, and 0.91 ns at 1.08 V and 85 C (``signoff sim`` on 5d0435a, whose circuit is
   that of d0ced36). The delay grows at low supply, by about 3.3 points of the 5 ns half
   period, but not with temperature. The drift bench at nine supply and temperature points on
   the same code and commit put the rest on the resistor. At 1.2 V the frequency moved by
   +1.31 % at -40 C and -1.14 % at 85 C, and the 48.5 um rppd bar, at +170 ppm/K, moved R by
   -0.92 and +1.08 % there, about 0.8 and 0.9 points of frequency. At 1.08 V and 85 C both
   terms lower the frequency.

Fix
   The V-to-I resistor is 27 rppd segments of 2 x 1.535 um in series. The two heads of each
   segment, at -950 ppm/K in the kit's model, make 15 % of its resistance and cancel the
   body's +170 ppm/K, so R stays within 0.14 % of its 27 C value from -40 to 85 C, and it
   keeps 6.30 kohm at 27 C (a dc run of the string and of the bar with typical resistors, not
   kept). The head resistance has no process corner in the kit, so R is 1.6 % lower than the
   bar's with wcs resistors and 1.3 % higher with bcs ones, which moves the slow and fast
   corners toward mid code. The cancellation rests on the kit's head coefficient, which the
   silicon may not follow.

   In the CI run of commit 3caf831 the codes found (15, 24 and 4) drifted by 2.27, 3.32 and
   1.66 % at tt, slow and fast, the worst now at 1.08 V and -40 C, and mid code by 2.30, 2.98
   and 1.92 %. What is left is the loop delay's change with supply, and the stretch row
   drift_tight stays open. The slow corner now lands at code 24 and the fast one at code 4.
   The tt sweep over temperature (``make temp-sweep`` on 3caf831) moved by under 0.03 % from
   -40 to 85 C at 1.08 V, 0.5 % at 1.2 V and 0.75 % at 1.32 V.

   With this resistor the jitter bench lost its noise operating point again, as did strings of
   14 segments 1 um wide, 7 of 0.5 um and 16, 8 and 2 longer ones of 2 um (scratch copies of
   the operating point, not kept): gmin and source stepping failed on the stopped IP, which only source stepping had
   solved with the bar. The running IP in that deck only gives the ramp slope and time, so the
   bench now takes its supply to zero before the noise operating point, which then converges
   by gmin stepping. On the bar's circuit the bench read 9.76 ps as before, in 58 s against
   91 s (``signoff sim`` at tt on the circuit of 5d0435a with the new deck), and in the CI run
   of 3caf831 it read 9.76 ps.

   The planted fault on the V-to-I resistor now ends the string at segment 21. Ended at segment
   20, the model bench's ramp-start run stopped with a time step too small at the bench's
   release switch, and gave no figure (``signoff sim`` of the model bench at tt with each
   patch); at segments 19 and 21 it gave 132.3 and 121.3 MHz.
