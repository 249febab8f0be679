Supply dips
===========

The oscillator comes back to its own frequency after the supply dips and returns. Two parts of
the design make that hold. A nor of the two comparator outputs in osc_core discharges both ramps
whenever both comparators are tripped, which takes the latch out of its forbidden state
(q = qb = 1), and a weak NMOS drains the bias start-up node so that the start-up branch re-arms
(doc/design_notes.rst, "Lock-up after a supply dip" and "Start-up re-arm"). This page records
the dips run on the whole IP.

Testbench
---------

benches/dip.sp runs the whole IP at mid code through the harness of the other benches (10 ohm
and 1 nH in the supply, kit buffers on en and the trim pins, a kit buf_8 on clk). It starts from
the disabled operating point and raises en at 20 ns. At 0.3 us the supply falls to the dip level
in 0.1 us, stays there for the dip length and ramps back to vdd in 1 us. The post script
(benches/dip_post.tcl, oscmeas::dip_figures) prints:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Meaning
   * - error_pct
     - Frequency over three periods from the first rising clk edge 2 us after the supply source
       is back at 1.08 V, against the reference, in percent. A run with fewer than four rising
       edges in that window fails.
   * - freq_before_mhz
     - Reference frequency over periods 11 to 20 after en, which must end before the dip. The
       clock settles over about ten periods after en.
   * - freq_after_mhz
     - Frequency in the window after the dip.
   * - back_us
     - Time at which the supply source is back at 1.08 V.
   * - low_v
     - Lowest level of the supply source.

The deck's parameters select the dip:

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Parameter
     - CI value
     - Meaning
   * - dip_level
     - 0.3
     - Supply level during the dip, in V
   * - dip_length
     - 1u
     - Time at that level, in s
   * - en_on_ip
     - 0
     - 0 feeds the en buffer from the steady logic supply, 1 from the IP's supply node after
       the 10 ohm and 1 nH

The CI case is the failing case of the review (0.3 V for 1 us, en from the logic supply). It
locked the design of commit 8567e5a up at tt, slow and fast (last table), so the row
supply_dip (at most 2 %) catches a loss of the recovery at every corner. In the sweep it reads
0.057 % at slow. The largest error of the sweep, 0.058 % (slow, 0.6 V for 100 ns, en from the
IP's supply), differs from it by 0.001 %, and that dip let the first design come back at fast.

Sweep
-----

Every combination of three corners, dip levels of 0, 0.3 and 0.6 V, lengths of 100 ns and 1 us,
and en from either supply was run once on commit 4bdc3f7 with ``make dips``
(``tclsh benches/dip_sweep.tcl``), three runs at a time. The script runs a clean copy of the
commit and writes build/dips/results.txt. In the en supply column, logic is the steady logic
supply and IP the IP's supply node. Run time is the wall time of one run on one core while the
machine carried other work.

The clock came back in every case. The error is mostly the residual settling of the reference
after en, because copies of the bench that saved inner nodes read 98.80 MHz at tt and 83.90 MHz
at slow over the last 50 periods of the run. The cases differ by less than 0.005 % at a corner,
which is too little to rank them by their error.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 12 14 14 10

   * - Corner
     - Level (V)
     - Length
     - en supply
     - Error (%)
     - Before (MHz)
     - After (MHz)
     - Run (s)
   * - tt
     - 0
     - 100 ns
     - logic
     - 0.022
     - 98.79
     - 98.81
     - 356
   * - tt
     - 0
     - 100 ns
     - IP
     - 0.023
     - 98.79
     - 98.81
     - 365
   * - tt
     - 0
     - 1 us
     - logic
     - 0.022
     - 98.79
     - 98.81
     - 398
   * - tt
     - 0
     - 1 us
     - IP
     - 0.023
     - 98.79
     - 98.81
     - 407
   * - tt
     - 0.3
     - 100 ns
     - logic
     - 0.022
     - 98.79
     - 98.81
     - 374
   * - tt
     - 0.3
     - 100 ns
     - IP
     - 0.023
     - 98.79
     - 98.81
     - 385
   * - tt
     - 0.3
     - 1 us
     - logic
     - 0.022
     - 98.79
     - 98.81
     - 425
   * - tt
     - 0.3
     - 1 us
     - IP
     - 0.022
     - 98.79
     - 98.81
     - 428
   * - tt
     - 0.6
     - 100 ns
     - logic
     - 0.022
     - 98.79
     - 98.81
     - 375
   * - tt
     - 0.6
     - 100 ns
     - IP
     - 0.022
     - 98.79
     - 98.81
     - 373
   * - tt
     - 0.6
     - 1 us
     - logic
     - 0.022
     - 98.79
     - 98.81
     - 420
   * - tt
     - 0.6
     - 1 us
     - IP
     - 0.023
     - 98.79
     - 98.81
     - 417
   * - slow
     - 0
     - 100 ns
     - logic
     - 0.056
     - 83.85
     - 83.90
     - 321
   * - slow
     - 0
     - 100 ns
     - IP
     - 0.056
     - 83.85
     - 83.90
     - 309
   * - slow
     - 0
     - 1 us
     - logic
     - 0.057
     - 83.85
     - 83.90
     - 363
   * - slow
     - 0
     - 1 us
     - IP
     - 0.057
     - 83.85
     - 83.90
     - 401
   * - slow
     - 0.3
     - 100 ns
     - logic
     - 0.057
     - 83.85
     - 83.90
     - 372
   * - slow
     - 0.3
     - 100 ns
     - IP
     - 0.057
     - 83.85
     - 83.90
     - 374
   * - slow
     - 0.3
     - 1 us
     - logic
     - 0.057
     - 83.85
     - 83.90
     - 380
   * - slow
     - 0.3
     - 1 us
     - IP
     - 0.056
     - 83.85
     - 83.90
     - 407
   * - slow
     - 0.6
     - 100 ns
     - logic
     - 0.057
     - 83.85
     - 83.90
     - 338
   * - slow
     - 0.6
     - 100 ns
     - IP
     - 0.058
     - 83.85
     - 83.90
     - 329
   * - slow
     - 0.6
     - 1 us
     - logic
     - 0.056
     - 83.85
     - 83.90
     - 382
   * - slow
     - 0.6
     - 1 us
     - IP
     - 0.053
     - 83.85
     - 83.90
     - 384
   * - fast
     - 0
     - 100 ns
     - logic
     - 0.011
     - 115.14
     - 115.16
     - 362
   * - fast
     - 0
     - 100 ns
     - IP
     - 0.011
     - 115.14
     - 115.15
     - 368
   * - fast
     - 0
     - 1 us
     - logic
     - 0.011
     - 115.14
     - 115.16
     - 414
   * - fast
     - 0
     - 1 us
     - IP
     - 0.011
     - 115.14
     - 115.15
     - 457
   * - fast
     - 0.3
     - 100 ns
     - logic
     - 0.009
     - 115.14
     - 115.15
     - 416
   * - fast
     - 0.3
     - 100 ns
     - IP
     - 0.010
     - 115.14
     - 115.15
     - 423
   * - fast
     - 0.3
     - 1 us
     - logic
     - 0.009
     - 115.14
     - 115.15
     - 420
   * - fast
     - 0.3
     - 1 us
     - IP
     - 0.010
     - 115.14
     - 115.15
     - 432
   * - fast
     - 0.6
     - 100 ns
     - logic
     - 0.010
     - 115.14
     - 115.16
     - 388
   * - fast
     - 0.6
     - 100 ns
     - IP
     - 0.011
     - 115.14
     - 115.15
     - 389
   * - fast
     - 0.6
     - 1 us
     - logic
     - 0.010
     - 115.14
     - 115.16
     - 437
   * - fast
     - 0.6
     - 1 us
     - IP
     - 0.012
     - 115.14
     - 115.15
     - 448

Sweep on the drawn core
-----------------------

The sweep above ran before the core was drawn. On the drawn and extracted core the dips were run
in three parts, each on a clean copy of one commit with ``tclsh benches/dip_sweep.tcl``. The
clock came back in every case that ran, and every error is under 0.01 %.

The final design, commit 8dd2331, with the bias start-up feeding rbot (doc/design_notes.rst,
"Bias held in a false state by its start-up"), ran the three dip levels for 1 us with en from
the logic supply at every corner (``-corners "tt slow fast" -levels "0 0.3 0.6" -lengths 1u -en
steady``). The runs were made in three parts, two to three at a time beside other simulations,
so their run times vary with the load. The slow 0.3 V case is the CI case at slow.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 12 14 14 10

   * - Corner
     - Level (V)
     - Length
     - en supply
     - Error (%)
     - Before (MHz)
     - After (MHz)
     - Run (s)
   * - tt
     - 0
     - 1 us
     - logic
     - 0.005
     - 100.71
     - 100.70
     - 1696
   * - tt
     - 0.3
     - 1 us
     - logic
     - 0.003
     - 100.71
     - 100.70
     - 1623
   * - tt
     - 0.6
     - 1 us
     - logic
     - 0.003
     - 100.71
     - 100.70
     - 770
   * - slow
     - 0
     - 1 us
     - logic
     - 0.002
     - 83.06
     - 83.06
     - 1523
   * - slow
     - 0.3
     - 1 us
     - logic
     - 0.001
     - 83.06
     - 83.06
     - 1515
   * - slow
     - 0.6
     - 1 us
     - logic
     - 0.002
     - 83.06
     - 83.06
     - 1522
   * - fast
     - 0
     - 1 us
     - logic
     - 0.007
     - 120.73
     - 120.72
     - 766
   * - fast
     - 0.3
     - 1 us
     - logic
     - 0.008
     - 120.73
     - 120.72
     - 778
   * - fast
     - 0.6
     - 1 us
     - logic
     - 0.008
     - 120.73
     - 120.72
     - 854

Before that fix, the drawn core of commit 1ee12ea ran all twelve dips at tt
(``-corners tt -jobs 8``), and the drawn core with the same start-up, on a later commit that
the history does not keep, ran six of the twelve at slow before the sweep was stopped for the
fix (``-corners "slow fast" -jobs 3``). The other slow cases and the fast ones were not run on
those commits. Their start-up fed rtop, and these runs started in the bias's running state.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 12 14 14 10

   * - Corner
     - Level (V)
     - Length
     - en supply
     - Error (%)
     - Before (MHz)
     - After (MHz)
     - Run (s)
   * - tt
     - 0
     - 100 ns
     - logic
     - 0.004
     - 100.71
     - 100.70
     - 593
   * - tt
     - 0
     - 100 ns
     - IP
     - 0.003
     - 100.71
     - 100.70
     - 621
   * - tt
     - 0
     - 1 us
     - logic
     - 0.004
     - 100.71
     - 100.70
     - 734
   * - tt
     - 0
     - 1 us
     - IP
     - 0.003
     - 100.71
     - 100.70
     - 735
   * - tt
     - 0.3
     - 100 ns
     - logic
     - 0.003
     - 100.71
     - 100.70
     - 610
   * - tt
     - 0.3
     - 100 ns
     - IP
     - 0.003
     - 100.71
     - 100.70
     - 652
   * - tt
     - 0.3
     - 1 us
     - logic
     - 0.003
     - 100.71
     - 100.70
     - 789
   * - tt
     - 0.3
     - 1 us
     - IP
     - 0.003
     - 100.71
     - 100.70
     - 785
   * - tt
     - 0.6
     - 100 ns
     - logic
     - 0.004
     - 100.71
     - 100.70
     - 692
   * - tt
     - 0.6
     - 100 ns
     - IP
     - 0.003
     - 100.71
     - 100.70
     - 685
   * - tt
     - 0.6
     - 1 us
     - logic
     - 0.005
     - 100.71
     - 100.70
     - 755
   * - tt
     - 0.6
     - 1 us
     - IP
     - 0.003
     - 100.71
     - 100.70
     - 753

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 12 14 14 10

   * - Corner
     - Level (V)
     - Length
     - en supply
     - Error (%)
     - Before (MHz)
     - After (MHz)
     - Run (s)
   * - slow
     - 0
     - 100 ns
     - logic
     - 0.001
     - 83.06
     - 83.06
     - 1252
   * - slow
     - 0
     - 100 ns
     - IP
     - 0.001
     - 83.06
     - 83.06
     - 1225
   * - slow
     - 0
     - 1 us
     - logic
     - 0.001
     - 83.06
     - 83.06
     - 1380
   * - slow
     - 0
     - 1 us
     - IP
     - 0.001
     - 83.06
     - 83.06
     - 1476
   * - slow
     - 0.3
     - 100 ns
     - logic
     - 0.002
     - 83.06
     - 83.06
     - 1266
   * - slow
     - 0.3
     - 100 ns
     - IP
     - 0.001
     - 83.06
     - 83.06
     - 1260

Without the fix
---------------

The same bench on commit 8567e5a, which has neither the recovery nor the re-arm, ran the failing
case of the review and the CI candidates with three commands, one folder each:

* ``tclsh benches/dip_sweep.tcl -rev 8567e5a -corners "tt slow" -levels 0.3 -lengths 1u -jobs 1 -out build/dips_nofix``
* ``tclsh benches/dip_sweep.tcl -rev 8567e5a -levels 0.6 -lengths 100n -en dipping -out build/dips_nofix_ci``
* ``tclsh benches/dip_sweep.tcl -rev 8567e5a -corners fast -levels "0 0.3" -lengths 1u -en steady -jobs 2 -out build/dips_nofix_fast``

On that commit the reference was taken over periods 6 to 15 and the dip started at 0.25 us, so
its errors include more of the settling after en. No clock means no rising clk edge from 2 us
after the supply was back. Copies of the bench that saved inner nodes (tt and slow, 0.3 V and
0.6 V for 1 us) showed both ramps at the supply and q = qb = 1 in that state.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 20 12

   * - Corner
     - Level (V)
     - Length
     - en supply
     - Error (%)
     - Run (s)
   * - tt
     - 0.3
     - 1 us
     - logic
     - no clock
     - 261
   * - tt
     - 0.3
     - 1 us
     - IP
     - no clock
     - 271
   * - slow
     - 0.3
     - 1 us
     - logic
     - no clock
     - 245
   * - slow
     - 0.3
     - 1 us
     - IP
     - no clock
     - 245
   * - fast
     - 0.3
     - 1 us
     - logic
     - no clock
     - 241
   * - fast
     - 0
     - 1 us
     - logic
     - 0.118
     - 366
   * - tt
     - 0.6
     - 100 ns
     - IP
     - no clock
     - 198
   * - slow
     - 0.6
     - 100 ns
     - IP
     - no clock
     - 194
   * - fast
     - 0.6
     - 100 ns
     - IP
     - 0.118
     - 365

