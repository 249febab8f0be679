lla-replica-rc-oscillator datasheet
===================================

The IP is a 100 MHz relaxation oscillator for a microcontroller clock on IHP SG13G2, built
from 1.2 V sg13_lv devices. Two cap_cmim ramps are charged in turn by I = Vrep/R and each
ends when its comparator trips. The comparator threshold and the current come from one replica
voltage Vrep, so the half period is R·C·(Vtrip − V0)/Vrep + td, which is close to R·C + td. A
5-bit capacitor trim brings the frequency within 1 % of 100 MHz at every process corner, and
the trim-search logic osc_trim finds that code against a 32.768 kHz crystal. A Verilog-A model
of the oscillator, with parameters taken from block simulations of the transistors, stands in
for it in long runs.

Ports
-----

osc_top, the analog IP (cells/osc_top.spice, model/osc_top.va):

=========== ========= ===================================================================
Port        Direction Description
=========== ========= ===================================================================
vdd         supply    1.08 to 1.32 V
vss         supply    ground
en          input     high runs the clock, low stops it low (CMOS level from a kit cell)
pd          input     high powers the IP down, overrides en (CMOS level from a kit cell)
trim4..0    input     static trim code, a higher code gives a higher frequency
clk         output    rail-to-rail clock, sized to drive a kit sg13g2_buf_8
=========== ========= ===================================================================

osc_trim, the trim-search logic (rtl/osc_trim.sv, standard cells, described in full in
doc/trim_logic.rst):

=========== ========= ===================================================================
Port        Direction Description
=========== ========= ===================================================================
clk         input     the oscillator's clk
rst_n       input     active low, asserted asynchronously, released through two flip-flops
ref_clk     input     32.768 kHz crystal reference, asynchronous to clk
trim[4:0]   output    to trim4..trim0 of osc_top, 16 from reset on
done        output    high once the search has ended and trim holds the chosen code
=========== ========= ===================================================================

Operation
---------

Enable. With en low both ramps are held at vss, the latch holds clk low, and the bias, the
replica and the V-to-I converter stay on. When en rises, ramp B starts and the first rising clk
edge follows one half period later. When en falls, the run bit is cleared during the next high
phase, that phase ends normally, and clk stays low. No clk pulse is shorter than a half period
for any phase of en (enable bench, shortest pulse 48.5 to 49.2 % of the period).

Power-down. pd high first acts as en low: the run bit is cleared in the next high phase, that
phase ends normally and clk stays low. Once the latch output is low with the run bit clear, at
most one period after pd rises, the latch raises its internal off signal, which switches off the
bias, the V-to-I converter and the replica. Both ramps are then held in reset, clk is low, and
the supply current is leakage only. The trim pins must stay static.

Wake-up. When pd falls, the bias and the V-to-I converter start at once and the oscillator runs
with clk held low, while the replica voltage settles from the supply. A count of 32 cycles in the
latch then releases clk, whose first edge is a rising one followed by a whole high phase. Every
period from the first one on is within 2 % of the settled period (wake bench). If en is low when
the count ends, clk stays low, and the first rising edge follows one half period after en rises,
as it does without a power-down. The count runs whatever en is, and it starts again if pd rises
during it.

.. figure:: curves/wake.png

   Wake bench at tt in the CI run of commit 3caf831 (``make wake-curve``). Top, the long run: pd high at the
   operating point until 20 ns. Middle, the short run: en high from 2 ns and pd high from 150
   to 250 ns. Each shows pd, clk, the replica voltage vrep and the V-to-I node x. Bottom, the
   frequency of each clk period after each wake.

Power-up. The bias is a self-biased beta multiplier with a start-up branch that releases itself.
At power-up with en low, the latch and the run bit may start in either state, so at most one
whole clk cycle comes out before clk stays low. With en high, the clock is within 0.003 % of its
final frequency 2 us after the supply reaches 1.08 V, from a supply ramped from zero in 1 us
(startup bench and the start-up curve below).

Trim. Mid code 16 (binary 10000) leaves 15 of the 31 trim units on each ramp connected. A set
bit opens the switches of its 2^i units, so a higher code gives a higher frequency. Trim pins
are static. A code change disturbs at most the period in which it happens.

Trim search. osc_trim runs on the oscillator's own clk. After rst_n is released it counts clk
cycles over one period of ref_clk (target 3052 counts) and decides the five bits by successive
approximation, MSB first, then measures the two neighbours of the result and keeps the code whose
count is nearest the target. The window after each code change is dropped, so a search takes at
most 14 reference periods (427 us), after which done rises and trim holds the code. Connect
trim to trim4..trim0, and hold the clock's consumers in reset until done. The logic is timed on a
7.5 ns clock, the fastest clock that the untrimmed oscillator gives (doc/trim_logic.rst).

Supply dips. A supply dip can leave both ramps charged and both comparators tripped, a state in
which the latch would release both ramps for good. A nor of the two comparator outputs
discharges both ramps whenever both are tripped, which never happens in normal running, and a
weak NMOS drains the bias start-up node whenever the bias is off, so that the start-up re-arms.
The clock comes back to its frequency after dips to 0, 0.3 and 0.6 V (dip bench, doc/dips.rst).

Electrical characteristics
--------------------------

Simulation with the kit's models, with 10 ohm and 1 nH in the supply, en and trim from kit
sg13g2_buf_1 cells on a separate logic supply, and clk into a kit sg13g2_buf_8 with 50 fF. The
corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, resistors and MIM wcs) and fast (ff,
1.32 V, 85 C, bcs). The trim rows are judged at 1.2 V and 27 C with each corner's process and
passives, as the specification states them.

Every figure in the table below comes from the CI run of commit 3caf831 on a clean clone with
an empty HOME, in which ``signoff run signoff/osc.toml`` and ``signoff run signoff/core.toml``
ended SIGNOFF PASS. The section "Sources of the figures" names the run behind every figure of
this manual. The Source column says what was simulated:

* extracted: the whole IP with osc_core as the netlist extracted from its drawn layout, and the
  bias, V-to-I and latch blocks as schematics with estimated wire loads, because they are not
  drawn. signoff labels these figures as schematic ones, since part of the circuit is.
* schematic: a block bench on schematics (the V-to-I loop, with the extracted core where the
  block includes it).
* core: the drawn core alone, extracted (``signoff run signoff/core.toml`` in the same CI run).
* model: the Verilog-A model with the parameters measured in the same run.
* logic: the RTL in Icarus, or its layout from the kit's OpenROAD flow.

=============================================== ========== ========== ========== ========== =========
Parameter                                       tt         slow       fast       Source     Bench
=============================================== ========== ========== ========== ========== =========
Frequency at mid code (95 to 105 MHz at tt)     100.79 MHz 83.36 MHz  120.47 MHz extracted  osc
Frequency error after trim (1.2 V, 27 C,        0.76 %     0.70 %     0.50 %     extracted  trim
at most 1 %)
Trim code found                                 15         24         4          extracted  trim
Trim step below and above that code             1.58 %,    2.12 %,    1.32 %,    extracted  trim
                                                1.55 %     2.02 %     1.32 %
Code 0 below and code 31 above mid code         20.6 %,                          extracted  trim
(1.2 V, 27 C, at least 20 % each)               32.7 %
Duty cycle (45 to 55 %)                         50.98 %    51.30 %    50.80 %    extracted  osc
Clock swing at the buffer input                 103.0 %    108.2 %    101.6 %    extracted  osc
(at least 95 % of the supply)
Supply current (at most 500 uA at tt)           459.2 uA   298.3 uA   674.3 uA   extracted  osc
Drift at mid code, then at the code found,      2.30 %,    2.98 %,    1.92 %,    extracted  drift,
over 1.08 to 1.32 V and -40 to 85 C             2.27 %     3.32 %     1.66 %                trim
(at most 4 % each)
Replica against comparator trip                 0.25 mV    0.96 mV    1.03 mV    extracted  offset
(at most 10 mV)
The same, worst of 20 mismatch samples at       3.67 mV    3.82 mV    5.09 mV    extracted  offset
each corner (at most 10 mV)
The same on the core alone, worst of 20         3.67 mV    3.82 mV    5.09 mV    core       offset
samples at each corner (at most 10 mV)
Frequency error 2 us after power-up             0.000008 % 0.0003 %   0.0028 %   extracted  startup
(at most 2 %)
Bias current 1 us after power-up, share of      100.11 %   100.08 %   100.11 %   extracted  startup
final (90 to 110 %)
Frequency error 2 us after a supply dip to      0.0038 %   0.0054 %   0.0084 %   extracted  dip
0.3 V for 1 us (at most 2 %)
Shortest clk pulse for any en phase             49.1 %     48.5 %     49.2 %     extracted  enable
(at least 45 % of the period)
Supply current with pd high, from the           0.024 uA   0.0015 uA  0.59 uA    extracted  pd, wake
operating point (at most 1 uA at tt)
Wake time, pd falling to the first rising       350.9 ns   491.0 ns   279.8 ns   extracted  wake
clk edge, worst of a long and a 100 ns
power-down (at most 1000 ns)
Worst period from the first after a wake,       0.025 %    0.377 %    0.039 %    extracted  wake
against the settled one (at most 2 %)
Shortest clk pulse with pd raised at eight      49.2 %     48.7 %     49.1 %     extracted  pd_pulse
times (at least 45 % of the period)
V-to-I loop phase margin (at least 45 deg)      71.3 deg   72.5 deg   70.8 deg   schematic  vtoi_loop
Replica loop phase margin (at least 45 deg)     78.2 deg   86.3 deg   88.3 deg   extracted  replica_loop
Least saturation margin, code 31, at the                   37.5 mV               extracted  headroom
ramp's peak (at least 0 mV at slow)
The same at the ramp's crossing (printed,                  51.1 mV               extracted  headroom
no row)
Loop delay td (stretch: at most 0.32 ns)        0.59 ns    0.95 ns    0.42 ns    extracted  osc
Ramp start V0 against Vtrip (stretch: within    0.48 %     0.58 %     0.54 %     extracted  core_ramp
1 %)
Share of cap_cmim in the ramp capacitance       74.7 %     77.9 %     72.0 %     extracted  ramp_cap
(stretch: at least 75 %)
Period jitter, estimate from .noise (stretch:   9.76 ps                          extracted  jitter
at most 10 ps)
Model frequency at mid code (95 to 105 MHz)     100.63 MHz                       model      model
Model against transistors at mid code           0.16 %     0.22 %     0.14 %     model      model
(at most 2 %)
Model against transistors at codes 0 and 31     0.33 %,                          model      model
(printed, no row)                               0.16 %
Model wake time against the transistors'        357.8 ns,                        model      model
(printed, no row)                               326.0 ns
Trim search: codes that miss 1 % or the best    0                                logic      trimlogic
code, over the typical model set from the
bench's own block runs, as it is and with R
scaled by 0.81 and 1.21 (codes found 16, 3
and 25)
Unknown output bits after reset                 0                                logic      reset
Setup slack, slow and fast Liberty, 7.5 ns,     2.95 ns                          logic      flow
5 % derate (at least 0 ns)
Hold slack (at least 0 ns)                      0.12 ns                          logic      flow
Routing violations (none)                       0                                logic      flow
=============================================== ========== ========== ========== ========== =========

The frequency at mid code is judged at tt alone, so slow and fast are printed for information,
as is the supply current away from tt. An empty cell was not run at that corner, and a row
with one figure for all corners (the logic rows) gives it in the tt column. Each drift figure
is the worst of the four supply and temperature points at each process corner, the first at
mid code (drift bench) and the second at the code that the trim bench finds at 1.2 V and 27 C,
held at those points. The supply
current with pd high is judged at tt on the pd bench, and the wake bench prints it at every
corner from the same operating point. Three stretch rows were missed in that run: the loop
delay, the share of cap_cmim at tt and fast, and the drift within 1.5 % (2.98 % at slow). A
stretch row is printed and gates nothing, and signoff/pending records these three with their
attempts. The jitter figure is an
estimate from .noise, since ngspice has no periodic noise analysis and its devices are silent in
transient. The trim search's cases with R scaled stand in for the slow and fast corners, whose
transistor trim bench lands at codes 24 and 4: they move the typical set's frequency so that the
search must end near the ends of the code range.

Curves
------

The curves are drawn by plots/curves.tcl with gnuplot (``make curves``), from the run folders
of the CI run of commit 3caf831 (trim at every corner, startup at tt, model), the model
parameter sets of commit 0d903d9, and the temperature sweep of ``make temp-sweep`` on commit
3caf831, run six at a time in place of two.

.. figure:: curves/freq_code.png

   Frequency against trim code at 1.2 V and 27 C: the transistors at the codes that the trim
   bench simulates (extracted, trim bench) and the model at every code, from the parameter sets
   below.

.. figure:: curves/freq_temp.png

   Frequency at mid code against temperature at tt, at 1.08, 1.2 and 1.32 V (extracted, osc
   bench, ``make temp-sweep``). The V-to-I resistor adds no first-order temperature
   coefficient, and what is left comes from the loop delay, which hardly moves with
   temperature at 1.08 V.

.. figure:: curves/startup.png

   Start-up at tt: the supply, clk and the bias current, and the frequency of each period
   (extracted, startup bench).

.. figure:: curves/model.png

   The model against the transistors at mid code at each corner (model bench).

.. figure:: osc_core_layout.png

   osc_core as drawn by layout/osc_core.tcl (``make layout-png``). Comparator A, the replica
   and comparator B sit in one row between two dummy inverters, the two trim arrays below are
   interleaved and mirrored about the replica's axis, and Rf and Cf sit to the left.

Behavioural model
-----------------

model/osc_top.va has the ports of osc_top. A phase state integrates the rate

    f = 1 / (2 (R·C(code)·(Vtrip − V0)/Vrep + td))

through a ddt branch, and clk is a smooth rail-to-rail function of that phase. The capacitance
C(code) is the ramp capacitance at code 31 plus what each cleared bit adds, bit by bit, so a
switch that slips shows in the model. en low holds the phase and clk low, and en high starts
with the half period of ramp B. pd high acts as en low. When pd falls, the model waits tstart,
the start of the bias and the V-to-I converter, then runs wake_count = 32 cycles with clk held
low and lets clk through at the next rising edge, or at en if en is low then. The model uses
no cross, timer, transition, idtmod or absdelay.

The model bench measures the parameters from block simulations at the corner in the same run
(tcl/blockmodel): R and Vrep from the V-to-I block, Vtrip and V0 from the core, C(code) from the
ramp with the extracted core's capacitance, and td from the core and latch run at mid code, as
the delay from a ramp's crossing to its partner's release. tstart is the time from off falling
to the ramp current's first coming within 2 % of its settled value, in a run of the bias, the
V-to-I converter and the replica from their operating point with off high. The transistors'
count is a charge pump of about 30 cycles, not an exact 32, and their first cycles run fast
while vrep settles from vdd, so the model's wake time is an estimate that the bench prints
beside the transistors' at tt. Each code's capacitance also carries
the change of that delay with its own ramp slope, because the comparator is quicker on a
steeper ramp. No parameter is read from a whole-IP run. The bench then runs the model and the
whole IP through the same harness at mid code, and at tt also at codes 0 and 31. The trimlogic
bench makes the typical set from the same block runs in its own run. The parameter sets below
are model/params, written by ``make model-params`` on commit 0d903d9 at 1.2 V and 27 C with each
corner's process and passives as a record, and no bench reads them. In those runs the model
agreed with the transistors at mid code within 0.16, 0.16 and 0.14 % at tt, slow and fast.

=============================================== ========== ========== ==========
Parameter                                       tt         slow       fast
=============================================== ========== ========== ==========
r, V-to-I resistor                              6301 ohm   6836 ohm   5765 ohm
vrep, replica voltage                           0.6267 V   0.6144 V   0.6411 V
vtrip, comparator trip point                    0.6263 V   0.6140 V   0.6408 V
v0, ramp start                                  1.76 mV    2.07 mV    1.92 mV
td, loop delay                                  0.593 ns   0.753 ns   0.470 ns
cfix, ramp capacitance at code 31               501.8 fF   529.0 fF   474.4 fF
cbit0, added when bit 0 is cleared              12.9 fF    14.2 fF    11.4 fF
cbit1, added when bit 1 is cleared              25.4 fF    28.2 fF    22.5 fF
cbit2, added when bit 2 is cleared              51.4 fF    57.1 fF    45.9 fF
cbit3, added when bit 3 is cleared              105.4 fF   116.8 fF   94.2 fF
cbit4, added when bit 4 is cleared              206.8 fF   229.6 fF   184.4 fF
=============================================== ========== ========== ==========

In the CI run of commit 3caf831 the model bench gave 79.78, 100.63 and 133.56 MHz at tt at
codes 0, 16 and 31, where the transistors gave 80.04, 100.79 and 133.77 MHz, within 0.33, 0.16
and 0.16 %. Before each code's capacitance carried the change of td with its ramp slope, the
model was 1.4 % low at code 31. The comparator trips sooner after the crossing on the steeper
ramp of a small capacitance: the core and latch run at tt gave 0.546 ns at code 31 against
0.589 ns at mid code (model bench on commits bb17be0 and 382f5d2, Design notes, "Model slow at
the high codes"). The trim search counts the clock itself,
so in the product the model's error does not enter it.

Port note
---------

The technique is the auto-biasing of the heartbeat pulse detector in "Research on the Circuit
Design of the LSI for an RFID Tag for Biomedical Signal Measurement" (T. Yamakawa, 2008),
section 5.2.2: a 0.35 um, 3 V design in which a replica of a three-inverter comparator, closed
in feedback, generates the comparator's own threshold as a bias voltage. Three things changed in
the port to 1.2 V SG13G2, each backed by a simulation.

Skewed plain inverters replace biased loads at 1.2 V. The original inverters have biased loads
that set the comparator threshold. Here every inverter is a plain CMOS pair and the first stage
is skewed by sizing to trip near 0.52 vdd. The replica voltage is 0.627 V at tt (the model
parameter set of commit 0d903d9). In the CI run of commit 3caf831 the offset bench gave a
replica-to-trip offset of at most 1.03 mV at every corner and 5.09 mV in the worst of 60
mismatch samples. As in
section 5.6.1 of the same work, the bias loop is closed around the first inverter only, because
the three-stage loop would need a filter far beyond on-chip size (Design notes, "Replica loop
around three inverters"). Its phase margin was 78.2 to 88.3 deg in the same run (replica_loop
bench).

A fast ramp makes delay a main error. In the CI run of commit 3caf831 the comparator, latch
and reset release took 0.59 ns at tt and 0.95 ns at slow (osc bench), 10 to 16 % of the half
period at the three corners. The ramp takes the remaining 4.4 ns of the half period at tt,
about 0.14 V/ns. The delay's change with supply is the largest term of the 1.92 to 2.98 %
drift at mid code of the same run (drift bench). A trimmed code runs a 5 ns half period at
every corner, so the delay is a larger share of it, and the slow corner's trimmed code drifted
by 3.32 % (trim bench). The fixed ramp capacitor and the trim unit were chosen from the
measured delay so that the trim covers every corner (trim bench).

The replica voltage now also defines the current. The V-to-I converter forces Vrep across one
rppd resistor, so Vrep cancels between the threshold and the current. The resistor is 27 short
segments in series, whose heads cancel the body's temperature coefficient, so it adds no drift
of its own. In the CI run of commit 3caf831 Vrep moved from 0.528 V at slow, 1.08 V to 0.750 V
at fast, 1.32 V, 42 % (offset bench), while the frequency at mid code moved by at most 2.98 %
over supply and temperature at each corner (drift bench), and at the code that the trim search
finds by at most 3.32 % (trim bench).

Sources of the figures
----------------------

"CI" below is ``.ci/run`` on a clean clone with an empty HOME, which runs the tcltest suites and
``signoff run`` on signoff/osc.toml and signoff/core.toml. The CI run of commit 3caf831 took
47 min 11 s on 8 cores and ended SIGNOFF PASS on both configurations, with 29 of 29 binding rows
met, the 5 planted faults caught (four in signoff/osc.toml, one in signoff/core.toml) and the
381 tcltest cases passed. The stretch rows drift_tight, delay and cmim_share were missed. The
CI run of commit e0ff29a, which differs in documents and time-outs only, gave the same figures
in 42 min 20 s.
Commit e4a2abc added power-down, and commit 0d903d9 made the V-to-I resistor 27 short
segments, which moved the figures at slow and fast and over temperature. Figures made before
0d903d9 were made on an older circuit, and their row names its commit.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Figure group
     - Figures
     - Run
     - Commit
   * - Frequency, duty, swing and supply current
     - freq_typ 100.79 MHz (83.36 and 120.47 MHz at slow and fast), duty, swing, idd 459.2 uA
     - osc bench at tt, slow and fast, ``signoff run signoff/osc.toml`` in CI
     - 3caf831
   * - Trim span, landing and steps
     - landing 0.76, 0.70 and 0.50 % at codes 15, 24 and 4, steps beside them, span 20.58 and
       32.73 %
     - trim bench, ``signoff run signoff/osc.toml`` in CI
     - 3caf831
   * - Drift over supply and temperature
     - 2.30, 2.98 and 1.92 % at mid code, 2.27, 3.32 and 1.66 % at the codes found
     - drift bench at mid code at four supply and temperature points a corner, and the trim
       bench at the same points with the code it finds, ``signoff run signoff/osc.toml`` in CI
     - 3caf831
   * - The same before the segmented resistor
     - 3.12, 3.57 and 2.87 % at mid code; 3.12, 4.008 and 2.52 % at codes 16, 25 and 3 (Design
       notes, "Drift at the slow corner's trimmed code")
     - drift bench in CI; trim bench with ``signoff sim``
     - 602b604; d0ced36
   * - Offset and mismatch offset
     - offset 0.25 to 1.03 mV, mismatch worst 3.67, 3.82 and 5.09 mV of 20 samples a corner
     - offset bench, ``signoff run`` of signoff/osc.toml and signoff/core.toml in CI
     - 3caf831
   * - Start-up
     - frequency error 0.000008, 0.0003 and 0.0028 %, bias_start 100.08 to 100.11 %
     - startup bench, ``signoff run signoff/osc.toml`` in CI
     - 3caf831
   * - Supply dip, row
     - 0.0038, 0.0054 and 0.0084 %
     - dip bench, ``signoff run signoff/osc.toml`` in CI
     - 3caf831
   * - Supply dips, sweep
     - the 36 dips and the runs without the fix (Supply dips)
     - benches/dip_sweep.tcl (``make dips``), not run on the power-down circuit
     - 8dd2331 and earlier, before the 0.5/1.4 diode
   * - Enable pulse
     - 49.1, 48.5 and 49.2 %
     - enable bench, ``signoff run signoff/osc.toml`` in CI
     - 3caf831
   * - Power-down current
     - 0.024 uA at tt (row), 0.0015 and 0.59 uA at slow and fast (printed)
     - pd bench at tt, wake bench at every corner, ``signoff run signoff/osc.toml`` in CI
     - 3caf831
   * - Wake-up
     - wake time 350.9, 491.0 and 279.8 ns, worst period 0.025, 0.377 and 0.039 %, a wake with
       en low at tt
     - wake bench (long, short and, at tt, late runs), ``signoff run signoff/osc.toml`` in CI
     - 3caf831
   * - Wake-up curve
     - the figure of "Operation"
     - ``make wake-curve`` on the wake bench's tt run folder of that CI run
     - 3caf831
   * - pd pulse
     - 49.2, 48.7 and 49.1 %
     - pd_pulse bench, ``signoff run signoff/osc.toml`` in CI
     - 3caf831
   * - Time steps of the power-down benches
     - the step errors and CPU times of Time steps of the power-down benches
     - copies of the benches' decks with the step changed
     - the working tree of e4a2abc
   * - Loop delay
     - td 0.59, 0.95 and 0.42 ns (stretch row delay, missed)
     - osc bench (td_ns), ``signoff run signoff/osc.toml`` in CI. The delay bench has no row
       and was not run in CI.
     - 3caf831
   * - Jitter
     - 9.76 ps at tt (stretch, estimate from .noise)
     - jitter bench, ``signoff run signoff/osc.toml`` in CI
     - 3caf831
   * - Saturation headroom at slow
     - 37.5 mV at the code-31 peak, 51.1 mV at the crossing
     - headroom bench, ``signoff run signoff/osc.toml`` in CI
     - 3caf831
   * - Headroom at the low-supply crossings
     - 32 mV least at the crossing, -65 and -17 mV at the peak (signoff/pending)
     - headroom bench at those crossings with ``signoff sim``, not run with the segmented
       resistor
     - the working tree just before e4a2abc
   * - Cascode bias diode widths
     - the xcb width table (Design notes, "Cascodes out of saturation at the crossing")
     - headroom bench at slow and the low-supply crossings with ``signoff sim``, only xcb's
       width changed
     - 5ec4502
   * - Crossings of the corners
     - every figure of that page, including td_ns at the crossings
     - ``make crossings``, not run on the power-down circuit or with the segmented resistor
     - 0fd4a14, before the 0.5/1.4 diode
   * - Ramp start
     - V0 0.48, 0.58 and 0.54 % of Vtrip; 1.04 % at ss, 27 C, bcs, 1.08 V
     - core_ramp bench in CI; at the crossing, core_ramp with ``signoff sim``
     - 3caf831; the crossing on 5c0cbe3 and 6e65117
   * - Ramp capacitance
     - cap_cmim share 74.7, 77.9 and 72.0 %, 719 fF at tt
     - ramp_cap bench, ``signoff run signoff/osc.toml`` in CI
     - 3caf831
   * - Loop phase margins
     - V-to-I 70.8 to 72.5 deg, replica 78.2 to 88.3 deg, a0_db and fp2_mhz
     - vtoi_loop and replica_loop benches, ``signoff run signoff/osc.toml`` in CI
     - 3caf831
   * - Model agreement and wake
     - 0.16, 0.22 and 0.14 % at mid code, 0.33 and 0.16 % at codes 0 and 31, 100.63 MHz, wake
       357.8 against 326.0 ns at tt
     - model bench, ``signoff run signoff/osc.toml`` in CI
     - 3caf831
   * - Model parameter sets
     - the parameter table and its agreement of 0.16, 0.16 and 0.14 %
     - ``make model-params``
     - 0d903d9
   * - Trim-search logic
     - failures 0 with codes 16, 3 and 25, reset unknowns 0
     - trimlogic and reset benches, ``signoff run signoff/osc.toml`` in CI
     - 3caf831
   * - The same, per case
     - clk 100.57, 100.00 and 100.00 MHz (Trim-search logic, "Verification")
     - ``signoff sim signoff/osc.toml trimlogic``
     - 382f5d2
   * - Flow timing and size
     - setup slack 2.95 ns, hold slack 0.12 ns, 0 violations, 469 cells, 6686 um²
     - flow bench, ``signoff run signoff/osc.toml`` in CI
     - 3caf831, the same in the CI runs of 602b604 and 7f8024b
   * - Layout area and wiring capacitance
     - 14 239 um², 435.6 fF
     - ``signoff run signoff/core.toml`` in CI (osc_core.area_um2, osc_core.wiring_fF)
     - 3caf831, the same in the CI runs of 8dd2331 and 602b604
   * - Curves
     - the four curves of "Curves"
     - ``make curves`` from the CI run folders, the model parameter sets and ``make
       temp-sweep``
     - 3caf831
   * - Replica voltage over the corners
     - 0.528 to 0.750 V (Port note)
     - offset bench (vrep_v) in CI
     - 3caf831
   * - Ramp time and slope at tt
     - 4.4 ns, 0.14 V/ns (Port note)
     - worked out from the osc bench's frequency and td at tt and the trip point of the model
       parameter set
     - 3caf831 and 0d903d9
   * - Time-step study
     - the step errors and CPU times of the Time-step study
     - ``make steps``
     - b4385f0 to 37cc897, before the 0.5/1.4 diode
   * - CI wall time and bench times
     - README, "Simulation time"
     - ``/usr/bin/time -v .ci/run`` and ``make times``
     - as named in that section
