# lla-replica-rc-oscillator

A 100 MHz on-chip RC clock for a microcontroller on IHP SG13G2, built from 1.2 V sg13_lv devices.
Two cap_cmim ramps are charged in turn by a current I = Vrep/R and each is compared with the trip
point of a three-inverter comparator. Vrep comes from a replica of that comparator, so the same
voltage sets the threshold and the current, and each half period is R·C plus the loop delay td.
The frequency then rests on one rppd resistor and the ramp capacitor. The replica bias follows the
heartbeat detector of "Research on the Circuit Design of the LSI for an RFID Tag for Biomedical
Signal Measurement" (T. Yamakawa, 2008), section 5.2.2, and its one-inverter bias generator of
section 5.6.1. A Verilog-A model of the oscillator (model/osc_top.va) takes its parameters from
block simulations, and the trim-search logic (rtl/osc_trim.sv) finds the trim code against a
32.768 kHz crystal reference. doc/datasheet.rst is the reference manual.

```
 vdd ──┬───────────────────────────────────────────────────────────────────┐
       │                                                                   │
  osc_bias ──nbias──> osc_vtoi: OTA(vrep, x) -> PMOS pass -> cascode -> x -> R
                            │ pgate: PMOS mirrors, vcas: cascodes          │
                            ├── ramp_a ──> ramp A + trim ──> comparator A ──┤
                            └── ramp_b ──> ramp B + trim ──> comparator B ──┤ osc_core
       vrep <── Rf/Cf <── replica (first inverter at its trip point)        │ (drawn)
                           nor(cmp_a, cmp_b) discharges both ramps          │
                                                   cmp_a, cmp_b             │
                                                        │                   │
                           osc_latch: NAND latch, run bit, reset drivers ───┴─> clk -> sg13g2_buf_8
```

The core is drawn by layout/osc_core.tcl from the kit's device generators. Comparator A, the
replica and comparator B sit in one row between two dummy inverters, with the lock-up detector
and the start-up aid below them. The two trim arrays below are interleaved column by column and
mirrored about the replica's axis, each unit with its own switch under its plate, and the fixed
ramp capacitors sit at the two sides. Rf (16 rppd segments) and Cf (four 26 x 26 um cap_cmim)
are placed to the left. The core measures 14 239 um² (osc_core.area_um2) and carries 436 fF of
wiring capacitance in all (osc_core.wiring_fF), about 53 fF of it on each ramp. These figures come
from the sign-off run of signoff/core.toml in the CI run of commit 3caf831, which ended SIGNOFF
PASS with the same figures as the CI runs of commits 8dd2331 and 602b604, since neither
power-down nor the segmented V-to-I resistor changed the core.

![osc_core as drawn](doc/osc_core_layout.png)

| cell | contents | ports |
| --- | --- | --- |
| osc_top | the join fb = x, and the blocks' power-down from the latch | vdd vss en pd trim4 trim3 trim2 trim1 trim0 clk |
| osc_bias | self-biased beta multiplier with start-up and power-down switches | vdd vss off off_n nbias |
| osc_vtoi | 5T OTA, PMOS pass device, rppd R, two ramp mirrors, cascodes and their bias, the replica input switch and power-down switches | vdd vss off off_n nbias vref fb x iramp_a iramp_b rep_in |
| osc_core | replica, comparators A and B, ramps, reset switches, 5-bit trim arrays, lock-up detector (drawn) | vdd vss rep_in vrep ramp_a ramp_b rst_a rst_b trim4 trim3 trim2 trim1 trim0 cmp_a cmp_b |
| osc_inv3 | three skewed inverters, used by the replica and both comparators | vdd vss in out tap |
| osc_latch | NAND set-reset latch, run bit, reset drivers, clock buffer, power-down control and wake count | vdd vss en pd cmp_a cmp_b rst_a rst_b clk off off_n |

A higher trim code gives a higher frequency. Mid code (16) leaves 15 trim units connected. With
en low the clock stays low and both ramps are held in reset. When en rises, the first rising clk
edge follows one half period later. When en falls, the clock finishes the phase in progress, runs
at most one more high phase and stops low, so no clk pulse is shorter than a half period. pd high
acts as en low and then switches the bias, the V-to-I converter and the replica off, leaving
leakage only. When pd falls, the oscillator runs about 30 cycles with clk held low while the
replica voltage settles, and clk then starts with a whole high phase (datasheet, section
"Operation"). After a supply dip the clock comes back to its frequency (doc/dips.rst).

## Results

The CI run of commit 3caf831 on a clean clone with an empty HOME ended SIGNOFF PASS for both
signoff/osc.toml and signoff/core.toml. All 29 binding rows were met, among them the own rows
of power-down and drift_trimmed, which holds the code that the trim search finds at each corner
over supply and temperature. The 5 planted faults were caught and the 381 tcltest cases passed.
Three stretch rows were missed: drift_tight, delay and cmim_share. A stretch row is printed and
gates nothing, and signoff/pending lists the three with their attempts. Some headline figures
of that run:

| figure | limit | tt | slow | fast | bench |
| --- | --- | --- | --- | --- | --- |
| frequency at mid code (MHz) | 95 to 105 at tt | 100.79 | (83.36) | (120.47) | osc |
| error after trim (%) | at most 1 | 0.76 (code 15) | 0.70 (code 24) | 0.50 (code 4) | trim |
| drift at mid code over supply and temperature (%) | at most 4 | 2.30 | 2.98 | 1.92 | drift |
| drift at the code found by the trim search (%) | at most 4 | 2.27 | 3.32 | 1.66 | trim |
| supply current (uA) | at most 500 at tt | 459.2 | | | osc |
| supply current with pd high (uA) | at most 1 at tt | 0.024 | (0.0015) | (0.59) | pd, wake |
| wake time (ns) | at most 1000 | 350.9 | 491.0 | 279.8 | wake |
| worst period after a wake (%) | at most 2 | 0.025 | 0.377 | 0.039 | wake |
| worst mismatch offset, 20 samples (mV) | at most 10 | 3.67 | 3.82 | 5.09 | offset |
| period jitter, stretch (ps) | at most 10 | 9.76 | | | jitter |

Figures in parentheses are printed for information only. In the whole-IP benches osc_core is
the netlist extracted from its drawn layout, while the bias, V-to-I and latch blocks, which are
not drawn, are schematics with estimated wire loads. The V-to-I resistor is 27 short rppd
segments whose heads cancel the body's temperature coefficient, so the drift is set by the loop
delay's change with supply. The datasheet (doc/datasheet.rst) gives every figure, and its
section "Sources of the figures" names the run and commit behind each group. That includes the
sweeps made on older circuits (the crossings and the supply dips), which were not run again on
the current circuit. The crossing misses that remain, saturation at the ramp's peak at two
low-supply crossings and ramp_start at one, are listed in signoff/pending, which CI prints.

## Set-up and use

The project needs the sign-off command `signoff`, which is installed on the design machines and in
CI, together with ngspice 45, OpenVAF, Magic, Icarus Verilog, Yosys, OpenROAD with the OpenROAD
flow scripts in `$FLOW_HOME`, patch, tclsh 8.6 with tcllib, a Python with KLayout's module in
`$PYTHON_EXE`, and the IHP SG13G2 kit under `$PDK_ROOT`. The datasheet curves also need gnuplot
(Debian's gnuplot-nox). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure is on the pending list.

On a fresh machine `make` runs the main job, the whole oscillator at the typical corner, and
`.ci/run` installs what it uses and passes the tests (`make check`).

| command | what it does |
| --- | --- |
| `make` | draws the core and runs the whole oscillator at the typical corner (the osc bench) |
| `make check` | runs the Tcl tests, draws the core, prints signoff/pending and runs `signoff run` on every configuration in signoff/ |
| `make bench BENCH=drift CORNER=slow` | runs one bench at one corner while designing |
| `make layout` | draws osc_core into build/layout/osc_core.gds |
| `make layout-png` | draws doc/osc_core_layout.png from that layout |
| `make model` | compiles the Verilog-A model into build/model/osc_top.osdi |
| `make model-params` | writes model/params/{tt,slow,fast}.txt from the model bench at 1.2 V and 27 C (3 to 5 minutes a corner) |
| `make test-logic` | runs the trim-logic tests in Icarus |
| `make crossings` | runs each block's shortest bench at the crossings and writes doc/crossings.rst (about 30 minutes) |
| `make dips` | runs the 36 supply dips of doc/dips.rst (over two hours) |
| `make temp-sweep` | runs the osc bench at tt over six temperatures and three supplies into build/temp_sweep (about 25 minutes with two runs at a time); signoff sim reports idd missed at 1.32 V, where its row does not apply, and the stretch row delay missed, so make ends in an error after the runs |
| `make curves` | draws the datasheet curves in doc/curves/ from build/signoff/osc and build/temp_sweep |
| `make wake-curve WAKE_RUN=build/signoff/osc` | draws doc/curves/wake.png from the wake bench's tt run in a sign-off or `signoff sim` folder |
| `make steps` | runs the 100 runs of the time-step study of the whole-IP benches, STEP_JOBS (4) at a time, and writes doc/time_steps.rst (7.1 CPU hours in the study's runs, so about two hours at four at a time; the 5 ps references of startup and dip at slow took 45 and 63 CPU minutes) |
| `make times` | prints each bench's runs and summed seconds from the run folders of the last sign-off runs |

`.ci/run` installs the packages that it uses, draws the core and calls `make check`.

## Simulation time

The CI run of commit e0ff29a on a clean clone with an empty HOME passed in 42 min 20 s of wall
time on 8 cores (AMD EPYC, as lscpu names it), with 262.2 CPU minutes of user time and 2.7 of
system time (`/usr/bin/time -v .ci/run`), so a machine with 2 cores would need about 132
minutes. Nothing else ran on the machine. It gave every figure of the CI run of commit 3caf831,
from which it differs in documents and time-outs only, and passed 381 tcltest cases. The rows
of signoff/osc.toml took 2216 s and its planted faults 231 s. The longest single run was the
startup bench at slow, 1504 s, ahead of the dip bench at slow, 1179 s, and the trim bench at
tt, 755 s. In the CI run of commit 3caf831, which took 47 min 11 s and 287.3 CPU minutes, the
same three took 1652, 1261 and 911 s, close to signoff's default time-out of 30 minutes, so
these benches have a `minutes` in signoff/osc.toml of over twice those runs, a guard against a
hung run that changes no figure. The run of e0ff29a misses the aim of 30 minutes by 12 min 20 s
and the aim of 150 CPU minutes by 112 minutes.

The CI run of commit 7b61cae took 34 min 48 s and 209.1 CPU minutes before the trim bench held
its code at the four drift points. Those 12 runs are new work, each a whole-IP transient at
the trim bench's 10 ps step, and they took the trim bench from 950 to 2093 s in the table
below. An osc run at slow, the same deck and step, took 168 s of CPU on the segmented resistor
and 171 s on the bar with nothing else running, so the resistor itself costs nothing, and the
12 runs come to about 35 CPU minutes. The rest of the growth is the same work taking longer
while the trim bench's four runs at once share the 8 cores with signoff's own eight (drift
1884 to 2822 s, startup 2530 to 2917 s), and the time of one CI run varies by about 10 % on
this machine. No bench was shortened to win the time back, and the time aims stay open. Each
bench's time in the run of e0ff29a, summed over its runs from the run folders' file times while
up to eight runs shared the 8 cores, some of them command benches that run up to four ngspice
at once (`make times` on the run's build folder, both configurations):

| bench | runs | seconds |
| --- | --- | --- |
| startup | 3 | 2917 |
| drift | 12 | 2822 |
| dip | 3 | 2802 |
| trim | 3 | 2093 |
| enable | 3 | 959 |
| model | 3 | 864 |
| wake | 3 | 599 |
| osc | 3 | 572 |
| offset | 123 | 469 |
| core_ramp | 3 | 235 |
| flow | 1 | 188 |
| trimlogic | 1 | 177 |
| pd_pulse | 3 | 152 |
| ramp_cap | 3 | 131 |
| jitter | 1 | 67 |
| headroom | 1 | 65 |
| replica_loop | 3 | 5 |
| vtoi_loop | 3 | 3 |
| pd | 1 | 3 |
| reset | 1 | 2 |
| all | 177 | 15125 |

Before power-down, the CI run of commit 7f8024b passed in 29 min 25 s with 165.9 CPU minutes
(9501 s in the table's terms), and the CI run of commit ee13296, the first with power-down, in
36 min 11 s with 218.7 CPU minutes, while its jitter bench lost its operating point (Design
notes, "Operating point lost with the charge-pump count").

The whole-IP benches take their maximum time step from the Time-step study (doc/time_steps.rst,
`make steps`): 10 ps for the osc, trim (with its held codes) and model runs, 20 ps for drift,
and 40 ps for startup, dip, enable, delay, ramp_cap, headroom and jitter. The power-down benches
take theirs from Time steps of the power-down benches (doc/power_down_steps.rst): 80 ps for wake
and pd_pulse and 4 ns for pd, whose state does not move. Before power-down the longest single
run was the dip bench at slow, which simulates 4.5 us. In the CI run of commit b4385f0 signoff
started the runs in the order of the rows and that run ended last, so the dip row comes first
among the own rows of signoff/osc.toml. Before the time-step study, the CI run of commit 20d245a
took 52 min 19 s and 305 CPU minutes. The runs after it, on commits b4385f0, 05d3b4c, 04d372b,
6e65117 and 7f8024b, took 140 to 166 CPU minutes, and the time of the same work grew by 3 to 12
% from one run to the next on this machine over that day (Design notes, "Sign-off over its
30-minute aim").

## Layout of the repository

| folder | contents |
| --- | --- |
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice decks, the shared harness and the Tcl post scripts |
| tcl/oscmeas/ | measurement procedures (package oscmeas) |
| tests/ | tcltest suites, their input decks in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the Magic script of osc_core, the EXTBlock fix and the picture script |
| model/ | the Verilog-A model, its parameter sets and their generator |
| rtl/, flow/ | the trim-search logic and its OpenROAD flow set-up |
| tcl/trimlogic/, tcl/logicmeas/ | procedures of the trim-logic, reset and flow benches |
| tcl/blockmodel/ | the block runs that give the model's parameters, shared by the model and trim-logic benches |
| plots/, tcl/curves/ | the datasheet curve generator |
| sweeps/, tcl/crossings/ | the crossing runs and their table, the time-step study and the bench times |
| doc/ | datasheet, trim logic, design review, design notes, time steps, crossings, supply dips, curves and the layout picture |
