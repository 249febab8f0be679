Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and
who worked concrete cases through it. A second reading of the plan found three more cases, and
the two changes that design work made to the plan (the replica loop and the run bit) were
reviewed again in the same way. The landed schematic was then reviewed once more, and rows R1
and R6 come from that reading. The table keeps every finding with the test or run of this
project that covers it. Figures are from schematic runs with ``signoff sim``.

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
     - replica_loop bench, every corner (85 to 89 deg); startup bench
   * - 2
     - Trim at its limit at both ends: slow lands at code 0.1 and fast at 31.3.
     - serious
     - Unit x = R·Cu of 72 ps at tt, higher code gives higher frequency, fixed capacitor set
       from the measured loop delay.
     - trim bench, every corner (codes 17, 26 and 5); osc bench at tt (98.9 MHz)
   * - 3
     - Drift over 4 %: rppd 1.1 % plus a ±25 % change of a 0.4 ns delay at the supply and
       temperature crossings.
     - serious
     - The delay was measured before the capacitor was chosen. It is 0.63 ns at tt, above the
       budget, but the measured drift is 2.6 to 3.6 %.
     - drift bench at the four crossings of every corner; delay bench at every corner
   * - 4
     - The ramp does not start from vss: 62 uA through the reset switch gives 16 mV.
     - serious
     - 5/0.13 reset switches, where I·Ron and the injected charge nearly cancel.
     - core_ramp bench, every corner (V0 within 0.24 % of vrep)
   * - 5
     - Enable cuts a runt clock pulse when en falls just after a rising edge.
     - serious
     - en acts only through the reset of ramp B (see entry 13 for the run bit).
     - enable bench, own row enable_pulse (48.4 % at tt)
   * - 6
     - The headroom bench measured a state that never occurs (both ramps held at Vrep).
     - serious
     - Operating points are read with ramp A at its peak from a transient in the same run,
       with ramp B in reset. Switches, comparators, logic and start-up devices are excluded.
     - headroom bench at slow (132.6 mV, set by xvtoi.xm5)
   * - 7
     - Benches too short to settle after a supply ramp.
     - serious
     - Every whole-IP bench but startup starts from the disabled operating point, raises en
       at 20 ns, skips five periods and measures twenty.
     - osc, drift and trim benches; the README gives the simulation rate
   * - 8
     - OTA output-side input device near triode at slow (pgate 0.40 V).
     - serious
     - Pass device and mirrors 160/2 with |Vov| under 0.1 V, pgate 0.55 V at slow.
     - headroom bench at slow; vtoi_dc bench
   * - 9
     - V-to-I loop opened at a node that is not low-impedance.
     - minor
     - Tian's two-injection method at the fb-x break, checked against a two-pole loop with a
       hand-computed margin (51.90 deg both ways).
     - vtoi_loop bench, every corner (83 to 84 deg)
   * - 10
     - Mismatch budget loose: 3 mV sigma against 10 mV over 120 draws.
     - minor
     - First stage W·L at least 2 um² per device, L at least 0.5 um.
     - offset_mismatch row, 20 samples at three corners (worst 3.65 mV)
   * - 11
     - Half-period table inconsistent with its own values.
     - minor
     - Budgets replaced by simulated figures.
     - none needed
   * - 12
     - Frequency, duty and drift are judged on the schematic, while the requirements bind them
       to the extracted core. 14 fF more per ramp moves 97.5 MHz to 94.7 MHz.
     - serious
     - Not built yet. Once the core is drawn the osc and drift benches must run with the
       extracted osc_core inside the whole IP, and those rows are held to that run.
     - listed in signoff/pending (extracted_rows)
   * - 13
     - Disabling near ramp B's crossing can cut cmp_b short and put a runt on clk.
     - serious
     - A run bit in osc_latch. en high sets it at once, en low clears it only while q is high,
       and rst_b is q or not run, so ramp B is never reset during its own phase.
     - enable bench: en falls in 10 ps steps over ±100 ps around cmp_b falling, and at twelve
       phases over two periods with a later re-enable
   * - 14
     - The trim logic has no stated clock period. The fastest untrimmed clock is about 8.2 ns
       with fast passives, slow devices and drift, so logic closed at 10 ns can miscount.
     - serious
     - Not built yet. The rule is written into the pending entry of the trim logic: constrain
       the flow to the fastest untrimmed clock that the search can meet (about 7.5 ns).
     - listed in signoff/pending (trim_logic)
   * - 15
     - The replica is not three inverters in unity feedback, as the block description says.
       Around three stages A0 is 77 to 91 dB and fp2 3.7 to 65 MHz, which needs a filter of
       0.1 to 9 ms.
     - minor
     - Kept, because no binding row depends on the loop's depth. The replica keeps the whole
       osc_inv3, the loop closes at its first stage, and the port note states the change.
     - offset bench (worst 3.65 mV of 10), replica_loop bench; doc/design_notes.rst
   * - 16
     - The replica_loop figures a0_db and fp2_mhz now describe the first-stage loop (32 to
       35 dB, 30 to 68 MHz), and its closed loop settles in about 40 ns, not 1.5 tau.
     - minor
     - The figures are labelled as those of the first-stage loop in the README.
     - replica_loop bench
   * - 17
     - At power-up with en low the run bit has no defined state. With q low and run high, one
       whole clk cycle comes out before clk stays low. With q high, one high pulse of at least a
       half period comes out.
     - minor
     - No runt and no stuck state. The datasheet states that at most one whole cycle can come
       out at power-up with en low.
     - a start-up run with en low at slow and tt, outside CI (doc/design_notes.rst)
   * - 18
     - With the run bit, en falling in a low phase no longer just extends it. The phase
       completes, one more high phase follows, and clk stops up to 1.5 periods after en falls.
     - minor
     - Documented in the datasheet and README.
     - enable bench coarse trials
   * - R1
     - A supply dip locks the oscillator up. At every corner, mid code, en high, a supply held
       at 0.3 V for 1 us and ramped back in 1 us charges both ramps to the supply. Both comparators
       trip, the NAND latch holds q = qb = 1, and rst_a = not q and rst_b = nand(qb, run) both
       release the ramps, so clk never toggles again.
     - serious
     - A nor of cmp_a and cmp_b discharges both ramps through 0.4/0.13 switches while both
       comparators are tripped, which never happens in normal running (stuck peaks at 2.5 to
       5.7 mV). It is not in series with the loop. Its gate load on the comparator outputs adds
       2.4 ps to td at tt (0.6315 to 0.6339 ns) and 3.6 ps at slow (0.9846 to 0.9882 ns), osc
       bench on commits 8567e5a and 74558ad.
     - own row supply_dip (dip bench) at every corner on that dip; 36 dips once outside CI and
       the runs without the fix in doc/dips.rst
   * - R6
     - The bias start-up may not re-arm after a dip. sense has no discharge path, so a dip
       that stops the beta multiplier while sense stays charged would leave xst2 off.
     - minor
     - Not shown. The bias kept running down to 0.5 V at slow, and where it stopped (0.3 V and
       0 V) sense fell with the supply and the bias restarted. A 0.15/100 NMOS from sense to
       vss with its gate at vdd (0.21 to 0.26 uA, 7 to 16 % of the mirror current) now drains
       sense whenever the mirror is off.
     - startup bench at every corner (startup and bias_start rows); dips to 0 V and 0.3 V in
       doc/dips.rst
