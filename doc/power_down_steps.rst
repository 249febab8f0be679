Time steps of the power-down benches
====================================

The wake, pd_pulse and pd benches came after the time-step study of the other whole-IP benches
(Time-step study), so their maximum step was chosen in a study of their own, by the same rule:
the largest step whose figures stay within their bounds of a 20 ps reference. Each case below
is a copy of a bench's decks from a ``signoff sim`` run folder with only the maximum step
changed, run on the working tree committed as e4a2abc with the extracted core (the pd_pulse
case at tt one latch edit earlier, an edit that does not act with en high). The
40 ps figures
are those of the ``signoff sim`` run itself. The CPU seconds are the decks' user time, with up
to eight runs sharing the 8 cores, so they compare steps as ratios. The 40 ps runs were not
timed.

=================  ===================
figure             bound
=================  ===================
wake_time_ns       0.5 %
wake_error_pct     0.05 points
first_high_pct     0.05 points
min_pulse_pct      0.05 points
pd_current_ua      0.1 %
=================  ===================

Wake bench (three decks at tt, two at slow):

======  ======  =======  ===========  =============  ===========  ==============
corner  step    CPU s    wake_time    wake_error     period       first_high
======  ======  =======  ===========  =============  ===========  ==============
tt      20 ps   424      351.38 ns    0.0275 %       9.9251 ns    50.969 %
tt      40 ps            351.25 ns    0.0245 %       9.9216 ns    50.973 %
tt      80 ps   235      350.94 ns    0.0334 %       9.9138 ns    50.965 %
slow    20 ps   517      492.77 ns    0.3608 %       12.0370 ns   51.289 %
slow    40 ps            492.76 ns    0.3581 %       12.0369 ns   51.286 %
slow    80 ps   314      492.42 ns    0.3724 %       12.0286 ns   51.291 %
======  ======  =======  ===========  =============  ===========  ==============

At 80 ps the wake time moved by at most 0.09 % and the wake error by at most 0.014 points, so
the wake bench runs at 80 ps. The settled period moved by 0.08 %, which enters the wake error
only as a ratio between periods of the same run.

pd_pulse bench (nine decks at each corner):

======  ======  =======  ==============  ===========
corner  step    CPU s    min_pulse       period
======  ======  =======  ==============  ===========
tt      20 ps   83       49.231 %        9.8782 ns
tt      40 ps            49.229 %        9.8750 ns
tt      80 ps   54       49.241 %        9.8645 ns
slow    20 ps   143      48.692 %        12.0341 ns
slow    40 ps            48.693 %        12.0341 ns
slow    80 ps   86       48.690 %        12.0251 ns
======  ======  =======  ==============  ===========

The narrowest pulse moved by at most 0.010 points at 80 ps, so the pd_pulse bench runs at 80 ps.

The pd bench holds the operating point with pd high, so nothing in it switches. At fast, on the
working tree before the wake count became a charge pump, it read 0.70018 uA at 40 ps, and 0.70018 uA
at 1 ns and at 4 ns in 5.6 and 3.4 CPU seconds, so it runs at 4 ns.
