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
from the sign-off run of signoff/core.toml in the CI run of commit 7f8024b, which ended SIGNOFF
PASS with the same figures as the CI run of commit 8dd2331.

![osc_core as drawn](doc/osc_core_layout.png)

| cell | contents | ports |
| --- | --- | --- |
| osc_top | the joins fb = x and rep_in = vrep | vdd vss en trim4 trim3 trim2 trim1 trim0 clk |
| osc_bias | self-biased beta multiplier with start-up | vdd vss nbias |
| osc_vtoi | 5T OTA, PMOS pass device, rppd R, two ramp mirrors, cascodes and their bias | vdd vss nbias vref fb x iramp_a iramp_b |
| osc_core | replica, comparators A and B, ramps, reset switches, 5-bit trim arrays, lock-up detector (drawn) | vdd vss rep_in vrep ramp_a ramp_b rst_a rst_b trim4 trim3 trim2 trim1 trim0 cmp_a cmp_b |
| osc_inv3 | three skewed inverters, used by the replica and both comparators | vdd vss in out tap |
| osc_latch | NAND set-reset latch, run bit, reset drivers, clock buffer | vdd vss en cmp_a cmp_b rst_a rst_b clk |

A higher trim code gives a higher frequency. Mid code (16) leaves 15 trim units connected. With
en low the clock stays low and both ramps are held in reset. When en rises, the first rising clk
edge follows one half period later. When en falls, the clock finishes the phase in progress, runs
at most one more high phase and stops low, so no clk pulse is shorter than a half period. After a
supply dip the clock comes back to its frequency (doc/dips.rst).

## Results

Every figure below comes from the CI run on a clean clone of commit 6e65117 with an empty HOME
(2026-12-24), in which `signoff run signoff/osc.toml` and `signoff run signoff/core.toml` ended
SIGNOFF PASS, and names its bench. The CI run of commit 7f8024b, with the same circuits and
benches, gave every figure alike. The stretch rows drift_tight, delay and cmim_share are
missed there, as signoff/pending says, and a missed stretch row does not fail sign-off.
In every whole-IP bench and in offset, osc_core is the netlist extracted from its drawn layout.
The bias, V-to-I and latch blocks are schematics with estimated wire loads, because they are not
drawn, and signoff therefore labels these figures as schematic ones. The V-to-I and replica loop
benches simulate their blocks alone (schematic V-to-I, extracted core). The model rows compare
the Verilog-A model with those transistors, and the logic rows judge the RTL (Icarus, around the
model) and its routed layout (OpenROAD).

| row | limit | tt | slow | fast | bench |
| --- | --- | --- | --- | --- | --- |
| freq_typ (mid code) | 95 to 105 MHz | 100.84 | (83.15) | (121.16) | osc |
| duty | 45 to 55 % | 50.74 | 50.95 | 50.62 | osc |
| swing | at least 95 % | 102.9 | 108.2 | 101.4 | osc |
| idd | at most 500 uA | 457.1 | (295.8) | (674.4) | osc |
| trim_landing (1.2 V, 27 C) | at most 1 % | 0.70 (code 15) | 0.18 (code 25) | 0.59 (code 2) | trim |
| span_low (own row, 1.2 V, 27 C) | at least 20 % | 20.60 | | | trim |
| span_high (own row, 1.2 V, 27 C) | at least 20 % | 32.76 | | | trim |
| drift | at most 4 % | 3.10 | 3.55 | 2.84 | drift |
| drift_tight (stretch) | at most 1.5 % | 3.10 | 3.55 | 2.84 | drift |
| offset | at most 10 mV | 0.25 | 0.96 | 1.03 | offset |
| offset_mismatch (20 samples a corner) | at most 10 mV | worst 3.67 | worst 3.82 | worst 5.09 | offset |
| startup | at most 2 % | 0.0006 | 0.0034 | 0.0011 | startup |
| bias_start | 90 to 110 % | 100.07 | 98.95 | 100.01 | startup |
| vtoi_stability | at least 45 deg | 71.4 | 72.6 | 71.0 | vtoi_loop |
| replica_stability | at least 45 deg | 78.2 | 86.3 | 88.3 | replica_loop |
| saturation (code 31, at the peak) | at least 0 mV | | 36.2 (xvtoi.xm8); 49.6 at the crossing | | headroom |
| jitter (stretch, estimate from .noise) | at most 10 ps | 9.76 | | | jitter |
| enable_pulse (own row) | at least 45 % | 49.3 | 48.9 | 49.4 | enable |
| supply_dip (own row) | at most 2 % | 0.003 | 0.0005 | 0.011 | dip |
| delay (own row, stretch) | at most 0.32 ns | 0.59 | 0.95 | 0.42 | osc |
| ramp_start (own row, stretch) | -1 to 1 % | 0.48 | 0.58 | 0.54 | core_ramp |
| cmim_share (own row, stretch) | at least 75 % | 74.8 | 77.8 | 72.0 | ramp_cap |
| model_agreement (model against transistors, mid code) | at most 2 % | 0.15 | 0.22 | 0.19 | model |
| model agreement at codes 0 and 31 (printed, no row) | | 0.33, 0.17 | | | model |
| model_freq_typ (model, mid code) | 95 to 105 MHz | 100.69 | | | model |
| trim_logic (RTL around the model) | at most 0 failures | 0 (codes 16, 3 and 25 for the typical parameter set, as it is and with R scaled by 0.81 and 1.21) | | | trimlogic |
| reset_known (Icarus) | at most 0 | 0 | | | reset |
| flow_setup (slow and fast Liberty, 7.5 ns, 5 % derate) | at least 0 ns | 2.95 | | | flow |
| flow_hold | at least 0 ns | 0.12 | | | flow |
| flow_route | at most 0 violations | 0 | | | flow |

Figures in parentheses are printed for information only, because their row is judged at tt
alone. An empty cell is not run at that corner. The drift figures are the worst of the four
supply and temperature crossings at each process corner. The replica loop is closed around the
first inverter of the replica (doc/design_notes.rst), so replica_loop's a0_db (29 to 32 dB) and
fp2_mhz (89 to 204 MHz) describe that stage. The drawn core alone (signoff/core.toml) passes DRC
and LVS, and its row core_offset_mismatch reads 5.09 mV on the extracted core, worst of 20 samples
at each of tt, slow and fast (limit 10 mV), the same samples as offset_mismatch.

Before the core was drawn, the schematic with estimated wire loads gave a drift of 2.74 % at slow,
2.39 % at tt and 2.18 % at fast (drift bench with `signoff sim`). The drawn comparator is slower
than its schematic, which accounts for most of the difference (doc/design_notes.rst). Each
block's shortest bench was also run at the crossings of process, passives, supply and
temperature (doc/crossings.rst, `make crossings` on commit 0fd4a14). There, the ramp cascode
leaves saturation at the ramp's peak at three low-supply crossings, and the stretch row
ramp_start reads 1.04 % at ss with bcs passives, 1.08 V. Read at the ramp's crossing, which sets
the period, the cascodes of the resistor branch and of ramp A lacked 59 mV at ff, 85 C with bcs
passives, 1.08 V (headroom bench on commit baa46f5). With the cascode bias diode widened from 0.3
to 0.5 um (commit 6e65117), every device is saturated at the crossing at every crossing, 33 mV
least, while the peak, after the crossing, still misses at ff, 85 C, bcs and at ss, 27 C, bcs
(doc/design_notes.rst, "Cascodes out of saturation at the crossing"). Both misses are listed in
signoff/pending. An earlier trim_landing miss at fast transistors with slow passives came from a
false state of the bias start-up, which is mended (doc/design_notes.rst). The supply dips of
doc/dips.rst were run with benches/dip_sweep.tcl. signoff/pending lists every row that is not
met, and CI prints that list. doc/datasheet.rst gives the same figures as a reference manual,
with the curves of doc/curves/ and the model's parameters.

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
| `make steps` | runs the 100 runs of the time-step study of the whole-IP benches, STEP_JOBS (4) at a time, and writes doc/time_steps.rst (7.1 CPU hours in the study's runs, so about two hours at four at a time; the 5 ps references of startup and dip at slow took 45 and 63 CPU minutes) |
| `make times` | prints each bench's runs and summed seconds from the run folders of the last sign-off runs |

`.ci/run` installs the packages that it uses, draws the core and calls `make check`.

## Simulation time

The CI run of commit 7f8024b on a clean clone with an empty HOME passed in 29 min 25 s of wall
time on 8 cores, with 165.9 CPU minutes of user time and 3.1 of system time
(`/usr/bin/time -v .ci/run`), so a machine with 2 cores would need about 83 minutes. Nothing
else ran on the machine. The rows of signoff/osc.toml took 1528 s and its planted faults 159 s.
That run misses the aim of 150 CPU minutes by 15.9 minutes. The runs before it, on commits
b4385f0 (startup, dip and enable still at 30 ps), 05d3b4c, 04d372b and 6e65117, took 140,
148.6, 151.6 and 160.5 CPU minutes; 6e65117 and 7f8024b differ only in documents. Each bench's
time in the run of 7f8024b, summed over its runs from the run folders' file times while up to
eight runs shared the 8 cores (`make times` on the run's build folder):

| bench | runs | seconds |
| --- | --- | --- |
| dip | 3 | 2082 |
| startup | 3 | 1851 |
| drift | 12 | 1687 |
| trim | 3 | 964 |
| enable | 3 | 694 |
| model | 3 | 601 |
| osc | 3 | 427 |
| offset | 123 | 405 |
| core_ramp | 3 | 237 |
| flow | 1 | 188 |
| trimlogic | 1 | 136 |
| ramp_cap | 3 | 103 |
| headroom | 1 | 62 |
| jitter | 1 | 58 |
| replica_loop | 3 | 4 |
| reset | 1 | 2 |
| vtoi_loop | 3 | 0 |
| all | 170 | 9501 |

The whole-IP benches take their maximum time step from the study of doc/time_steps.rst
(`make steps`): 10 ps for the osc, trim and model runs, 20 ps for drift, and 40 ps for startup,
dip, enable, delay, ramp_cap, headroom and jitter. The longest single run is the dip bench at
slow, which simulates 4.5 us. In the CI run of commit b4385f0 signoff started the runs in the
order of the rows and that run ended last, so the dip row now comes first among the own rows of
signoff/osc.toml. Before the study, the CI run of commit 20d245a took 52 min 19 s and 305 CPU
minutes. That of commit b4385f0, with the windows of today and startup, dip and enable still
at 30 ps, took 30 min 24 s and 140 CPU minutes, while two study runs at nice 19 shared the
machine (doc/design_notes.rst, "Sign-off over its 30-minute aim"). Its benches took 8087 s in
the table's terms against 8575 s in the run of 05d3b4c, which simulated less (the trim bench,
unchanged between them, took 713 and 811 s), 8710 s in the run of 04d372b, 9198 s in the run
of 6e65117, where the offset bench, whose circuit did not change, took 12 % longer than in the
run before, and 9501 s in the run of 7f8024b, which simulated the same as 6e65117. The time of
the same work thus grew by 3 to 12 % from one run to the next on this machine over the day, and
the CPU time is above the 150-minute aim in the last three runs.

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
