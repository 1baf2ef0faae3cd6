CPU cost of the transistor loop
===============================

The whole transistor deck is ``pufloc`` with every block as transistors, the logic through
``logic_cosim``, the reference driver and the 200 fF output load (``benches/loop_decks/inlock.sp``).
It holds 1872 transistor instances, 2802 counting each parallel device, of which 1178 are the TDC
and its tuning, 680 the oscillator, buffers, dividers and band retiming, and 14 the bias. A
nanosecond of it costs about 9.6 s of one core at tt, so a settling run of 2 us would take over
5 hours a corner. The loop is therefore shown in the specification's two runs:
``loop`` settles with a behavioural oscillator and dividers fitted at the corner, and ``inlock``
runs ten reference cycles on transistors alone.

Where the time goes
-------------------

30 ns of the in-lock deck at tt as it was before the band retiming and the present tuning circuits
(8.7 s a nanosecond), plain ``ngspice -b`` on one thread, trapezoidal integration with a 5 ps cap,
KLU, while other runs shared the machine:

==========================  =========================================
Item                        Value
==========================  =========================================
transient analysis          260.6 s
operating point             26 s
accepted time points        6373 (613 rejected)
Newton iterations           25036, 3.6 a point
device evaluation           196 s, 75 % of the transient
factor and solve            26 s
==========================  =========================================

The 5 ps cap, which the tank needs at 4 GHz, sets 200 points a nanosecond, and the run took 212.
The shorter steps come evenly, about 50 a nanosecond, on the 4 GHz edges of the buffers and the
divider, not on the REF and DIV edges. The cost of a point is the evaluation of every device,
including the TDC's, which switch only near the REF and DIV edges.

What was tried
--------------

On the same 30 ns, each against the plain run:

===========================  ===============  ===============================================  ======
Change                       Transient        Effect on the run                                Kept
===========================  ===============  ===============================================  ======
``.option bypass=1``         234.5 s (-10 %)  tank start phase moved 28 ps; the held run then  no
                                              matched the whole deck to 3 ps instead of 0.3
``.option reltol=2e-3``      218.3 s (-16 %)  DIV edges 1.6 ps off after 30 ns and drifting,   no
                                              half a fine code of frequency
``.save`` of the six traces  257.9 s (-1 %)   none; 838 MB instead of 1130 MB after 30 ns      yes
coil current at the          no gain          full swing from the first cycle, but the         no
operating point                               frequency settled no sooner
===========================  ===============  ===============================================  ======

The coil-current start put 28 mA through the coil at the operating point, from a source released
at time zero, which is the coil's peak current at full swing. The tank then swung fully from the
first cycle, but the frequency settled on the same schedule as with the 5 fC kick, because the
bank's switched-off plates and the tail settle for 6 to 8 ns after the codes arrive. Codes driven
from the operating point by sources instead of the logic settled to a frequency 95 ppm (3.4 fine
codes) lower than the codes from the logic, so the fits keep the logic's code path. Both runs
were made on the coarse bank before its pull-ups were changed.

The start of the whole deck is now set by the logic. The first tracked sample is the fifth DIV
edge, about 35 ns into the run (design note "Loop, in-lock and compare benches"), and the writes
take no reference cycle of their own. The initial condition that does pay is IREF's: started at
its level, it removes a 100 ns drift of the DCO that would otherwise fill every window (design
note "Replica start and the DCO's bias").

Bench times
-----------

The three benches start last in the sign-off run, so their length is its tail. We timed each
ngspice run of a bench from the file times of its folder, at tt through ``signoff sim`` with one
thread. The runs before the cuts had the machine nearly to themselves. The runs after them shared
it with six to eight other simulations, which made the same run up to 1.5 times longer (an
oscillator point took 107 to 134 s against 63 to 92 s), so the two columns of a bench compare
the number and length of the runs rather than their seconds.

=====================  ===========  ===========  ===========  ===========  ===========  ===========
Run (s of one core)    loop before  loop after   inlock       inlock       compare      compare
                                                 before       after        before       after
=====================  ===========  ===========  ===========  ===========  ===========  ===========
model measurement      none         none         none         none         316          593
resistor search        30           27           33           27           none         none
oscillator points      482 (6)      453 (4)      453 (6)      706 (6)      444 (6)      314 (2)
TDC taps               18           17           19           19           18           22
coarse sweep           99           77           94           113          134          114
fine sweep             146          none         169          240          373          191
oscillator held run    none         none         none         none         213          none
main run               1354         958          1014 + 775   1937         2549         2831
``cpu_total_s``        2129         1521         2555         3029         4024         4065
=====================  ===========  ===========  ===========  ===========  ===========  ===========

The cuts:

- ``.option vntol=1e-4 abstol=1e-10`` on the whole deck. We did not time it alone in these runs.
  The first five DIV edges of the in-lock run, which come before the filter's first update, moved
  by at most 0.09 ps against the run before the cut. Both runs put them 0.5 to 0.7 ps ahead of
  the oscillator run at the preset codes.
- At tt the in-lock run and the spur run are one run of 167.8 ns, against 119.5 ns and 82.7 ns.
  The run holds the loop in lock for the spur window and then takes the phase error as a REF
  step (design note "Loop, in-lock and compare benches"). At ss and ff the run is the plain
  in-lock run as before.
- The loop bench makes no oscillator run at the preset code, because its DCO model is anchored on
  the survey line, and takes the lock point from the coarse sweep. That removes two oscillator
  points and the fine sweep, about 300 s alone.
- The compare bench takes its first code and the fine step from the model measurement that it
  makes anyway, so only the runs at the code itself are left. At tt the model put 4 GHz at FINE
  314 and two runs moved it to 316, the code that the survey had found.

The model measurement of the compare bench grew from 316 s to 593 s with the segmented coarse
bank, of which 472 s are its fine run. Its length is set by the model bench and is not cut here.
The model bench has since moved its fine codes and kicks to the directly driven bank and its hop
to a run of its own (design note "Loop model", section Run time). The compare times in this
note predate that change.

Scaled by the runs' costs on a quiet machine, the benches after the cuts take about these
lengths alone at tt:

=======  =============================================================  =============
Bench    Runs                                                           Minutes alone
=======  =============================================================  =============
loop     preparation 460 s, settling at 0.77 s a ns until LOCK is held  about 19
inlock   preparation 770 s, whole deck 167.8 ns at 7.9 s a ns           about 35
compare  model about 420 s, preparation 430 s, whole deck 271 ns        about 54
=======  =============================================================  =============

The settling run ends once LOCK has been high for 16 cycles, so its length follows the lock time.
It locked after 0.73 us in the run after the cuts and after 1.62 us in the run before them, at
preset codes one apart, and at the 2.5 us cap the loop bench would take about 38 minutes. At ss
and ff the in-lock run has no spur window and is 119.5 ns long, about 28 minutes a bench.

The in-lock and compare benches remain the longest of the sign-off run. The six oscillator points
(450 s alone) and the two sweeps (260 s) are now most of the in-lock preparation. The four survey
points could be shortened to 20 ns. In the oscillator runs at the preset codes of the in-lock
bench, the frequency over 12 to 20 ns was within 0.01 fine codes of that over the last 8 ns at tt
and within 0.9 codes at ss, which is enough for the band and the slope but not for the preset.
