TDC code density by threshold search
====================================

The code density of a mismatch sample used to come from one continuous
vernier in which DIV slid by 1.25 ps a cycle, 179 to 191 cycles of 8 ns from
the first point to the first cycle that read all ones. Most of those cycles
read the same word as their neighbours. The tdc bench now reads only the points
of the same grid that it needs to place every decision (design note "TDC
core", section Bench). A coarse pass reads every fourth point, and two passes
that halve the spacing pin every change between two adjacent points.

Cost
----

Every reading is one REF cycle of a pass. On top of that, each of the three
passes finds its own operating point, and the control block takes about 0.7 s
to decode and write each reading. Samples 1 to 4 ran in
``signoff sim signoff/pufloc.toml tdc --corner tt -j 2``, and samples 5 to 8
in plain ngspice on decks with the same header, whose first edge gave the same
tap times. All of them shared the eight cores with five to seven other
simulations.

.. list-table::
   :header-rows: 1

   * - Sample
     - Vernier cycles
     - Readings
     - Ratio
     - CPU time, min
     - CPU time a reading, s
   * - 1
     - 179
     - 96
     - 0.54
     - 11.7
     - 7.3
   * - 2
     - 186
     - 107
     - 0.58
     - 12.8
     - 7.2
   * - 3
     - 182
     - 104
     - 0.57
     - 16.4
     - 9.5
   * - 4
     - 183
     - 108
     - 0.59
     - 18.4
     - 10.2
   * - 5
     - 183
     - 103
     - 0.56
     - 15.7
     - 9.1
   * - 6
     - 191
     - 105
     - 0.55
     - 16.1
     - 9.2
   * - 7
     - 179
     - 102
     - 0.57
     - 15.8
     - 9.3
   * - 8
     - 185
     - 101
     - 0.55
     - 15.5
     - 9.2

The vernier run that made the stored curves (commit 137e50d) took 6.3 s a
cycle, 19.4 minutes a sample, but the CPU time of a reading above changed with
the load of the machine by more than the search saves. To compare at one load,
we ran sample 1 of the vernier of commit 137e50d and of the search side by
side in plain ngspice, on decks with the same header:

.. list-table::
   :header-rows: 1

   * - Sample 1
     - Cycles or readings
     - CPU time, s
     - A cycle or reading, s
   * - Vernier
     - 179
     - 1218
     - 6.8
   * - Search
     - 96
     - 897
     - 9.3

The vernier read the stored curve again point for point, and the search read
the same 96 words as in its signoff run. The search took 0.74 of the
vernier's CPU time, because a reading costs 1.37 vernier cycles. About 0.7 s of
a reading is the control block's decoding and writing of the word, and the
rest of the difference is not traced yet. At the 19.4 minutes of the vernier
run above, a sample would take about 14 minutes.

Agreement with the vernier
--------------------------

Every sample was compared with the vernier curve stored in tests/cases. The
tap times of each sample's first edge were identical to those of the vernier
run, so both saw the same mismatch, and the grid started at the same delay to
0.0001 ps.

.. list-table::
   :header-rows: 1

   * - Sample
     - Vernier step_ps
     - Search step_ps
     - Vernier dnl_max_lsb (code)
     - Search dnl_max_lsb (code)
     - Code edges moved by one point
     - By two points
   * - 1
     - 6.734
     - 6.734
     - 1.228 (23)
     - 1.228 (5)
     - 12 of 32
     - 1
   * - 2
     - 7.097
     - 7.137
     - 1.466 (1)
     - 1.452 (1)
     - 14 of 32
     - 0
   * - 3
     - 6.694
     - 6.694
     - 1.428 (29)
     - 1.241 (29)
     - 7 of 32
     - 0
   * - 4
     - 6.694
     - 6.734
     - 1.241 (28)
     - 1.042 (18)
     - 9 of 32
     - 0
   * - 5
     - 6.774
     - 6.774
     - 2.137 (8)
     - 1.952 (8)
     - 5 of 32
     - 0
   * - 6
     - 7.097
     - 7.097
     - 1.994 (31)
     - 1.994 (31)
     - 5 of 32
     - 0
   * - 7
     - 6.855
     - 6.855
     - 1.918 (4)
     - 2.100 (4)
     - 8 of 32
     - 0
   * - 8
     - 6.935
     - 6.935
     - 1.343 (22)
     - 1.343 (31)
     - 5 of 32
     - 0

Of the 256 code edges, 190 fall on the same grid point, 65 moved by one point
(1.25 ps), 30 of them earlier and 35 later, and one edge of sample 1 moved by
two points. The step moved by at most 0.04 ps, which is one point over the 31
codes. A code holds about 5.4 points, so one point more or less moves its DNL
by about 0.19 LSB, and the largest DNL of a sample moved by 0 to 0.2 LSB, to
1.04 to 2.10 LSB over the eight samples against 1.23 to 2.14 LSB. In samples 1
and 8 two codes of the vernier share the largest DNL, and a single point
decides which of them is reported.

The edges move because a flip-flop decides within a fraction of a picosecond of
its threshold, and there the decision depends on where the simulator's time
steps fall. Earlier trials of the vernier itself found it reproducible only
to one to three points whenever its sequence of time steps changed. A largest
step of 1 ns in place of 200 ps, for example, moved code edges of three
mismatch samples by up to three points. The search changes that sequence,
because each cycle follows a different delay.
We take the one-point moves as the resolution of either measurement rather than
an error of the search, because they go both ways in nearly equal numbers and
no edge moved by more than two points. Two DNL figures closer than about
0.2 LSB cannot be told apart.

Trials not kept
---------------

- Each reading as a transient of its own from the operating point, which
  skips the line's reset. Samples 1 and 2 took 7.9 and 8.1 s a reading over
  their first 53 and 31 readings, against 9.1 to 10.2 s a reading of the
  passes that ran just before and after. Every transient also finds its
  own operating point, which we did not time on its own. Two of its 84 words
  differed from the passes. The gain of about 15 % did not
  justify a start from the operating point for every decision.
- The same with a DIV pulse before the REF edge, so that every flip-flop
  starts from zero. It took 12 s a reading and moved the first code edge of
  sample 1 by one point.
- A coarse spacing of 2, 8 or 16 points. Replayed on the eight stored curves
  it needs 118 to 127, 94 to 105 and 95 to 106 readings, against 97 to 108 at
  4 points, and 8 or 16 points add a pass each.

Largest step of 1 ns on the extracted core
------------------------------------------

To cut the cost of a sample we tried a largest step of 1 ns in place of 100 ps on the extracted
core. Samples 1 and 2 at tt ran with both settings in ``signoff sim signoff/pufloc.toml tdc
--corner tt --samples 2``, five to seven other simulations sharing the machine:

.. list-table::
   :header-rows: 1

   * - Sample
     - Largest step
     - Readings
     - Timepoints
     - CPU time, s
     - step_ps
     - dnl_max_lsb (code)
   * - 1
     - 100 ps
     - 118
     - 60522
     - 1518
     - 8.992
     - 1.919 (22)
   * - 1
     - 1 ns
     - 108
     - 48916
     - 1291
     - 8.911
     - 1.805 (22)
   * - 2
     - 100 ps
     - 120
     - 61716
     - 1601
     - 8.992
     - 1.000 (24)
   * - 2
     - 1 ns
     - 126
     - 56502
     - 1561
     - 8.790
     - 1.560 (15)

The search before the first edge took 27 % fewer timepoints, but the readings, whose timepoints
are set by the edges and not by the largest step, took only 10 to 20 % fewer. The decisions moved
far more than in the schematic trials above. In sample 1 the flip-flops' thresholds moved by -6.5
to +3.5 ps. In sample 2, 12 of the 32 flip-flops read 1, then 0, then 1 again as the delay grew
(none with the 100 ps step), the thresholds of flip-flops 3 and 4 moved by some 17 ps, and the
sample's largest DNL rose from 1.00 to 1.56 LSB. The step of 100 ps stays. A figure of tdc_dnl is
therefore good to a few tenths of an LSB only, which does not change its verdict against the
0.5 LSB of the stretch row.

Search and readings in two decks
--------------------------------

In the single deck, the replica, the bias, the comparator and the logic in d_cosim stayed in every
time step of the readings, although they do nothing after the search, and the tuning's own REF kept
clocking the logic. The tdc bench is now a command bench (benches/tdc.py) with two decks:

- benches/tdc_search.sp holds only the tuning circuits. It runs the resistor search and prints
  rat_code, tune_fail and tune_ns.
- benches/tdc.sp holds the REF and DIV drivers, the extracted core and the samplers, with the
  searched code held on RAT0 to RAT3 through the flop output's 500 ohm. It runs the one edge and, in
  a mismatch sample, the three passes as before.

Both decks include benches/resistor_spread.sp, so the core's strings see the spread that the
search saw. The grid, trtol=1, the largest step of 100 ps and the passes are unchanged. The draws
of a sample now differ from those of the single deck, since the decks hold other devices, so the
samples are compared by their spread and not one by one.

The search alone takes 16 to 24 CPU seconds, and a plain run at tt 30 to 32 s in all against 4.1
minutes.
The code, step and cell delay of the plain runs, on the extracted core:

.. list-table::
   :header-rows: 1

   * - Run
     - rat_code
     - step_ps
     - cell_ps
   * - tt, single deck (last whole run)
     - 1001
     - 8.803
     - 69.175
   * - tt, two decks
     - 1001
     - 8.795
     - 68.980
   * - tt, rspread = -13, single deck
     - 1111
     - 8.439
     - 66.350
   * - tt, rspread = -13, two decks
     - 1111
     - 8.438
     - 66.370
   * - tt, rspread = 17, single deck
     - 0010
     - 9.113
     - 71.450
   * - tt, rspread = 17, two decks
     - 0010
     - 9.115
     - 71.448

At tt every tap of the two-deck edge comes 0.06 to 0.87 ps later and every clock 1.07 ps later
than in the single deck. The same edge with a largest step of 5 ps in place of 100 ps gave a cell
of 68.86 ps, and with REF starting at 512 ns in place of 24 ns 68.975 ps. The cell of the single
deck was therefore 0.3 ps off through the time steps that the tuning's REF and logic forced near
the edge, and not through the longer run ahead of it.

Removing the tuning circuits cut a reading by much less than the search. Samples 1 and 2 of the two
decks with the 8 ns REF of the single deck took 1069 and 1085 CPU seconds (17.8 and 18.1 minutes,
119 and 118 readings, ``signoff sim signoff/pufloc.toml tdc --corner tt --samples 2 -j 2`` with
five other simulations on the machine). In the last whole run a sample of the single deck took
33.5 to 39.8 minutes of wall time, with eight samples and more at once (design note "CI time"). The
core and the samplers, which stay, hold most of the transistors.

Shorter REF cycle
-----------------

Within a reading most time points fall in the line's reset, not in the idle part. With 16
readings at fixed DIV delays on the plain tt core and the 5.5 ns cycle below, a cycle took 268
accepted points: 92 in the first nanosecond after REF rises (line, DIV and flip-flops), 165 in the
3.5 ns from REF's fall, while the line resets, and only about 11 in the quiet parts. The last tap
(S31) falls 2.86 ns after the REF source and S0 1.20 ns after it at tt on the extracted core, with
either cycle. The readings now run with REF high
for 1.5 ns of a 5.5 ns cycle, which leaves 4 ns low, 1.1 ns more than the reset needs at tt. The
last tap rises 0.90 ns after REF at ss, so the single edge of a plain run at ss still fits. Each
pass also starts on the next REF cycle rather than the second.

The two cycles side by side in plain ngspice, on decks with the plain tt header, 16 readings and two
cycles ahead of them:

.. list-table::
   :header-rows: 1

   * - REF cycle
     - Points (accepted)
     - Analysis time, s
     - Readings that agree
   * - 8 ns, high 4 ns
     - 6775 (5185)
     - 127.4
     - 16 of 16
   * - 5.5 ns, high 1.5 ns
     - 6257 (4651)
     - 115.6
     - 16 of 16

The shorter cycle saves 9 % of a reading, since the reset it cannot shorten holds most of the
points.

Sample 1 ran with both cycles on the same draws. With the 5.5 ns cycle it read 117 points against
119, and 11 of the 32 thresholds moved by one point (10 later, one earlier), none by more. Its
step (8.629 ps) and its largest DNL (0.883 LSB at code 15) did not move. Its CPU time fell only
from 1069 to 1057 s, because the load of the machine, with five to seven other simulations, moved
a run by more than the shorter cycle saves.

Samples of the two decks
------------------------

Samples 1 to 6 of ``signoff sim signoff/pufloc.toml tdc --corner tt --samples 8 -j 2`` with the
5.5 ns cycle, on the extracted core, five to seven other simulations sharing the machine. Samples 7
and 8 were stopped for time. Every sample's search picked 1001.

.. list-table::
   :header-rows: 1

   * - Sample
     - Readings
     - step_ps
     - dnl_max_lsb (code)
     - CPU time, s
   * - 1
     - 117
     - 8.629
     - 0.883 (15)
     - 1057
   * - 2
     - 121
     - 8.750
     - 1.429 (12)
     - 1030
   * - 3
     - 121
     - 8.669
     - 1.307 (4)
     - 1087
   * - 4
     - 115
     - 8.669
     - 1.595 (21)
     - 1112
   * - 5
     - 121
     - 8.992
     - 1.502 (14)
     - 1158
   * - 6
     - 113
     - 8.952
     - 1.514 (19)
     - 1043

A sample now takes 17.2 to 19.3 CPU minutes, of which the search takes 17 to 24 s. The largest
DNL spans 0.88 to 1.60 LSB over these six draws, against 1.00 to 1.92 LSB over the eight draws of
the single deck in the last whole run, and the step 8.63 to 8.99 ps. The readings, some 118 cycles
of the full transistor core and samplers, hold nearly all of a sample's cost.
