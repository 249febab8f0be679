Trim-search logic
=================

osc_trim (rtl/osc_trim.sv) finds the trim code that brings the oscillator nearest to 100 MHz
against a 32.768 kHz crystal reference. It is clocked by the oscillator's own clk, counts clk
cycles over one reference period and sets the five trim bits by successive approximation, MSB
first. It then measures both neighbours of the result and keeps the code whose count is nearest
the target.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - The oscillator's clk.
   * - rst_n
     - input
     - Asserted low asynchronously, released through a two-stage synchroniser in the clk domain.
   * - ref_clk
     - input
     - 32.768 kHz reference, asynchronous to clk, taken through two flip-flops and a rising-edge
       detect.
   * - trim[4:0]
     - output
     - Code to trim4..trim0. A higher code gives a higher frequency.
   * - done
     - output
     - High once the search has ended and trim holds the chosen code.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Parameter
     - Default
     - Meaning
   * - CLK_HZ
     - 100 000 000
     - Target clk frequency.
   * - REF_HZ
     - 32 768
     - Reference frequency.
   * - WINDOW
     - 1
     - Reference periods in one count window.
   * - TARGET
     - 3052
     - Target count, WINDOW x CLK_HZ / REF_HZ rounded.

Search
------

From reset on, trim is 16 and done is 0. The window in progress at the release is dropped, and
the first count starts on the next reference edge. At the end of each window the count is
compared with TARGET. The trial bit is kept when the count is at or below the target and cleared
when it is above. The next trial bit is then set, so the codes tried from mid code are 16, then
8 or 24, and so on. After bit 0 the search measures the code below its result and then the code
above it, each clamped to 0 and 31. The result's own count is the one taken when its last kept
bit was tried, and a result of 0, with no bit kept, is measured as its own lower neighbour. The
nearest of the three counts wins. A tie keeps the result, or the lower neighbour against the
upper one.

A code change disturbs the reference period in which it happens, so the window that follows each
change is dropped and the count runs over the next full one. A search therefore takes seven
counted windows, six dropped ones and the part period before the first edge, at most 14
reference periods (427 us). The counter saturates at 8191, above the 5200 cycles that a
170 MHz clock gives in one period, so a fast corner cannot wrap it. After done the counter
stops.

One period resolves one count in 3052 (0.033 %), a twentieth of half a trim step, so a longer
window would only lengthen the search.

Implementation
--------------

flow/config.mk takes the RTL through the kit's stock OpenROAD flow (platform ihp-sg13g2) in
build/flow, and benches/flow.tcl runs it as the bench flow. The flow repairs and times the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with a 5 % derate (early
0.95, late 1.05). clk is constrained to 7.5 ns and not to 10 ns, because the search runs before
trim and must work on the fastest untrimmed clock (fast passives, slow devices, drift and
jitter). ref_clk and rst_n have false paths, since each enters only its synchroniser's first
stage. A final-step script of the project (flow/corner_slack.tcl) writes the worst setup and
hold slack of each corner on the extracted parasitics, and the bench checks their worst against
the flow's own metrics.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Value
     - Row
   * - setup_slack_ns
     - 2.95
     - flow_setup, at least 0 ns (worst at slow)
   * - hold_slack_ns
     - 0.12
     - flow_hold, at least 0 ns (worst at fast)
   * - violations
     - 0
     - flow_route, at most 0
   * - cells
     - 469
     - 53 flip-flops, no fill
   * - area_um2
     - 6686
     - 40 % of the core

The figures come from the flow bench in the CI run of commit 6e65117 on a clean clone, which
took 183 s of wall time with the flow on two cores (the CI run of d8b3edd gave the same
figures in 169 s). The flow's ``make lvs`` is not used.

Verification
------------

The bench reset (benches/reset.tcl) runs benches/reset_tb.sv in Icarus. It starts with rst_n
and ref_clk unknown and clk running, asserts and releases reset between clk edges, lets one
search run to done and cuts two later searches with a reset. It samples trim and done on every
clk edge from the first assertion on and prints the unknown bits as unknowns (row reset_known,
at most 0).

The bench trimlogic (benches/trimlogic.tcl) runs the RTL in Icarus through d_cosim around the
Verilog-A model in ngspice for 420 us from reset. It makes the model's typical parameter set
itself, from the same block simulations as the model bench (tcl/blockmodel) on the tt netlist,
and reads no committed file. Its other two cases are that set with the resistor scaled so that
100 MHz falls on code 3 and on code 25, near where the fast and slow corners land. Each search
must show the reset state, no unknown output after the release, trim and done held after done,
the code nearest to 100 MHz in the model, clk within 1 % of 100 MHz and within 0.1 % of the
model. Each missed check counts in failures (row trim_logic, at most 0).

.. list-table::
   :header-rows: 1
   :widths: 15 45 20 20

   * - Case
     - Parameter set
     - Code found
     - clk
   * - tt
     - from the block runs
     - 16
     - 100.57 MHz
   * - r_low
     - r x 0.8105
     - 3
     - 100.00 MHz
   * - r_high
     - r x 1.2119
     - 25
     - 100.00 MHz

The figures come from ``signoff sim signoff/osc.toml trimlogic`` on commit 382f5d2.

tests/search_tb.sv runs the search against a behavioural clock whose period follows the code,
period = fastest + step x (31 - code), and checks that trim is 16 and done is 0 in reset and
that every search ends on the code nearest to 100 MHz. It is run by tests/logic.test (``make
test-logic`` and ``tclsh tests/all.tcl``).

.. list-table::
   :header-rows: 1
   :widths: 20 30 15 15 20

   * - Case
     - Clock
     - Code found
     - Nearest
     - With the fault
   * - typical
     - 100.8 MHz at code 16
     - 16
     - 16
     - 31
   * - slow
     - 83 MHz at code 16
     - 26
     - 26
     - 0
   * - fast
     - 121 MHz at code 16
     - 3
     - 3
     - 31
   * - fast_edge
     - above 100 MHz at every code
     - 0
     - 0
     - 31
   * - slow_edge
     - below 100 MHz at every code
     - 31
     - 31
     - 0
   * - bumped
     - code 16 slower than code 15
     - 15
     - 15
     - 0

The planted fault tests/faults/sar_compare_reversed.patch writes the count comparison the wrong
way round (count >= GOAL). The last column gives the codes that the search test finds with it
applied to a copy. Every search then runs to one end of the code range.
