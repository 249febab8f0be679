Design notes
============

Each entry records a failure met during design, its cause and the fix. Every figure is from a
schematic simulation with ``signoff sim``. Where a bench is named, the figure is that bench's at
the design now in cells/. Figures of a rejected configuration (the three-stage replica loop, the
first latch, the first fixed capacitor, the 80/1 mirrors) came from scratch copies of the benches,
which are not kept.

Replica loop around three inverters
-----------------------------------

Symptom
   With the replica closed from the third inverter through Rf and Cf, the replica_loop bench
   gave a phase margin of -68 deg at tt with a 0.28 us filter.

Cause
   The three-stage chain has a DC gain of 77 to 91 dB and its second pole between 3.7 and
   65 MHz across corners. A dominant filter pole at fp2/(6 A0) would need a time constant of
   0.1 to 9 ms, which no rppd and cap_cmim of sensible size can give. A pseudo-resistor of that
   size fails on gate leakage (up to 67 pA at fast, hot).

Fix
   The loop is closed from the first inverter's output (tap), as in the one-inverter bias
   generator of "Research on the Circuit Design of the LSI for an RFID Tag for Biomedical Signal
   Measurement", section 5.6.1. The replica keeps the whole osc_inv3, so it is drawn alike with
   the comparators. The second stage is skewed so that its trip point sits near the first
   stage's self-bias level, which keeps the systematic offset under 0.9 mV (offset bench).

Start-up aid wired backwards
----------------------------

Symptom
   vrep settled no faster with the aid than without it.

Cause
   Gate and source of the two diode-connected devices across Rf were swapped.

Fix
   Rewired. vrep is within 1 % 0.22 to 0.29 us after the supply reaches 1.08 V.

Comparator delay over budget
----------------------------

Symptom
   The comparator alone takes 0.52 ns at tt and 0.80 ns at slow from the ramp crossing vrep
   to cmp falling through half supply (delay bench), against 0.25 ns for the whole loop delay.

Cause
   At the ramp slope of 0.1 V/ns the first stage output moves with gm times the overdrive into
   about 12 fF, and the first stage must be large for matching and skewed with a wide PMOS.
   Sizes between N 2/1, P 16/0.5 and N 4/0.5, P 24/0.5 gave 0.53 to 0.38 ns at tt. The faster
   ones trip at 0.47 to 0.49 vdd and draw 100 to 127 uA in the replica.

Fix
   Not fixed. The specified skew (trip near 0.55 vdd) and the replica current budget were kept,
   and the fixed ramp capacitor was set from the measured delay. The drift row is met with
   3.55 % at slow, which leaves little margin for extraction. The stretch rows delay and
   drift_tight stay open in signoff/pending.

Slow latch path
---------------

Symptom
   The latch, driver and release took 0.31 ns after cmp_a fell (delay bench, tt).

Cause
   Ramp B's reset came through six gates: both latch nands, an inverter, a nand with the run
   bit and two buffers.

Fix
   Each reset driver hangs directly on one latch node (rst_a from q, rst_b a nand of qb and
   run), so each ramp is released two gates after its partner's crossing. The latch part fell to
   0.12 ns at tt.

Beta multiplier devices
-----------------------

Symptom
   Several failures while sizing osc_bias and osc_vtoi: the pass device's Vsg rose with width,
   pgate fell to 0.28 to 0.33 V at slow, xbias.xm1 lost saturation at fast (-30 mV), and the
   OTA load mirror cost 9 deg of phase margin.

Cause
   Single wide fingers suffer the kit's width effect on threshold. The slow PMOS threshold is
   0.58 to 0.63 V. xm1's drain voltage equals xm2's gate voltage, which drops at ff and 85 C.
   A 4/2 load mirror puts about 200 fF on its pole.

Fix
   5 um fingers, a 160/2 pass device and mirrors (pgate 0.55 V at slow), xm1 at L = 0.5 um with a
   width ratio of 2, and a 2/1 load mirror. The vtoi_loop bench gives 83 to 84 deg.

V-to-I loop slow to settle at power-up
--------------------------------------

Symptom
   At slow, x reached vref 1.1 us after the supply passed 1.08 V.

Cause
   The OTA tail cannot slew pgate, which carries about 6.7 pF of gate and rides up with the
   supply.

Fix
   A clamp (xvtoi.xst1, gate vref, source x) pulls pgate down while x is far below vref and sits
   at zero Vgs once settled. x now settles 0.32 us after the supply passes 1.08 V.

Bias start-up needed
--------------------

Symptom
   Without the start-up branch the beta multiplier stayed off at slow (0.5 mV across its
   resistor against 33 mV).

Fix
   A start-up branch feeds rtop until the mirror has charged a 150 fF node to vdd. The node
   is drained again whenever the mirror is off (see "Start-up re-arm"). Start-up from zero is
   covered by the startup bench.

Ramp start level measured wrongly
---------------------------------

Symptom
   The whole-IP bench read V0 as 2.4 % of vrep at fast, where the core_ramp bench reads 0.2 %.

Cause
   The start level was extrapolated from the ramp at 100 and 200 ps after release. The ramp
   capacitance varies with voltage (the comparator's gate capacitance), so the early slope is not
   the slope at the trip point.

Fix
   V0 is read in the core_ramp bench against a reference ramp released by an ideal bench switch,
   and the ramp_start row uses that figure.

Short window at slow
--------------------

Symptom
   The drift bench at slow failed with 23 to 25 rising edges where 26 are needed.

Cause
   The first fixed ramp capacitor (11 x 11 um) put slow near 75 MHz, too slow for 25 periods in
   350 ns.

Fix
   The fixed capacitor was set to 8.6 x 8.6 um from the measured loop delay (slow lands near
   code 26, fast near code 5, tt at 98.9 MHz). The window now holds at least 26 edges above about
   78 MHz.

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
   en tied low (the startup deck, 1.6 us, slow and tt, outside CI) gave no clk edge at all, with
   clk at 3 mV (slow) and 69 mV (tt) at the end. The states q high or run high at power-up were
   not forced in that run. The datasheet allows one whole cycle.

Lock-up after a supply dip
--------------------------

Symptom
   With the supply at 0.3 V for 1 us and ramped back in 1 us, clk never toggled again at tt,
   slow and fast, with en from the steady logic supply and, at tt and slow, with en from the
   dipping one (dip bench on commit 8567e5a, doc/dips.rst). The bias, vrep and x recovered within about 1 us of the
   supply's return.

Cause
   At 0.3 V the mirrors still charge both ramps to the supply, and the reset switches have no
   gate drive. Both comparators trip, both latch inputs are low and q = qb = 1. rst_a = not q
   and rst_b = nand(qb, run) are then both low, so both ramps stay released as the supply
   returns, and both comparators stay tripped.

Fix
   A nor of cmp_a and cmp_b in osc_core (net stuck) drives a 0.4/0.13 NMOS from each ramp to
   vss. Both comparators tripped never occurs in normal running. With the ramp at vrep the switch
   sinks 73.8 uA against the mirror's 48.3 uA at slow (an operating point of the whole IP with a
   copy of the switch), which leaves room for its mismatch. Once one comparator releases, the
   latch leaves its forbidden state and the normal resets take over. The nor is beside the loop,
   not in it, but its gates load cmp_a and cmp_b. With 0.3/0.13 PMOS in the nor td grew by 3.5 ps
   at tt, so the nor is built from 0.15/0.13 devices. The figures with the fix are in the review
   table (doc/design_review.rst, R1).

Start-up re-arm
---------------

Symptom
   A review found that the start-up node sense had no discharge path, so a dip that stopped the
   beta multiplier with sense still charged would leave xst2 off and the bias dead. No dip tried
   here showed it.

Cause
   In every dip tried the bias either kept running or sense fell with the supply. At 0.6 V (tt)
   and 0.5 V (slow) the bias kept 24 mV and 5 mV across its resistor, against 55 mV and 33 mV
   before the dip. At 0.3 V it stopped, but xst1 then conducts from sense back into the falling
   supply, so sense stayed within 0.09 V of a 0.3 V dip and fell to 0.26 to 0.31 V in a 100 ns
   dip to 0 V. xst2 then turned on as the supply came back, and the bias restarted at a supply of
   0.5 to 0.8 V. These figures come from a copy of the dip bench that also saves the bias nodes,
   run on the bias of commit 8567e5a.

Fix
   A 0.15/100 NMOS from sense to vss with its gate at vdd (xbias.xst3) drains sense whenever the
   mirror is off. It draws 0.21, 0.24 and 0.26 uA at slow, tt and fast, 7 to 16 % of the mirror
   current, and sense sits 9.5 mV under vdd at slow. The startup bench still passes at every
   corner. In a 1 us dip to 0.3 V at slow the bias stopped (0.03 mV) and restarted at a supply of
   about 0.8 V, as before, and the sweep in doc/dips.rst covers the other dips.
