Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and
who worked concrete cases through it. A second reading of the plan found three more cases, and
the two changes that design work made to the plan (the replica loop and the run bit) were
reviewed again in the same way. The landed schematic was then reviewed once more, and rows R1
to R7 come from that reading. Rows R8 to R14 come from a review of the complete specification
with the core drawn, and rows P1 to P4 from a review of the plan for power-down. The table
keeps every finding with the test or run of this project that covers it. The failing cases of
rows 1 to 18 were worked on the plan and on schematic runs with ``signoff sim`` before the core
was drawn, and their last column names the run that covers them now. Figures of rows R1 to R7
name their run, and those on the extracted core that name none come from the sign-off run of
commit 9be0330, in which osc_core is extracted and the other blocks are schematics. Figures of
rows R8 to R14 and P1 to P4 name their run. Row D1 records a drift miss found after
power-down landed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 1
     - Replica loop margin: a filter pole at 400 kHz with A0 = 1000 and three inverter poles
       near 1 GHz leaves 45 deg at tt and 25 deg or less at slow.
     - serious
     - Only the first inverter is sized for matching. The three-stage loop proved impossible to
       compensate on chip (entry 15), so the loop is closed around the first inverter with a
       416 kohm, 4.1 pF filter and a diode start-up aid.
     - replica_loop bench, every corner (78.2 to 88.3 deg); startup bench (bias_start 100.08 to
       100.11 %), both in the CI run of 3caf831
   * - 2
     - Trim at its limit at both ends: slow lands at code 0.1 and fast at 31.3.
     - serious
     - Unit x = R·Cu of 72 ps at tt, higher code gives higher frequency, fixed capacitor set
       from the measured loop delay.
     - trim bench, every corner (codes 15, 24 and 4); osc bench at tt (100.79 MHz), both in the CI
       run of 3caf831
   * - 3
     - Drift over 4 %: rppd 1.1 % plus a ±25 % change of a 0.4 ns delay at the supply and
       temperature crossings.
     - serious
     - The delay was measured before the capacitor was chosen. It was 0.63 ns at tt on the
       schematic, above the budget, but the measured drift was 2.6 to 3.6 %.
     - drift bench at the four supply and temperature points of every corner (worst 2.98 % at slow),
       the trim bench's code held at the same points (worst 3.32 % at slow), and the osc bench's
       loop delay td_ns at every corner (0.59, 0.95 and 0.42 ns at tt, slow and fast), in the CI
       run of 3caf831. The delay bench has no row, so CI does not run it. td
       at the crossings of process and passives was read only as the osc bench's td_ns in
       Crossings of the corners (``make crossings`` on 0fd4a14, before the cascode bias change),
       not on the current design
   * - 4
     - The ramp does not start from vss: 62 uA through the reset switch gives 16 mV.
     - serious
     - 5/0.13 reset switches, where I·Ron and the injected charge nearly cancel.
     - core_ramp bench, every corner (V0 at most 0.58 % of Vtrip in the CI run of 3caf831)
   * - 5
     - Enable cuts a runt clock pulse when en falls just after a rising edge.
     - serious
     - en acts only through the reset of ramp B (see entry 13 for the run bit).
     - enable bench, own row enable_pulse (48.5 to 49.2 % in the CI run of 3caf831)
   * - 6
     - The headroom bench measured a state that never occurs (both ramps held at Vrep).
     - serious
     - Operating points are read with ramp A at its peak from a transient in the same run,
       with ramp B in reset. Switches, comparators, logic and start-up devices are excluded.
     - headroom bench at slow (37.5 mV at the code-31 peak in the CI run of 3caf831; in that of
       6e65117 the least margin, 36.2 mV, was set by xvtoi.xm8)
   * - 7
     - Benches too short to settle after a supply ramp.
     - serious
     - Every whole-IP bench but startup starts from the disabled operating point, raises en
       at 20 ns, skips five periods and measures twenty. The window was later cut to eight
       periods after six (Design notes, "Sign-off over its 30-minute aim").
     - osc, drift and trim benches in the CI run of 3caf831; README, "Simulation time", gives the
       simulation rate
   * - 8
     - OTA output-side input device near triode at slow (pgate 0.40 V).
     - serious
     - Pass device and mirrors 160/2 with \|Vov\| under 0.1 V, pgate 0.55 V at slow.
     - headroom bench at slow in the CI run of 3caf831; the vtoi_dc bench has no row, so sign-off
       does not run it, and it was last run in ``make crossings`` on 0fd4a14, not on the current
       design
   * - 9
     - V-to-I loop opened at a node that is not low-impedance.
     - minor
     - Tian's two-injection method at the fb-x break, checked against a two-pole loop with a
       hand-computed margin (51.90 deg both ways).
     - vtoi_loop bench, every corner (70.8 to 72.5 deg in the CI run of 3caf831)
   * - 10
     - Mismatch budget loose: 3 mV sigma against 10 mV over 120 draws.
     - minor
     - First stage W·L at least 2 um² per device, L at least 0.5 um.
     - offset_mismatch row, 20 samples at each of three corners (worst 5.09 mV, at fast, in the CI
       run of 3caf831)
   * - 11
     - Half-period table inconsistent with its own values.
     - minor
     - Budgets replaced by simulated figures.
     - none needed, since the osc bench's frequency and td_ns replaced the table (CI run of
       3caf831)
   * - 12
     - Frequency, duty and drift are judged on the schematic, while the requirements bind them
       to the extracted core. 14 fF more per ramp moves 97.5 MHz to 94.7 MHz.
     - serious
     - The core is drawn (layout/osc_core.tcl), and osc_core's layout key in signoff/osc.toml
       puts the extracted core into every whole-IP bench. A missing layout fails the run.
     - every whole-IP row in signoff/osc.toml; signoff/core.toml for DRC, LVS and the core alone
       (DRC 0, LVS matched), both in the CI run of 3caf831
   * - 13
     - Disabling near ramp B's crossing can cut cmp_b short and put a runt on clk.
     - serious
     - A run bit in osc_latch. en high sets it at once, en low clears it only while q is high,
       and rst_b is q or not run, so ramp B is never reset during its own phase.
     - enable bench in the CI run of 3caf831: en falls in 10 ps steps over ±100 ps around cmp_b
       falling, and at twelve phases over two periods with a later re-enable
   * - 14
     - The trim logic has no stated clock period. The fastest untrimmed clock is about 8.2 ns
       with fast passives, slow devices and drift, so logic closed at 10 ns can miscount.
     - serious
     - The flow constrains clk to 7.5 ns, the fastest untrimmed clock that the search can
       meet, at its slow and fast corners with a 5 % derate.
     - flow bench (flow_setup 2.95 ns, flow_hold 0.12 ns, flow_route 0 in the CI run of
       3caf831); Trim-search logic, "Implementation"
   * - 15
     - The replica is not three inverters in unity feedback, as the block description says.
       Around three stages A0 is 77 to 91 dB and fp2 3.7 to 65 MHz, which needs a filter of
       0.1 to 9 ms.
     - minor
     - Kept, because no binding row depends on the loop's depth. The replica keeps the whole
       osc_inv3, the loop closes at its first stage, and the port note states the change.
     - offset bench (worst 5.09 mV of 60) and replica_loop bench in the CI run of 3caf831;
       Design notes, "Replica loop around three inverters"
   * - 16
     - The replica_loop figures a0_db and fp2_mhz now describe the first-stage loop (32 to
       35 dB, 30 to 68 MHz), and its closed loop settles in about 40 ns, not 1.5 tau.
     - minor
     - The bench reads both on the forward path from rep_in to the first inverter's output
       (rep_tap), so they are those of the first-stage loop.
     - replica_loop bench at every corner (a0_db 29.4 to 31.9 dB, fp2_mhz 89 to 204 MHz in the
       CI run of 3caf831)
   * - 17
     - At power-up with en low the run bit has no defined state. With q low and run high, one
       whole clk cycle comes out before clk stays low. With q high, one high pulse of at least a
       half period comes out.
     - minor
     - No runt and no stuck state. The datasheet states that at most one whole cycle can come
       out at power-up with en low.
     - a start-up run with en low at slow and tt, outside CI, on the schematic of commit cde8181
       (Design notes, "Power-up with en low"), not run on the current design
   * - 18
     - With the run bit, en falling in a low phase no longer just extends it. The phase
       completes, one more high phase follows, and clk stops up to 1.5 periods after en falls.
     - minor
     - Documented in the datasheet and README.
     - enable bench coarse trials, in the CI run of 3caf831
   * - R1
     - A supply dip locks the oscillator up. At every corner, mid code, en high, a supply held
       at 0.3 V for 1 us and ramped back in 1 us charges both ramps to the supply. Both comparators
       trip, the NAND latch holds q = qb = 1, and rst_a = not q and rst_b = nand(qb, run) both
       release the ramps, so clk never toggles again.
     - serious
     - A nor of cmp_a and cmp_b discharges both ramps through small switches (0.6/0.13 since
       the ramp current rose) while both comparators are tripped, which never happens in normal
       running (stuck peaks at 2.5 to 5.7 mV). It is not in series with the loop. Its gate load
       on the comparator outputs adds 2.4 ps to td at tt (0.6315 to 0.6339 ns) and 3.6 ps at
       slow (0.9846 to 0.9882 ns), osc bench on commits 8567e5a and 74558ad. On the extracted
       core the dip bench read 0.003 to 0.008 % (sign-off run of commit 9be0330).
     - own row supply_dip (dip bench) at every corner on that dip (0.0038 to 0.0084 % in the CI run
       of 3caf831); the 36 dips of Supply dips and the runs without the fix were made on commit
       8dd2331 and earlier, before the cascode bias change and power-down, and were not run on
       the current design
   * - R2
     - Half the ramp capacitance is MOS. At tt and mid code the ramp's capacitance at the
       crossing was 485 fF against about 221 fF of cap_cmim. The comparator's first stage
       (10 um² of gate, with Miller gain) added 181 fF and the 160/2 mirror drain 103 fF, so the
       frequency followed MOS capacitance.
     - serious
     - The first stage was cut to 5.7 um² (N 2.8/0.8, P 14/0.25), cascodes isolate the mirror
       drains, and the cap_cmim grew with R lowered to 6.3 kohm. In the CI run of 3caf831 the
       ramp capacitance at the crossing at mid code was 719, 755 and 672 fF at tt, slow and
       fast, about 540 fF of it cap_cmim at tt, and the cap_cmim share was 74.7, 77.9 and
       72.1 %. 75 % would need more cap_cmim and current than the 500 uA row leaves, because the
       comparator and the drawn wiring (about 53 fF a ramp in the core configuration's run of
       the CI run of 7f8024b) stay. Three attempts are recorded in Design notes, "Ramp
       capacitance set by MOS devices".
     - stretch row cmim_share (ramp_cap bench) at every corner, missed at tt and fast in the CI
       run of 3caf831 and open in the pending list
   * - R3
     - Drift leaves no room for extraction. At slow, 1.08 V, 85 C the schematic drift was 3.55 %
       against 4 %, with a loop delay of 0.98 ns that changes by about 0.3 ns over the supply.
     - serious
     - The first stage is sized from the measured mismatch instead of the 2 um² rule. With the
       cascodes and the larger cap_cmim the schematic drift fell to 2.74 % at slow, 2.39 % at tt
       and 2.18 % at fast (drift bench, schematic with wire loads, before drawing). The drawn
       comparator is slower (0.485 against 0.357 ns at tt). The extracted drift was 3.59 % at
       slow, 3.20 % at tt and 3.05 % at fast in the sign-off run of commit 9be0330, and 3.12 % at
       tt, 3.57 % at slow and 2.87 % at fast in the CI run of 602b604. With the segmented V-to-I
       resistor it was 2.30, 2.98 and 1.92 % in the CI run of 3caf831. The worst of 60 mismatch
       samples in that run was 5.09 mV on the extracted core, against the row's 10 mV.
     - drift row on the extracted core at every corner; offset_mismatch and core_offset_mismatch,
       all in the CI run of 3caf831
   * - R4
     - The trim range falls short at its low end: code 0 was 18.5 % below mid code at tt.
     - minor
     - The unit is sized from the slow corner. x = R·Cu is about 80 ps at tt (3 x 3 um units),
       which puts code 0 20.6 % below mid code at tt, while slow still lands within 1 %
       (steps of 2.0 % there). The drawn array first coupled its bottom-plate buses, which made
       the steps far from binary. Every unit now has its own switch under its plate.
     - own rows span_low and span_high (trim bench, tt, 20.58 and 32.73 %), trim_landing at every
       corner (codes 15, 24 and 4, at most 0.76 % off), in the CI run of 3caf831
   * - R5
     - The planned model fault would not be caught: a fixed capacitor 20 % small moves the
       frequency by only about 5 %, and a fit of C(code) between codes 0 and 31 hides a switch slip.
     - serious
     - The model bench takes C bit by bit at the code in use (codes 31, 30, 29, 27, 23 and 15),
       never from a fit. The planted slip ends the V-to-I resistor string five segments early,
       which moves the model to 121.3 MHz at tt (model bench with the patch, ``signoff sim`` on
       the circuit of 0d903d9).
     - [[fault]] tests/faults/vtoi_resistor_short.patch, caught by model_freq_typ in the CI run of
       3caf831
   * - R6
     - The bias start-up may not re-arm after a dip. sense has no discharge path, so a dip
       that stops the beta multiplier while sense stays charged would leave xst2 off.
     - minor
     - Not shown. The bias kept running down to 0.5 V at slow, and where it stopped (0.3 V and
       0 V) sense fell with the supply and the bias restarted. A 0.15/100 NMOS from sense to
       vss with its gate at vdd (0.21 to 0.26 uA, 7 to 16 % of the mirror current) now drains
       sense whenever the mirror is off. With that leak, a start-up that fed rtop could hold the
       bias in a false state, so xst2 now feeds rbot (Design notes, "Bias held in a false state
       by its start-up").
     - startup bench at every corner (startup and bias_start rows, bias_start 100.08 to 100.11 %
       in the CI run of 3caf831); the dips to 0 V, 0.3 V and 0.6 V in Supply dips (8dd2331) and
       Crossings of the corners (0fd4a14) were made before the cascode bias change and
       power-down, and were not run on the current design
   * - R7
     - CI time underestimated: the plan's benches sum to 39 simulated us at 0.4 to 0.6 us a CPU
       minute, before extraction, the dip bench, the model and the flow.
     - minor
     - Benches start from the operating point, the dip bench is near 4.5 us, and the README keeps
       the CI wall time and the longest benches.
     - README, "Simulation time"; the CI run of ee13296, on the circuit of 602b604, took 36 min
       11 s and 218.7 CPU minutes, over both the 30-minute and the 150 CPU-minute aims
   * - R8
     - The model's loop delay came from the run it was compared with. td was read from a
       whole-IP run at code 16, so the IP's half period was its ramp time plus td by
       construction and model_agreement tested only the ramp time. It agreed within 0.18 % at
       code 16 and missed by 1.4 % at code 31, where td was not read.
     - serious
     - Every model parameter comes from block runs (tcl/blockmodel). td is read in the core and
       latch run at code 16, and each code's capacitance carries the delay change of its own
       ramp slope, which caused the code-31 error (Design notes, "Model slow at the high
       codes"). The model bench keeps one whole-IP run a corner, at code 16, and at tt also
       codes 0 and 31.
     - model_agreement at every corner (0.16, 0.22 and 0.14 % at tt, slow and fast);
       agree_code0_pct and agree_code31_pct printed at tt (0.33 and 0.16 %), in the CI run of
       3caf831
   * - R9
     - The trim-logic bench read committed model parameters, so it would pass on stale
       parameters after a circuit change.
     - serious
     - trimlogic makes the typical corner's block runs itself through the model bench's
       procedure and runs the RTL around the model with that set. Its other cases are the same
       set with the model's resistor r scaled by 0.81 and 1.21, so the search must land near
       codes 3 and 25. model/params is the datasheet's generated record and no bench reads it.
     - trim_logic at tt (failures 0 in the CI run of 3caf831)
   * - R10
     - Two fault patches: the resistor patch said the resistor was drawn, and the search patch
       added a per-step decision that no slip would produce.
     - minor
     - The resistor patch says that the schematic is netlisted with the short resistor. The
       search patch is replaced by the count compared with the target the wrong way round
       (tests/faults/sar_compare_reversed.patch).
     - [[fault]] entries caught by model_freq_typ and trim_logic in the CI run of 3caf831; the
       logic tests of tests/logic.test in the same run
   * - R11
     - The headroom bench could not fail when it read nothing. Its least margin started at
       10 V, so an empty device list or reads that all failed printed 10000 mV and passed.
     - serious
     - A failed read leaves its margin at -1 V and an empty list leaves the least margin
       there, so either prints -1000 mV and fails the saturation row.
     - tests/headroom.test runs the bench at slow with one device name garbled and expects a
       failure that names that device; it passed in the CI run of 3caf831
   * - R12
     - Mismatch ran at tt alone, with typical resistors and capacitors in every sample.
     - minor
     - The locked rows offset_mismatch and core_offset_mismatch run their 20 samples at tt,
       slow and fast. The offset bench finds each trip point with a 1 mV sweep and then 10 uV
       steps within 2 mV of it, which keeps the 126 runs cheap.
     - offset_mismatch and core_offset_mismatch at every corner in the CI run of 3caf831 (worst
       5.09 mV, at fast, on the whole IP and on the core alone)
   * - R13
     - The documents disagreed with each other, and some figures named no run: the worst
       mismatch sample, the extracted drift, the phase margins, the ramp's cap_cmim and the
       flow figures differed between the design notes, the README, the datasheet and this
       table, and coverage cells named runs from before the core was drawn.
     - serious
     - The datasheet's section "Sources of the figures" gives every figure group with the run
       and commit that made it, and the README's results point to it. Every figure in the
       design notes names its commit in the past tense, and every coverage cell here names a
       run on the current design or says what was not run. The ramp_start miss at ss, 27 C,
       bcs, 1.08 V is in the pending list.
     - the documents themselves, read against one another for the CI run of 3caf831; no test
       compares them
   * - P1
     - pd in a high phase would leave ramp A part-charged and its comparator drawing 10 to
       45 uA, with clk stuck high, if the ramp current stopped at once.
     - serious
     - pd acts as en low first. osc_latch raises off only once q is low with the run bit
       clear, so both ramps are in reset when the bias, the V-to-I converter and the replica
       stop.
     - own row pd_pulse at every corner (49.23, 48.70 and 49.12 % in the CI run of 3caf831): pd
       raised at eight times 1.6 ns apart, each case must end with clk low, and the largest
       supply current 25 to 30 ns after the last entry is printed (end_current_ua, 6.36 uA at
       tt, which includes the replica filter charging towards vdd)
   * - P2
     - The V-to-I start-up clamp xst1 would conduct in power-down, with pgate pulled high and
       vref at vdd, from the pgate pull-up into the resistor.
     - serious
     - xst1 has a series switch, open in power-down. Without it the supply current with pd
       high is about 69 uA at tt.
     - own row pd_current at tt (0.0243 uA in the CI run of 3caf831), printed at every corner by
       the wake bench; [[fault]] tests/faults/start_clamp_unswitched.patch, caught by
       pd_current in the same run
   * - P3
     - The wake budget left out the slew of pgate after a long power-down and the bias
       start-up's sense node after a short one.
     - serious
     - pd discharges the start-up's sense node, so the start-up is armed at every wake. The
       plan's held pgate does not survive a long power-down, so pgate is pulled to vdd and
       xst1 pulls it down at wake, with vcas held low so that the cascodes are on at once. The
       wake count of about 30 cycles covers the settling of vrep from vdd, which sets the first
       periods (Design notes, "Wake count and vrep settling at slow").
     - own rows wake_time and wake_error at every corner after a long and a 100 ns power-down
       (wake_time 350.9, 491.0 and 279.8 ns and wake_error 0.025, 0.377 and 0.039 % at tt,
       slow and fast in the CI run of 3caf831)
   * - P4
     - The ready count could not advance while en was low, and ready's state at the benches'
       operating point was undefined.
     - medium
     - The run bit is held set while ready_a is low, whatever en is, and ready_b lets clk
       through only with en high, so a count that ends with en low gives no clk pulse and the
       first rising edge follows en by a half period. The harness sets the count done at the
       operating point with pd low.
     - wake bench at tt, a wake with en low and en raised at 500 ns (early_edges 0, first edge
       54.4 % of a period after en, in the CI run of 3caf831); the enable bench at
       every corner with the count done; a wake with en low was not run at slow or fast
   * - R14
     - The crossing headroom was read at the ramp's peak, where three low-supply crossings
       miss, although the part of the ramp after its crossing does not set the period.
     - serious
     - The headroom bench also reads every margin at the crossing and prints it for
       information. At the crossing the cascodes of the resistor branch and of ramp A lacked
       59 mV at ff, 85 C, bcs, 1.08 V. The cascode bias diode xcb went from 0.3 to 0.5 um,
       which saturates every device at the crossing at every crossing; the peak, after the
       crossing, still misses at two crossings and stays in the pending list (Design notes,
       "Cascodes out of saturation at the crossing").
     - saturation at slow in the CI run of 3caf831 (37.5 mV at the peak, 51.1 mV at the
       crossing); tests/headroom.test checks that a failed read leaves the crossing margin at
       -1000 mV. CI does not run the three low-supply crossings (ff, 85 C, bcs; ss, 27 C, bcs
       and ff, 27 C, wcs, all at 1.08 V). The headroom bench read -59, -11 and +65 mV there at
       the crossing on commit baa46f5 and +33, +70 and +56 mV on 6e65117. On a working tree
       just before commit e4a2abc, with the cascode bias diode's power-down switch, it read
       -65, -17 and +48 mV at the peak and +32, +72 and +57 mV at the crossing. None of these
       runs was made on the current design
   * - D1
     - Only mid code was held over supply and temperature. Slow's trimmed code 25 drifted
       4.008 % at 1.08 V, 85 C.
     - medium
     - V-to-I resistor as 27 short rppd segments, whose heads cancel the body's temperature
       coefficient.
     - drift_trimmed, every corner, CI run of 3caf831
