CPU cost of the transistor loop
===============================

We timed 20 ns of the whole transistor deck before choosing how to run the
closed loop. The deck is the in-lock deck of the ``inlock`` bench
(``benches/loop_decks/inlock.sp``): ``pufloc`` with every block as
transistors, the logic through ``logic_cosim`` held in reset, the reference
driver and the 200 fF output load. It ran at tt with plain ``ngspice -b``
on one thread, with the signoff header and cell netlists of an ``inlock``
run at tt, trapezoidal integration and a 5 ps step.

==========================  =========================================
Item                        Value
==========================  =========================================
transistor instances        1219 (252 oscillator and divider, 956 TDC
                            and tuning, 11 bias)
transient analysis, 20 ns   176 s
parse and operating point   56 s
accepted time points        4251 (401 rejected)
Newton iterations           16619
==========================  =========================================

An ``m=`` group on a kit device is counted once, as ngspice solves it.
Counted device by device the deck holds about 1870 transistors.

At 8.8 s for each nanosecond, a settling run of 2 us would take about
5 hours a corner, against 30 minutes. The loop is therefore shown in the
specification's two runs: the ``loop`` bench settles with a behavioural
oscillator and dividers fitted at the corner, and the ``inlock`` bench runs
ten reference cycles on transistors alone.

Bench times
-----------

Wall times of the pieces of the benches at tt through ``signoff sim``, with
five to seven single-threaded simulations sharing the eight cores, every
deck on KLU:

==================  ===========  =========================================
Run                 Wall time    Note
==================  ===========  =========================================
oscillator point    1 min        each, 21 ns of ``pufloc_osc`` at 5 ps
resistor search     1 min        1.2 us, 50 ps cap, replica and logic only
TDC taps            under 1 min  3 ns of ``pufloc_tdc``
whole deck in lock  20 min       97 ns at 5 ps
settling run        29 min       1.18 us of ``pufloc_tdc`` with the models,
                                 before the run grew to 1.28 us
==================  ===========  =========================================

The settling run costs about 1.4 s a nanosecond at a 1 ns step cap and
1.85 s at 50 ps. Most time points fall on the edges of REF and DIV, where
the line, the interpolator, the samplers and the comparator switch, so a
larger cap gains little. A run with ``set xtrtol=7`` was 1.7 times faster
but moved the TDC word by one or two codes against a 5 ps run, so the
benches keep the trtol of 1 that ngspice sets for XSPICE devices.

At tt the ``loop`` bench took 36 minutes and the ``inlock`` bench 27, more
than the 30 minutes that CI aims at for the whole run (design note "CI
time"). Their ``minutes`` are set to 60.
