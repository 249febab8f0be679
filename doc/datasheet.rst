lla-replica-rc-oscillator datasheet
===================================

The IP is a 100 MHz relaxation oscillator for a microcontroller clock on IHP SG13G2. Two
cap_cmim ramps are charged in turn by I = Vrep/R and each ends when its comparator trips. The
comparator threshold and the current come from one replica voltage, so the half period is
R·C (Vtrip/Vrep) + td, which is R·C + td. A 5-bit capacitor trim sets the frequency within 1 %
of 100 MHz at every process corner and spans 20 % below to 33 % above the mid-code frequency.

Ports
-----

=========== ========= ============================================================
Port        Direction Description
=========== ========= ============================================================
vdd         supply    1.08 to 1.32 V
vss         supply    ground
en          input     high runs the clock, low stops it low
trim4..0    input     static trim code, higher code gives higher frequency
clk         output    rail-to-rail clock, sized to drive a kit sg13g2_buf_8
=========== ========= ============================================================

Operation
---------

With en low both ramps are held at vss, the latch holds clk low, and bias, replica and V-to-I
stay on. When en rises, ramp B starts and the first rising clk edge follows one half period
later. When en falls, the run bit is cleared during the next high phase, that phase ends
normally, and clk stays low. No clk pulse is shorter than a half period for any phase of en
(enable bench). At power-up with en low the latch and the run bit may start in either
state, so at most one whole clk cycle comes out before clk stays low. Trim pins are static. A code change disturbs at most the period in which it
happens.

A supply dip can leave both ramps charged and both comparators tripped, a state in which the
latch would release both ramps for good. A nor of the two comparator outputs discharges both
ramps whenever both are tripped, which never happens in normal running, so the clock returns
to its frequency after any dip (dip bench, doc/dips.rst). The bias start-up node is drained
whenever the bias is off, so the start-up re-arms after a dip.

Mid code 16 (binary 10000) leaves 15 of the 31 trim units connected. A set bit opens the
switches of its 2^i units.

Electrical characteristics
--------------------------

Simulation with kit models, with 10 ohm and 1 nH in the supply, en and trim from kit
sg13g2_buf_1 cells and clk into a kit sg13g2_buf_8 with 50 fF. The core (osc_core) is the
netlist extracted from its drawn layout, with wiring capacitance. The bias, V-to-I and latch
blocks are schematics with estimated wire loads, because they are not drawn. The corners are tt
(1.2 V, 27 C), slow (ss, 1.08 V, -40 C, resistors and MIM wcs) and fast (ff, 1.32 V, 85 C, bcs).
The figures come from the sign-off run of commit 9be0330, and the bench that made each one is
named.

=============================================== =========== =========== =========== ==============
Parameter                                       tt          slow        fast        Bench
=============================================== =========== =========== =========== ==============
Frequency at mid code                           100.7 MHz   83.1 MHz    120.7 MHz   osc
Frequency error after trim (1.2 V, 27 C)        0.72 %      0.06 %      0.57 %      trim
Trim code found                                 16          25          3           trim
Code 0 below and code 31 above mid code         20.6 %,                             trim
(1.2 V, 27 C)                                   32.7 %
Duty cycle                                      50.7 %      51.0 %      50.6 %      osc
Supply current                                  457 uA      296 uA      674 uA      osc
Drift at fixed code over 1.08 to 1.32 V and     3.20 %      3.59 %      3.05 %      drift
-40 to 85 C
Replica voltage                                 0.629 V     0.528 V     0.750 V     offset
Replica against comparator trip, worst of       5.1 mV (all three corners)          offset
20 mismatch samples at each corner
Loop delay td                                   0.59 ns     0.95 ns     0.43 ns     osc
Ramp capacitance at the crossing                720 fF      755 fF      679 fF      ramp_cap
Share of cap_cmim in it                         74.7 %      77.9 %      71.3 %      ramp_cap
Frequency error 2 us after a supply dip         0.003 %     0.002 %     0.008 %     dip
to 0.3 V for 1 us
Period jitter, estimate from .noise             9.7 ps                              jitter
=============================================== =========== =========== =========== ==============

Port note
---------

The replica bias comes from the heartbeat pulse detector of "Research on the Circuit Design of
the LSI for an RFID Tag for Biomedical Signal Measurement" (T. Yamakawa, 2008), section 5.2.2,
a 0.35 um, 3 V design in which a replica of a three-inverter comparator, closed in feedback,
generates the comparator's own threshold as a bias voltage. Three things changed in the port to
1.2 V SG13G2.

Skewed plain inverters replace biased loads. The original inverters have biased loads to set
the comparator threshold. Here every inverter is a plain CMOS pair and the first stage is skewed
by sizing (PMOS 14/0.25 against NMOS 2.8/0.8) to trip near 0.52 vdd. The offset bench gives a
replica voltage of 0.629 V at 1.2 V and a replica-to-trip offset below 1.1 mV at every corner,
and the replica draws 90 uA at tt (replica_loop bench). As in section 5.6.1 of the same work, the bias
loop is closed around the first inverter only, because the three-stage loop needs a filter far
beyond on-chip size (doc/design_notes.rst).

A fast ramp makes delay a main error. At 100 MHz the ramp crosses the threshold at about
0.13 V/ns, and the comparator, latch and reset release take 0.59 ns at tt and 0.95 ns at slow
(osc bench), 12 to 16 % of the half period. Its change with supply and temperature is the
largest term of the 3.1 to 3.6 % drift (drift bench), and the fixed ramp capacitor and the trim
unit were chosen from the measured delay so that the trim covers every corner (trim bench).

The replica voltage now also defines the current. The V-to-I converter forces Vrep across one
rppd, so Vrep cancels between the threshold and the current. Vrep moves from 0.528 V at slow,
1.08 V to 0.750 V at fast, 1.32 V (offset bench), 42 %, while the frequency at a fixed code
moves by at most 3.6 % over supply and temperature at each corner (drift bench).
