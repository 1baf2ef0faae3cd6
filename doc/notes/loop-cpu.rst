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
(450 s alone) and the two sweeps (260 s) were then most of the in-lock preparation, and they have
since been cut (section Preparation runs).

Preparation runs
----------------

In the whole run of commit ecacbe8, with eight simulations on the eight cores, the three benches
spent 9 to 16 minutes a corner on runs before their main run. The sweeps for the lock point were
runs of 8 ns REF and DIV cycles at the 5 ps step, most of each cycle spent waiting for the line to
rest, and every oscillator point was a 24 ns run, even where it only chose a band. Three changes
cut these runs. None of them changes what the main runs are given.

- Lock point. Each reading is a run of its own from the operating point, where the line is at
  rest: the REF source edge at 0.5 ns, DIV at the interval under test, the word and Q16 read
  1.5 ns after DIV, and the run stops 0.1 ns later, about 2.6 ns in all. The three coarse
  readings are those of the coarse sweep. The fine grid keeps its six points across 1.5 steps,
  but sampler 16 turns only once along it, so a bisection reads the two neighbours of the turn in
  three readings, and the threshold is the same midpoint. A bisection cannot see a sampler that
  turns twice on the grid, which the whole sweep used to reject.
- Oscillator. A run that only chooses codes is cut short and fitted over its last 4 ns: the band
  points (BAND 32 and 40) run 14 ns, the line through FINE 256 and 384 of the in-lock bench 20 ns,
  and the compare bench's first run at the model's code 20 ns. The runs at the preset code keep
  24 ns and the 8 ns window, because their table is the open loop, and so do the loop bench's
  line runs, which are its preset and its DIV shape.
- Resistor search. The run stops 20 ns after CMPEN falls instead of at 1.2 us. The search ended at
  0.41, 0.79 and 0.70 us at tt, ss and ff.

We chose the lengths on the tables of the oscillator runs of commit ecacbe8, cut at earlier stops.
Against the full 24 ns with its 8 ns window, a 14 ns run with a 4 ns window read up to 0.9 MHz
high at ss and 0.15 MHz at tt and ff, under a sixteenth of a band, and a 20 ns run read within
21 kHz at every corner. With those errors the band, the line's code and the gain came out as
before at all three corners. A 16 ns line run read up to 262 kHz high at ss, which moved the
line's code by two and would have cost a third run at the code.

What the main runs depend on came out the same as in the run of commit ecacbe8:

.. list-table::
   :header-rows: 1

   * - Figure
     - inlock tt
     - inlock ss
     - inlock ff
     - compare tt
     - compare ss
     - compare ff
     - loop tt
     - loop ss
     - loop ff
   * - band, fine
     - 38, 315
     - 53, 296
     - 21, 145
     - 38, 316
     - 53, 296
     - 20, 280
     - 38, 315
     - 53, 296
     - 21, 145
   * - resistor code, gain
     - 9, 106
     - 0, 120
     - 15, 90
     - 9, 106
     - 0, 119
     - 15, 91
     - 9, 106
     - 0, 120
     - 15, 90
   * - lock interval, ps (before)
     - 458.113 (458.116)
     - 585.547 (585.548)
     - 352.565 (352.562)
     - 458.113 (458.110)
     - 585.547 (585.548)
     - 352.559 (352.556)
     - 457.654 (457.654)
     - 588.459 (588.459)
     - 353.951 (353.952)

The preset frequency and the TDC step printed the same to six digits in every run. The lock
interval moved by a few femtoseconds, because the intervals are measured on the waveforms of
other runs. The main decks were compared line by line with those of commit ecacbe8. The in-lock
decks at tt, ss and ff and the compare deck at ss were the same. The compare decks at tt and ff
placed 16 and 4 REF edges, from the first tracked sample to the step, 10 fs earlier (the last
digit of the PWL times), and every other line was the same. The loop bench's settling decks
differ in the model's band step (14.828 against 14.826 MHz at tt), which comes from the shorter
band runs, and in its base frequency, so the model's frequency at the preset band moved by 27 Hz
at tt, 22 Hz at ss and 87 Hz at ff. The band does not change in the settling run.

Whole-deck checks
-----------------

Two main runs at tt checked that the figures do not move. Both ran as ``signoff sim
signoff/pufloc.toml BENCH --corner tt`` on commit 5f7a05c, and are set against the same benches
in the whole run of commit ecacbe8. The figures are from the schematic,
with the whole transistor deck for compare and the behavioural DCO and dividers for loop.

========================  ===========  ===========
Figure                    Before       After
========================  ===========  ===========
compare.transistor_min    -70.1403 ps  -70.1389 ps
compare.transistor_end    -4.63533 ps  -4.63553 ps
compare.model_min         -70.6204 ps  -70.6204 ps
compare.worst_cycle       5            5
compare.step_error_pct    2.2716       2.25827
loop.start_error          13           13
loop.settling_us          0.199954     0.199954
loop.lock_us              0.727607     0.727607
loop.locked_cycles        82           82
loop.fine_mean            315.594      315.594
loop.locked               1            1
========================  ===========  ===========

The loop's figures are the same to every printed digit. In the compare run the REF edges from the
first tracked sample to the step came 10 fs earlier, so the interval before the step and with it
the whole transistor response moved by about 10 fs, 0.013 % of the 69.9 ps step. The model's
response did not move. The in-lock bench needs no check at tt, since its deck is the same.

Preparation CPU
---------------

Seconds of one core, the sum of the preparation runs of each bench and corner. Before: the file
times of the whole run of commit ecacbe8. After: ``cpu_preparation_s`` of the runs named below,
or the file times where a run stopped before printing it, with six to eight simulations on the
eight cores in both. Where both were read in one run, the two agreed to 2 s.

=========  ======  ======  ======  ======  ======  ======  ======  ======  ======
Bench      tt      tt      tt      ss      ss      ss      ff      ff      ff
           before  after   cut     before  after   cut     before  after   cut
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======
inlock     921     402     56 %    998     542     46 %    927     549     41 %
compare    769     483     37 %    717     479     33 %    835     582     30 %
loop       517     386     25 %    582     508     13 %    668     513     23 %
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======

The runs after the cuts are those of the tables above, on commit 5f7a05c. Those at ss and ff and
the in-lock run at tt were stopped once their main deck was written, and the in-lock figure at tt
is from file times. Together the nine preparations went from 116 to 74 core-minutes. The compare
run at ff, which ends the whole run, starts its main deck some four minutes sooner.

Each part of the preparation, in seconds summed over the three corners (file times):

====================  ===========  ===========  ===========  ===========  ===========  ===========
Runs                  inlock       inlock       compare      compare      loop         loop
                      before       after        before       after        before       after
====================  ===========  ===========  ===========  ===========  ===========  ===========
model measurement     none         none         629          678          none         none
resistor search       155          95           none         none         139          111
oscillator            1583         1026         514          429          1223         1029
TDC taps              70           55           62           57           65           58
lock point            1038         325          1116         379          340          203
====================  ===========  ===========  ===========  ===========  ===========  ===========

The cuts fall short of half for compare and loop, and for inlock at ss and ff. The compare bench
keeps the model measurement (about 220 s a corner), which is set by the model bench, and a full
oscillator run at the preset code. The loop bench keeps its two full line runs, which are its
preset and its DIV shape, and its coarse readings. At ss the band runs point at band 55 and the
line there moves the band to 53, so the in-lock bench makes seven oscillator runs and the loop
bench four full line runs. At ff every oscillator run takes longer than at tt. A single reading
still costs 13 to 28 s, of which about 1 ns of run is lead and read-out after the decision.

Settling run of the loop bench
------------------------------

The settling run at tt of commit ecacbe8 took 1367 s by its file times for 890 ns, 28715 time
points at about 48 ms each, and that of the loop run at tt above took 1023 s of CPU. Counted by
their place in the reference cycle, after the first 40 ns:

==================================  =====  =====  =====
Time points a cycle                 tt     ss     ff
==================================  =====  =====  =====
0 to 1.1 ns after REF rises         75     69     81
1.1 to 3.85 ns                      6      10     5
3.85 to 5 ns (REF and DIV fall)     63     53     75
5 to 8 ns                           109    97     104
==================================  =====  =====  =====

The traces that the run keeps do not move from 5 to 8 ns. To see what does, we ran one REF
cycle of the reading deck for 10 ns with every node kept, at tt and at ss, in plain ngspice on
copies of the reading decks of the in-lock runs above with DIV falling 3.5 ns after it rose
(drawn TDC core, RAT code 9 and 0). These copies are not part of the project. After REF falls,
the reset travels down the line six to seven times slower than the rising edge (54 ps a tap at
tt against 8.7 ps), and each tap and each sampler's input stage switches in turn:

==========================================  ========  ========
After REF falls at the pin                  tt        ss
==========================================  ========  ========
D0 falls                                    0.72 ns   0.97 ns
tap 16 falls                                2.05 ns   2.80 ns
tap 31 falls                                2.85 ns   3.94 ns
D4 falls                                    2.39 ns   3.36 ns
dummy taps past D4 fall                     3.26 ns   4.51 ns
next REF rise at the pin (125 MHz)          4.01 ns   4.05 ns
==========================================  ========  ========

Those 32 steps of 50 to 75 ps hold the time step near 25 ps, so about 40 % of the settling run's
points belong to the line's own reset. They are part of the design under test and stay. At ss
tap 31 is reset only 0.1 ns before the next REF edge reaches the pin, and the dummy taps 0.5 ns
before the rising edge reaches them, a margin that the design note "TDC core" had not measured
for the drawn line.

The bias, the 13 copies of the string replica and the comparator, whose clock is off, are still
through the run but are evaluated at every point. They are part of ``pufloc_tdc`` and load IREF,
REXT and REF as on the chip, so they stay too. The run stops 16 reference cycles after LOCK rises,
which the row needs. We changed nothing in the settling run.

