CI time
=======

A whole ``.ci/run`` builds the Verilated logic, runs the project's own tests
and then signs off signoff/pufloc.toml on the eight cores of this machine.
Sign-off starts its runs in the order of the locked rows (dco, tdc, rat, then
model, compare, loop, inlock and logic, then the project's own rows), eight at
a time, and reruns the rows of the faults at the end. The whole run must end
within 70 minutes, which is 560 core-minutes with the build and the tests.

The last whole run took 92 minutes, about 720 core-minutes of sign-off. Every
simulation is single-threaded, so its CPU time is its cost in core-minutes. In
the last whole run a simulation took about 1.7 times the CPU time that the
same simulation took here with four to seven others on the machine (dco 13
against 7.5 minutes, tdc 32 to 37 against 21).

Cost of each bench
------------------

"Measured here" is the user time of one run through ``signoff sim`` at tt,
with four to seven other simulations sharing the cores. For loop and inlock it
is the wall time at tt from the design note "CPU cost of the transistor loop".
"Full load" is the wall time of the runs in the last whole CI run.
Core-minutes are runs times the full-load time, or 1.7 times the time measured
here where there is no full-load figure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in sign-off
     - Measured here, min
     - Full load, min
     - Core-minutes
     - Share
   * - tdc, mismatch samples
     - 8
     - 19.3
     - 32 to 37
     - 276
     - 47 %
   * - loop
     - 3
     - 36
     - 31 to 41
     - 108
     - 18 %
   * - dco
     - 6
     - 6.0 to 7.5
     - about 13
     - 78
     - 13 %
   * - inlock
     - 3
     - 27
     - 20 to 28
     - 72
     - 12 %
   * - rat
     - 50
     - 0.5
     -
     - 43
     - 7 %
   * - div
     - 3
     - 0.9
     -
     - 5
     - 1 %
   * - build and tests
     - 1
     - 1.8
     -
     - 2
     - under 1 %
   * - tdc, plain runs
     - 3
     - 0.3 (20.9 before)
     - 32 to 37 before
     - 1.5 (102 before)
     - under 1 %
   * - model
     - 3
     - not measured yet
     -
     -
     -
   * - compare
     - 3
     - not measured yet
     -
     -
     -
   * - logic
     - 1
     - not measured yet
     -
     -
     -
   * - faults
     - 3 faults, each row at every corner
     - not measured yet
     -
     -
     -

The shares are of the 585 core-minutes of the measured benches. The rat
bench has two plain runs at tt for the spread rows and 48 mismatch samples for
rat_corners and rat_in_range (eight samples at three corners and two
temperatures). The tests figure is ``make cosim test`` in a clean clone with an
empty HOME, in which three tests of the logic and the loop stopped early with
errors, so a passing run will take longer.

The measured benches alone already exceed the 560 core-minutes, before the
model, compare and logic benches and the faults. The compare bench runs 30
reference cycles (240 ns) of the whole transistor deck at each corner. At the
8.8 s a nanosecond of the design note "CPU cost of the transistor loop" that
is about 35 CPU-minutes a corner, or some 180 core-minutes under full load.
That figure is an estimate from the note, not a run of the bench.

TDC bench
---------

The tdc_step row judges the mean step at tt, ss and ff, and the tdc_dnl row
judges the code density over eight mismatch samples at tt only. The plain runs
now take the step from one edge. The bench times the D input and the clock of
every flip-flop and takes the mean spacing of their differences, which gives
the step without sweeping the code density. The deck tells a mismatch sample
from a plain run by the kit's MC_MM_SWITCH and sweeps only in a sample, and
benches/dnl.py fails a sample (SIGNOFF_SEED set) that left no sweep.

.. list-table::
   :header-rows: 1

   * - Corner
     - One edge, ps
     - Code density, ps
   * - tt
     - 6.689
     - 6.694
   * - ss
     - 8.549
     - 8.548
   * - ff
     - 4.679
     - 4.637

The two agree to 0.005 ps at tt and ss. At ff the code density holds 3.7
samples a code, and the difference of 0.04 ps is one sample over the 31 codes.
A plain run now takes 16 s of CPU time in place of 21 minutes, which saves
about 100 core-minutes of the whole run.

A mismatch sample sweeps about 180 vernier cycles of 8 ns. At tt each cycle
holds 214 accepted time points, 58 rejected ones and 1175 Newton iterations,
and matrix loading (the device models) takes 79 % of the time. The points of
one cycle fall as follows.

.. list-table::
   :header-rows: 1

   * - Part of the cycle (after the REF source edge)
     - Points
     - Typical step
   * - 0 to 1 ns, rising edges, line, taps and decisions
     - 88
     - 8 ps
   * - 1 to 3.75 ns, quiet with REF high
     - 14
     - 200 ps
   * - 3.75 to 6.75 ns, falling edges and the line's reset
     - 105
     - 8 to 35 ps
   * - 6.75 to 8 ns, quiet with REF low
     - 7
     - 200 ps

The line resets slowly, so its 32 taps fall one after another over about
2 ns, and the reset costs as many points as the decisions. The quiet parts
cost only a tenth of the cycle.

Sweep trials not kept
---------------------

We ran 24 vernier cycles in the middle of the code range at tt without
mismatch with plain ngspice on the deck that signoff wrote, and counted the
cycles whose count of ones differed from the present deck. Stopping and
resuming the same run moved one decision, which is the floor of this test.

.. list-table::
   :header-rows: 1

   * - Change
     - Accepted points
     - Newton iterations
     - Decisions moved
   * - Largest step 1 ns in place of 200 ps
     - -7 %
     - -4 %
     - 1 of 24
   * - REF period 6 ns (3.5 ns low)
     - -4 %
     - -2 %
     - 2 of 24
   * - Source edges of 20 ps in place of 50 ps
     - +3 %
     - +0.5 %
     - 2 of 24
   * - DIV high for 6.3 ns, so that the flip-flops stay closed through the
       line's reset
     - +7 %
     - +7 %
     - 3 of 24
   * - Sine sources, which set no breakpoints
     - -16 %
     - -5 %
     - 4 of 24
   * - trtol=2
     - -24 %
     - -21 %
     - 1 of 24
   * - itl4=30 or abstol=1e-10
     - 0
     - 0
     - 0

- The two changes that gained most were checked further. trtol=2 over the
  whole plain sweep at tt moved 34 of 182 decisions and the code edges by -1
  to +3 samples, and the DNL rose from 0.31 to 0.48 LSB with bins of 4 to 8.
  The largest step of 1 ns, run on three of the eight mismatch samples, moved
  6 to 9 decisions in each and code edges by up to 3 samples, although the
  DNL figures stayed within 0.014 LSB. Neither was kept, because the decisions
  moved for a gain of at most a fifth.
- Sources without breakpoints need a smooth edge. With tanh-shaped edges of
  about 40 ps the simulator stepped over the first REF edge in a single time
  step.
- DIV held high through the reset does not help, because the DIV falling
  edge then needs its own points instead of sharing those of the reset.
- itl4 and abstol change nothing, so the rejected points are all set by the
  truncation error.

The sweep therefore keeps trtol=1, a largest step of 200 ps and REF at
125 MHz. Its decisions are reproducible only to one to three vernier steps
whenever the sequence of time steps changes, which is below the quantisation
of about 5.4 samples a code but worth knowing when two DNL figures are
compared.

DCO bench
---------

One dco run at tt and -40 C took 357 s of CPU time in plain ngspice, with
99,500 time points of 5 ps and 396,000 Newton iterations. The phases share it
as follows.

.. list-table::
   :header-rows: 1

   * - Phase
     - Simulated time, ns
     - CPU time, s
   * - A, every band at both fine ends
     - 201
     - 137
   * - B, every thermometer and binary boundary in the top band
     - 247
     - 183
   * - C and D, fine gain and the 4 GHz operating point
     - 28
     - 20
   * - Temperature drift, two short runs
     - 18
     - 15

Phase B needs both codes of each of its 36 boundaries and the four readings of
the step from 15 to 16, each after 1.5 ns of settling and over five tank
periods (design notes "Fine steps hidden by the solver tolerance" and "Fine
steps scattered by the period measurement"). Half of phase A is the settling
of the coarse bank after each band change, set by the bit that moved. We made
no cut. The band settling waits can shrink once the coarse bank settles
faster, which would save up to about 60 ns (12 %) of each run.

Earlier changes
---------------

- The tdc sweep stops at the first DIV edge that finds every flip-flop at one,
  and starts a tenth of a line cell after the first D input crosses. The first
  code above zero still comes 8 to 16 samples into the sweep in the mismatch
  samples.
- Every deck uses KLU. On 12 vernier cycles of the tdc deck it cut factor and
  solve time from 27 s to 11 s.
- The inlock bench takes the DIV edge that it places REF against from the
  fit's own run at the preset codes.
