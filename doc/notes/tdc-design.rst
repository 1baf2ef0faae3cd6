TDC core
========

Design
------

REF starts a line of skewed inverter pairs, and a resistor string between each
pair of adjacent line nodes interpolates eight taps. Each tap has a two-stage
buffer and a kit flip-flop clocked by DIV, so Q[k] is 1 when tap k had risen at
the DIV edge and a late DIV edge gives more ones.

- Line (tdc_line). A launch stage three cells wide, a leading cell, the four
  measured cells (D0 to D4) and two trailing cells. The first inverter of a
  cell (nfet 14 um, pfet 2.6 um) trips at about 0.7 V and the second (nfet
  7 um, pfet 28 um) sets a rising ramp that lasts about two cell delays. The
  lead and trailing cells carry copies of the string, its legs and the tap
  buffers, so D0 and D4 are loaded like D1 to D3.
- Interpolator (tdc_interp). Between D[j] and D[j+1] a tapped string of eight
  res_high_po (l=0.51 um, 1.15 R_t in all, R_t = 197 ohm) sits in parallel with
  four untapped binary legs, each with a CMOS pass gate at the D[j+1] end. The
  tapped widths run from 32.63 um next to D[j] to 14.47 um next to D[j+1] and
  equalise the tap times at tt, because the line's ramps bend. The code sets
  G = 0.87/R_t + sum (1 - RAT[i]) 2^i 0.025/R_t, so the string is 0.803 R_t
  at 0000, 0.957 R_t at the reset code 1000 and 1.150 R_t at 1111 (note "A
  string that the RAT can hold"). The legs are 0.72, 0.72, 1.44 and 2.88 um
  wide and 11.27, 5.07, 4.99 and 4.94 um long, with their pass gates included
  in the law. The taps on the line nodes are D0 to D3.
- Tap buffers (tdc_tap) and samplers (tdc_sampler). Each tap drives a
  two-inverter buffer inside tdc_core, and each buffer output a kit dfxtp_1
  clocked by DIV through a tree of kit inverters. A 33rd dfxtp_1 on its own
  branch of the tree samples the line's start node (QREF), and the logic reads
  the word as empty while QREF is low. A DIV edge in REF's low half is early,
  but the line still holds ones for up to 4 ns after REF falls, because it
  resets one tap after the other (design note "Release while the line still
  clears").
- Replica (tdc_rat). Copies of the tuned string in series, fed by a multiple of
  IREF and compared with REXT (RAT design note).

Ports and loads
---------------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Notes
   * - tdc_core
     - START, RAT0 to RAT3, RATB0 to RATB3, S0 to S31, VDD, VSS
     - The drawn cell (line, strings and tap buffers). Drive START from a
       kit buf_8
   * - tdc_line
     - START, D0 to D4, RAT0 to RAT3, RATB0 to RATB3, VDD, VSS
     - The line resets within 4 ns of REF low at ss but not within 2 ns
   * - tdc_interp
     - D0 to D4, the 28 inner taps, RAT0 to RAT3, RATB0 to RATB3, VDD, VSS
     - Leg i is on when RAT[i] is 0. RATB[i] must be its complement
   * - tdc_sampler
     - S0 to S31, REF, DIV, Q0 to Q31, QREF, VDD, VSS
     - Flip-flops and the DIV clock tree. REF takes the line's start node

Results
-------

Extracted core of layout commit 56b80d5, which draws the legs of commit
d2d09f3, with no mismatch and after the resistor search. Each column is a
plain run of ``signoff sim signoff/pufloc.toml tdc --corner C --samples 0 -j 1``,
which times one edge. The schematic rows are the same run with
``--schematic``. The extracted runs at ss and ff used the replica of commit
cf67baf. The extracted run at tt and the schematic runs used a later working
copy of it, which adds a trim of two resistors under the replica and moves
the search leg below them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - rat_code (search result)
     - 1001
     - 0000
     - 1111
   * - tune_fail
     - 0
     - 0
     - 0
   * - tune_ns (end of the search)
     - 466
     - 850
     - 754
   * - cell_ps, extracted
     - 69.2
     - 89.3
     - 49.0
   * - step_ps, extracted
     - 8.80
     - 11.35
     - 6.23
   * - tap_dnl_lsb, extracted
     - 0.07
     - 0.11
     - 0.08
   * - cell_ps, schematic
     - 55.0
     - 73.6
     - 37.2
   * - step_ps, schematic
     - 6.98
     - 9.36
     - 4.74
   * - CPU minutes, extracted run
     - 4.1
     - 6.4
     - 5.9
   * - CPU minutes, schematic run
     - 2.1
     - 3.9
     - 3.9

The search ends at the bottom code at ss and at the top code at ff, where the
kit's strings lie at the edges of the code's cover, and raises no calibration
failure at either. The extracted cell is about a quarter slower than the
schematic's, because the layout adds the wiring of the strings, legs and tap
buffers to every line node and the schematic of tdc_core carries no estimate
of it. The schematic runs pick the same codes and raise no calibration failure.

Power
-----

The core alone (line, strings and tap buffers on their own supply, START from a
kit buf_8 on another, each tap loaded by a held dfxtp_1) draws 3.44 mW
extracted against 2.90 mW on the schematic, averaged over one 8 ns REF cycle at
tt with the code held at 1001, the code that the search picks there. These two
figures come from a plain ngspice deck written for them with the cells of the
tdc runs above, which is not part of the project.

Conditions of use
-----------------

The line resets only while REF is low. At ss it needs more than 2 ns of REF low:
on the earlier schematic line it reset within 4 ns but not within 2 ns. The
drawn line is slower. In one REF cycle of the loop benches' TDC deck at ss (drawn
core, RAT code 0), tap 31 fell 3.94 ns after REF fell at the pin and the dummy
taps past D4 4.5 ns after, against 2.85 and 3.3 ns at tt (design note "CPU cost
of the transistor loop", section Settling run of the loop bench). With REF at
125 MHz the last tap is then reset 0.1 ns before the next REF edge.
The model bench's one REF pulse on the extracted core, with each sampler's clock
delay taken off, gives the last tap's clear 2.69 ns after REF falls at tt,
3.73 ns at ss and 4.05 ns at ss and -40 C, which is 0.05 ns after the next REF
edge and still ahead of the first tap's own threshold. The datasheet states the
condition of use.

While the line clears, the REF sample makes the logic read the word as empty,
so the reading in REF's low half does not depend on how far the reset has come.

Resistor spread
---------------

A whole resistor spread of -13 % or +17 % at tt leaves the search inside its
range, with codes 1111 and 0011 on the extracted core (replica of commit
cf67baf). The step then follows
the code more than the resistance, and the searched code widens the step's
spread (note "The TDC step follows the interpolator code").

Code density
------------

The figures below are from the earlier plain strings with estimated wire
loads, in the sweeps of the plain runs before only the mismatch samples swept.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Mean step, code density
     - 6.69
     - 8.55
     - 4.64
   * - DNL, code density
     - 0.31
     - 0.17
     - 0.35
   * - Samples in a code
     - 5.4
     - 6.8
     - 3.7

With 1.25 ps a cycle a code holds only four to seven samples, so one sample
more or less moves the code-density DNL by 0.15 to 0.27 LSB, and those DNL
figures are mostly that quantisation. The one-edge step agrees with the code
density to 0.01 ps at tt and ss. At ff it is 0.04 ps larger, which is one
sample over the 31 codes. The clock branches of that sampler arrived within
0.01 ps.

One mismatch sample on the tuned strings ran as a copy of the plain tt deck
with the kit's mismatch switched on (seed 11, ngspice outside the sign-off
command). The search chose 1000, and the threshold search took 103 readings
and gave a step of 6.49 ps and a DNL of 1.50 LSB, with no flip-flop going back
to zero. It took 13.8 CPU minutes.

With the plain strings, the line, strings and samplers drew about 2.2 mW at
125 MHz at tt (one REF and one DIV cycle in a plain ngspice run, START buffer
not included).

Bench
-----

The tdc bench is a command bench (benches/tdc.py) that runs two ngspice decks
in its run folder.

- benches/tdc_search.sp runs the resistor search through benches/tdc_tuning.sp,
  which holds the bias, the replica, the comparator and the logic in d_cosim
  on a REF of its own. It prints rat_code, tune_fail and tune_ns (the end of
  the search), with the code read on the 8 ns grid at least 40 ns after CMPEN
  falls.
- benches/tdc.sp holds only the REF and DIV drivers, the core and the
  samplers, with the searched code on RAT0 to RAT3 through 500 ohm and kit
  inverters for RATB0 to RATB3. Its REF runs at 5.5 ns, high for 1.5 ns, and
  starts 16.5 ns in, with the core at rest at the code.

The second deck runs one edge and writes the time at which each flip-flop's D
input and clock cross half supply to tdc_taps.txt. The clock of each flip-flop
is read on its own branch of the sampler's clock tree, from a vector in the
deck that must match tdc_sampler (taps 0 to 3 on CK0, 4 to 11 on CK1, 12 to 19
on CK2, 20 to 27 on CK3 and 28 to 31 on CK4), and tests/test_dnl.py fails when
the two disagree. benches/dnl.py takes each flip-flop's code edge as its data
time less its clock time and prints step_ps, the mean width of codes 1 to 31,
and tap_dnl_lsb. A plain run ends there.

The search deck is one transient, stopped and resumed at each step, because
the logic's d_cosim library runs only once a deck (note "The logic runs in one
transient a deck"). The core plays no part in the search, so it is left out of
that deck. The whole resistor spread (rspread) is set in
benches/resistor_spread.sp, which both decks include, so the core's strings
see the same spread as the replica. With rat_hold = 1 the interpolator stays
at 1000 while the search still runs, as in the rat bench.

A plain run at tt on the extracted core takes 0.5 CPU minutes, 0.3 of them
in the search deck (the plain run at tt of ``signoff sim
signoff/pufloc.toml tdc --corner tt --samples 8 -j 2``), against 4.1 minutes when the idle core sat in every time step
of the search. The rspread runs take the same. The edge now starts from the
operating point rather than after some 500 ns of search, and the code, step
and cell delay agree with the single deck to within the time-step noise of the
edge (design note "TDC code density by threshold search").

A mismatch sample then reads the code density on a grid of DIV delays
1.25 ps apart, which starts a tenth of a line cell after the first D input
crosses. Every REF cycle of 5.5 ns takes one reading, with its DIV edge
placed at a chosen point of the grid. The 32 decisions are read 2 ns
after the DIV edge. The readings are taken in passes, and each pass starts on
the first REF cycle after the run stopped:

- The coarse pass reads every fourth point and stops at the first edge that
  finds every flip-flop at one.
- Each later pass halves the spacing and reads the middle of every interval
  whose two ends gave different words.

After three passes every decision that changes is pinned between two adjacent
points. The readings (point, delay, count and the 32 decisions) go to
tdc_decisions.txt. benches/dnl.py holds each flip-flop's decision between two
readings that agree, rebuilds the count at every point of the grid and turns
this code density into step_ps and dnl_max_lsb (largest |DNL| over codes 1 to
31). It fails a change left between points that are not adjacent, and it
reports a flip-flop that goes back to zero at a longer delay. A flip-flop that
went to one and back inside an interval whose ends agree is not seen. The
deck tells a sample by the kit's MC_MM_SWITCH, and benches/dnl.py, which sees
SIGNOFF_SEED, fails a sample that left no readings.

A sample takes 96 to 108 readings where the full vernier took 179 to 191
cycles, and about three quarters of the vernier's CPU time (design note "TDC
code density by threshold search").

The eight mismatch samples of the tdc_dnl row run in ``signoff run``
(design note "TDC DNL with mismatch").
