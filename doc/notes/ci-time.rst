CI time
=======

A whole ``.ci/run`` on a clean clone took 8159 s of sign-off, about 2 h 20 min
with the tests, on the eight cores of this machine. CI stops a run after
7200 s, so that state never finished there. The sign-off folder of that run
showed where the time went, with eight simulations sharing the cores:

==========================  ==========  ===============================
Bench                       Runs        Wall time of one run
==========================  ==========  ===============================
tdc                         11          about 40 min
loop                        3           about 45 min
inlock                      3           about 45 to 50 min
dco                         6           about 13 min
div, rat                    3, 8        a few minutes
==========================  ==========  ===============================

The tdc runs are the three corners and the eight mismatch samples of the
tdc_dnl row. Sign-off starts the runs in the order of the rows in the locked
limits, so the loop and inlock benches start only after every dco, tdc and
rat run has started, and their length adds to the end of the run. Listing
them first in the configuration does not change that.

Changes
-------

- The tdc sweep stops at the first DIV edge that finds every flip-flop at
  one (``stop when`` on an observer that sums Q0 to Q31), and starts a tenth
  of a line cell after the first tap input crosses, instead of 5 ps before
  it. Of the 242 samples at tt, 51 came after the last code and 24 before the
  first. The trimmed sweeps have 182 samples at tt, 242 at ss and 127 at ff
  (242, 289 and 193 before). The first code above zero came 16 samples into
  the sweep at tt and 8 to 16 in the mismatch samples, so the earlier start
  still leaves at least 10 ps before the first tap. Mean step and DNL moved
  only with the phase of the sweep against the taps: 6.694 ps and 0.31 LSB
  at tt (6.734 and 0.30
  before), 8.548 and 0.17 at ss (8.548 and 0.17), 4.637 and 0.35 at ff (4.64
  and 0.46). A run at tt took 26 minutes, at ss 31 and at ff 20, with three to
  seven runs sharing the cores.
- The loop's settling run is 0.1 us longer, for the ff corner (design note
  "Loop and in-lock benches"). That costs about 3 minutes a corner.
- Every deck uses KLU. On 12 vernier cycles of the tdc deck it cut factor and
  solve time from 27 s to 11 s and the run from 180 s to 151 s.
- The inlock bench takes the DIV edge that it places REF against from the
  fit's own run at the preset codes, which is the same deck as the former
  held run up to its 21 ns. That saves one 97 ns oscillator run a corner.

Tried and not kept
------------------

All on the tdc deck at tt with plain ``ngspice -b``, several runs sharing the
cores:

- ``trtol=3`` and ``trtol=7`` over the whole untrimmed sweep: 23 and 18
  minutes, where the trtol of 1 took about 40 in the CI run under a heavier
  load. The DNL rose from 0.30 to 0.82 LSB at both, with bins of 1 to 9 and 1
  to 10 samples where the trtol of 1 gives 4 to 7. The tdc bench and the loop
  decks keep a trtol of 1 (the loop decks get it from ngspice for XSPICE
  devices).
- ``method=gear``: 41 % more time points than trapezoidal integration.
- ``bypass=1``: under 5 % gained.
- A largest step of 1 ns in place of 200 ps: 6 % fewer Newton iterations,
  not kept, because the sweep's accuracy with it was not checked.

Result
------

``.ci/run`` on a clean clone of the changed project, with an empty HOME,
took 92 minutes in all (61 Python tests and 5 RTL benches, then 5382 s of
sign-off, SIGNOFF OPEN with 15 of 32 items passed). Under full load a tdc
run took 32 to 37 minutes, a loop run 31 to 41 and an inlock run 20 to 28.
The loop and inlock runs began 48 minutes into the sign-off, once the last
tdc samples and the rat runs had started, and the last of them set the end.

That is still three times the 30 minutes that CI aims at, so the item stays
on the pending list (ci_time). The tdc runs are the largest share. Their cost
is the 32 kit flip-flops and the line, evaluated at every time point of every
vernier cycle with the tight truncation control that the DNL needs.
