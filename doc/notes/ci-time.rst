CI time
=======

A whole ``.ci/run`` builds the Verilated logic, runs the project's own tests and then signs off
signoff/pufloc.toml on the eight cores of this machine. Sign-off starts its runs in the order of
the locked rows (dco, tdc and rat, then model, compare, loop, inlock and logic, then the project's
own rows), eight at a time, and reruns the rows of the faults at the end. CI lands only within
120 minutes, and this step aims at 70, which leaves room for the extracted TDC and the duty-cycle
corrector.

Every simulation is single-threaded, so its CPU time is its cost in core-minutes. A run takes
longer when the other seven cores are busy: in the last whole run that landed a simulation took
about 1.7 times its CPU time on a quiet machine (dco 13 against 7.5 minutes, tdc 32 to 37 against
21).

Cost of each bench
------------------

CPU minutes of one run through ``signoff sim`` at the named corner, on the schematic design of this
step, with four to eight other simulations sharing the machine, so they already hold part of the
slowdown of a whole run. Core-minutes are runs times CPU minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in sign-off
     - CPU minutes a run
     - Core-minutes
     - Run that gave it
   * - tdc, mismatch samples
     - 8
     - 11.7 to 18.4 (19.3 before the threshold search)
     - 120
     - tdc at tt, design note "TDC code density by threshold search"
   * - inlock
     - 3
     - 50.5 at tt, 37.4 at ss
     - 125
     - inlock at tt and ss, design note "CPU cost of the transistor loop"
   * - compare
     - 3
     - 67.8 at tt (model 9.8, whole deck 47.2)
     - 200
     - compare at tt, same note
   * - loop
     - 3
     - 25.3 at tt, 34.2 at ss, 28.7 at ff
     - 88
     - loop at the three corners, same note
   * - dco
     - 6
     - 9.5
     - 57
     - dco at tt (-40 and 125 C in 18.9 minutes)
   * - model
     - 3
     - 7.2 to 9.0 (11.4 before the separate hop run)
     - 24
     - model at the three corners, design note "Loop model"
   * - rat
     - 50
     - 0.5
     - 25
     - rat at tt
   * - hop
     - 3
     - 2.5 to 3.8
     - 9
     - hop at the three corners, design note "Band hop"
   * - dcc, mismatch samples
     - 24
     - 2.0 to 2.5
     - 54
     - dcc, eight samples at each of tt, ss and ff, design note "Duty-cycle corrector"
   * - div
     - 3
     - 0.9
     - 3
     - div at tt
   * - logic
     - 1
     - 1.8
     - 2
     - logic, design note "Logic bench around the model"
   * - flow (``make flow``, not in the whole run yet)
     - none
     - 19.3 on the original RTL; over 40 wall on the present one, unfinished
     - none
     - flow, design note "OpenROAD flow of the logic"
   * - tdc, plain runs
     - 3
     - 0.3
     - 1
     - tdc at tt
   * - faults
     - model and hop at three corners, logic once
     - as their benches
     - 35
     - the benches above
   * - build and tests
     - 1
     - 4
     - 4
     - ``make cosim test`` in a clean clone

The benches sum to about 690 core-minutes at the load of these runs, which is near 86 minutes of
eight cores before the whole run's own slowdown.

Whole run
---------

A whole ``.ci/run`` on a clean clone of commit 9130acb, with an empty HOME, took 112 minutes
(6730 s) and ended with SIGNOFF OPEN. The build and the project's tests took about 4 minutes, the
specification rows 5863 s and the three faults 646 s. In that run the command benches took these
CPU minutes:

=========  =====  =====  =====
Bench      tt     ss     ff
=========  =====  =====  =====
compare    57.6   51.3   70.9
inlock     45.1   34.4   41.5
loop       24.6   30.3   29.5
model      7.2    5.6    7.9
=========  =====  =====  =====

The run is within the 120 minutes at which CI lands. On this machine it was not within the 70 of
the logic and model step. CI's own
record of the submission of commit 923e361, which carries the same benches, gives 3449 s (57
minutes) for the whole ``.ci/run``, within the 70, so the pending row ci_time was removed.
Compare started about 25 minutes into the sign-off and
inlock about 35, once every tdc and rat run had started, and the last compare run ended some 98
minutes in, so these two benches set the run's length.

Drawn TDC core
--------------

The drawn core step adds the extracted core to every bench that holds the TDC, the resistor search
to every tdc run, the string replica of 13 copies to every deck with tdc_rat, and its own
configuration signoff/tdc_core.toml. A whole ``.ci/run`` on a clean clone of commit 2468dd0, with an
empty HOME, started at 23:47 UTC. Its compare and inlock runs at ff were stopped by their time-outs
of 120 and 90 minutes, and its sign-off of the specification rows took 9277 s (155 minutes), so
that run had no clean verdict here. The time-outs stay at 120 and 90 minutes: raising them would
only hide a cost that CI's own 120 minutes cannot carry. The costs in that
run:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU minutes a run
     - Before the drawn core
   * - tdc, mismatch sample
     - about 26 (wall time of a run with eight at once)
     - 12 to 18
   * - tdc, plain run with the search
     - 4.1 to 6.4 (runs of the TDC design note)
     - 0.3
   * - rat
     - 0.55 (30 CPU minutes for the 54 runs of the string replica note)
     - 0.4
   * - compare
     - 53.0 at tt, 46.6 at ss, over 104 at ff (stopped by the time-out)
     - 57.6, 51.3, 70.9
   * - inlock
     - 42.3 at tt, 31.8 at ss, over 70 at ff (stopped by the time-out)
     - 45.1, 34.4, 41.5
   * - loop
     - 31.0 at tt, 29.7 at ss, 36.0 at ff
     - 24.6, 30.3, 29.5
   * - signoff/tdc_core.toml
     - 16.6 in all, mostly its three core runs (design note "TDC core layout")
     -

The compare and inlock figures are the benches' own cpu_total_s prints. The tdc samples now set
the start of the run: the eight of them fill the machine for some 26 minutes before compare, loop
and inlock start, so those three form the tail as before. In that run three of the eight tdc
samples were killed when the machine's memory ran out (design note "TDC samples out of memory");
the deck now keeps only the nodes that it reads, and a sample's memory stays near 1 GB.

Cuts made in this step
----------------------

A cut may change how a bench measures, never what a row judges or how many samples it has.

- tdc. A mismatch sample reads the code density by a threshold search on the same 1.25 ps grid (a
  coarse pass every 5 ps and two halving passes, 96 to 108 readings) in place of 179 to 191
  vernier cycles. Side by side at one load it took 897 s against 1218 s. The plain runs time one
  edge through the line (0.3 minutes against 21).
- inlock. At tt one whole-deck run of 167.8 ns holds the loop in lock for the spur window and then
  steps REF, in place of two runs of 119.5 and 82.7 ns. At ss and ff the spur, which its row
  judges only at tt, is not measured.
- loop. The oscillator model is anchored on its fitted line (four oscillator runs in place of
  six), and the lock point comes from the coarse sampler sweep.
- compare. The preset codes come from the model's own DCO measurement, with only the runs at the
  preset itself.
- Whole deck. ``.option vntol=1e-4 abstol=1e-10`` gave 7 % on 40 ns, with DIV edges within 0.05 ps.
  ``bypass=1`` (-10 %) and ``reltol=2e-3`` (-16 %) moved the results and were not kept.
- model. The fine codes and charge kicks run on the directly driven bank, and only the hop runs
  through the retiming flip-flops, which add some 370 transistors to every time point.

Where the time still goes
-------------------------

The whole transistor deck costs about 9.6 s of one core a nanosecond at tt, and the compare bench
needs 30 reference cycles (240 ns) of it after the step, so compare alone is some 45 CPU-minutes a
corner. The inlock bench spends some 20 of its minutes on oscillator points and sampler sweeps that
place the lock point, and the tdc samples are over 100 readings of a full transistor TDC each.
Because sign-off starts compare, loop and inlock only after every tdc and rat run has started,
those three benches form the tail of the run.

Corrector and datasheet step
----------------------------

CI's own record of the landing of commit d7fe073 gives 6120 s (102 minutes) for the whole
``.ci/run``, within CI's 120 minutes but not within the 70, 75 and 80 minutes that the three steps
aim at. A whole ``.ci/run`` on a clean clone of commit ecacbe8 here, with an empty HOME, took
136.6 minutes and ended with SIGNOFF OPEN (only the six flow rows open, faults 3 of 3 caught in
605 s), signoff/tdc_core.toml passing beside it. The flow bench is not in that run. Some of its
time was shared with two niced whole-deck runs and an OpenROAD run outside it. Start and length of
its runs, in minutes from the start of ``.ci/run`` (file times of the run folders):

===============  ===========  =========================
Runs             Start        Wall time
===============  ===========  =========================
dco (6)          3.5          10.4 to 11.7
tdc plain (3)    3.5 to 11    7.8 to 13.4
tdc samples (8)  13.9 to 25   33.5 to 39.8
model (3)        57.5         3.5 to 4.6
compare (3)      58           53.2, 47.2, 66.0
loop (3)         58 to 61     31.5, 29.7, 46.5
inlock (3)       62 to 88     41.3, 33.0, about 38 (ff)
dcc (24)         89.5 to 110  1.9 to 2.7
===============  ===========  =========================

The CPU prints of the command benches: compare 3069, 2722 and 3840 s (whole deck 2322, 2025 and
3027 s), inlock 2387, 1902 and 2261 s, loop 1818, 1718 and 2685 s, model 203 to 266 s. The
corrector's 24 runs fill cores that the whole-deck benches leave idle and added no length to the
run. The run's length is still set by the eight tdc samples, which hold the machine from 14 to 58
minutes before the whole-deck benches may start, and by compare at ff, which ends at 124 minutes.

A largest step of 1 ns in the tdc deck cut a sample by 15 % but moved its decisions (design note
"TDC code density by threshold search"), so it was not kept. The next cuts are a cheaper sample
(each reading is some 310 timepoints of a full transistor TDC at about 25 ms each) and a shorter
compare at ff.

Cuts for the landing
--------------------

CI's record of the submission of commit b00b2cb ended at its limit of 7200 s, so that commit did
not land. The cuts below change how benches measure, never what a row judges or how many samples
it has. Each figure comes from the runs of the design note it names, taken with six to eight other
simulations on this machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cut
     - CPU before and after
     - Design note
   * - tdc
     - The resistor search runs in a deck of its own (replica, bias, comparator and logic), and the
       one edge and the readings in a second deck of drivers, core and samplers with the searched
       code held on RAT. The readings' REF is high 1.5 ns of a 5.5 ns cycle.
     - sample about 27 to 17.2 to 19.3 minutes; plain run 4.1 to 6.4 to 0.5 to 0.8 minutes
     - TDC code density by threshold search
   * - compare, loop, inlock
     - Each lock-point reading is a short run from the operating point, the fine grid is read by
       bisection, the runs that only choose codes are shorter, and the resistor search stops after
       the search.
     - preparation 116 to 74 core-minutes over the nine runs (inlock at tt 921 to 402 s, compare
       at ff 835 to 582 s)
     - CPU cost of the transistor loop
   * - dco
     - Each window ends at its last crossing, three periods a fine code, and the two drift runs
       that no row read are left out.
     - 84 % at tt and 76 % at ff of the earlier run, side by side
     - DCO design
   * - model
     - The hop run stops once past its last hold, on a source breakpoint, and the fine run
       without kicks ends after its last window.
     - 93 % at tt, every figure the same
     - Loop model
   * - own tests
     - ``make check`` runs them beside the sign-off, not before it.
     - about 2.7 minutes of one core off the run's length
     -

A whole ``.ci/run`` on a clean clone of commit 1c57b15 here, with an empty HOME, took 98.1
minutes (00:33:46 to 02:11:54 UTC), against 136.6 for ecacbe8. The sign-off of the specification
rows took 5496 s and the three faults 366 s, all caught. It ended SIGNOFF FAIL on one row,
logic_bench, whose bench case still expected a trim after a written duty code (design note
"Logic bench and the kept duty code"), since corrected and rerun alone. The eight tdc samples ran
from 2 to 9 minutes in to about 30, compare started 33.5 minutes in, and compare and inlock at ff
ended near 95 minutes. CPU prints: compare 2753, 2433 and 3410 s, inlock 1950, 1457 and 1768 s,
loop 1659 and 1537 s at tt and ss. The run is still over the 70, 75 and 80 minutes aimed at
(pending row ci_time).

REF sample step
---------------

The model bench now runs its TDC deck for 11 ns at the corner and at each other temperature end,
and its lock runs hold four start phases at each of those temperatures and a release case at each.
Its CPU prints in the whole run below were 190, 130 and 155 s at tt, ss and ff. The bench of
commit 43b19cb printed 108 s at tt in ``signoff sim signoff/pufloc.toml model --corner tt`` with
nothing else running, and that of commit 03c8cc9 164 s beside two other model runs. The compare bench measures the corner's TDC only.

A whole ``.ci/run`` on a clean clone of commit 6bddca6 here, with an empty HOME, took 41.2 minutes
(17:24:50 to 18:06:04 UTC) and ended with SIGNOFF OPEN, only the six flow rows open, faults 3 of 3
caught in 278 s, and signoff/tdc_core.toml passing beside it. The sign-off of the specification
rows took 2185 s. For its first quarter of an hour a review of the change ran small scratch decks
on up to two cores beside it, and nothing else ran. CPU prints: compare 1386, 1155 and 1677 s,
inlock 950, 680 and 952 s, loop 638, 630 and 735 s, about half of those of the run of commit
1c57b15, which shared this machine with other work. The run is within the 70, 75 and 80 minutes
aimed at on eight cores, so the pending row ci_time was removed. On two cores the same CPU would
take some 150 minutes.

A second whole ``.ci/run`` on a clean clone of commit 137c393, with an empty HOME and nothing else
running, took 45.0 minutes (18:35:26 to 19:20:29 UTC, 328.6 CPU minutes), ended with SIGNOFF OPEN on
the six flow rows alone, faults 3 of 3 caught in 275 s, signoff/tdc_core.toml passing, and gave
every figure of the run of commit 6bddca6 to the last printed digit. The specification rows took
2417 s. CPU minutes of the command benches, from their own prints:

=========  =====  =====  =====
Bench      tt     ss     ff
=========  =====  =====  =====
compare    26.5   22.3   31.5
inlock     17.4   13.0   16.4
loop       11.9   12.3   13.7
model      3.0    2.5    2.5
tdc plain  0.3    0.4    0.3
=========  =====  =====  =====

The eight tdc mismatch samples took 7.5 to 9.3 CPU minutes each and the two rspread runs 0.3 to 0.4.
