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
  cell (nfet 12 um, pfet 2.6 um) trips at about 0.7 V and the second (nfet
  7 um, pfet 21 um) sets a rising ramp that lasts about two cell delays. The
  lead and trailing cells carry copies of the string and of the tap loads, so
  D0 and D4 are loaded like D1 to D3.
- Interpolator (tdc_interp). Eight res_high_po resistors (l=0.5 um) between
  D[j] and D[j+1], 197 ohm in all, from 16 ohm next to D[j] to 35 ohm
  next to D[j+1]. The widths equalise the tap times at tt, because the line's
  ramps bend. P[8j] is D[j] through a short metal route. RAT0 to RAT3 are
  ports only (see the note on switched segments).
- Samplers (tdc_sampler). Tap buffer nfet 1 um, pfet 0.42 um (trip point about
  0.77 V at tt), a kit inv_1 and a dfxtp_1. DIV enters through one inv_4 that
  drives four branch inv_4 of eight flip-flops each, with equal wire loads.
- Segment (tdc_segment). The tuned segment of 10 kohm (code r gives
  (0.820 + 0.025 r) x 10 kohm) is used by tdc_rat as the replica. Its legs have
  CMOS bypass switches of lvt nfet and regular pfet, 2.83 um fingers, 16, 8, 4
  and 2 fingers for the 2.5, 5, 10 and 20 % legs.

Ports and loads
---------------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Notes
   * - tdc_line
     - START D0 D1 D2 D3 D4 VDD VSS
     - START is 67 fF (launch gates and route); drive it from a kit buf_8.
       The line resets within 4 ns of REF low at ss but not within 2 ns
   * - tdc_interp
     - D0 to D4, P0 to P31, RAT0 to RAT3, VDD VSS
     - RAT0 to RAT3 not connected inside
   * - tdc_sampler
     - P0 to P31, DIV, Q0 to Q31, VDD VSS
     - DIV is 13 fF (inv_4 input and route); Q has 5 fF of route each
   * - tdc_segment
     - A B R0 R1 R2 R3 RB0 RB1 RB2 RB3 VDD VSS
     - R[i] high puts leg i in series, RB[i] is its complement

Results
-------

Schematic with estimated wire loads and no mismatch. The first three rows come
from the plain runs of ``signoff sim signoff/pufloc.toml tdc --corner C
--samples 0``, which time one edge. The code-density rows come from the earlier
sweeps of the plain runs, before only the mismatch samples swept.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - cell_ps (tdc bench)
     - 52.5
     - 67.0
     - 36.9
   * - step_ps (tdc bench, one edge)
     - 6.69
     - 8.55
     - 4.68
   * - tap_dnl_lsb (tdc bench, one edge)
     - 0.10
     - 0.11
     - 0.12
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
sample over the 31 codes. The four flip-flop clock branches arrive within
0.01 ps.

The line, strings and samplers draw about 2.2 mW at 125 MHz at tt (one REF
and one DIV cycle in a plain ngspice run, START buffer not included).

Bench
-----

benches/tdc.sp first runs one edge and writes the time at which each
flip-flop's D input and clock cross half supply to tdc_taps.txt. benches/dnl.py
takes each flip-flop's code edge as its data time less its clock time and
prints step_ps, the mean width of codes 1 to 31, and tap_dnl_lsb. A plain run
ends there.

A mismatch sample then reads the code density on a grid of DIV delays
1.25 ps apart, which starts a tenth of a line cell after the first D input
crosses. REF stays at 125 MHz, and every REF cycle takes one reading, with its
DIV edge placed at a chosen point of the grid. The 32 decisions are read 2 ns
after the DIV edge. The readings are taken in passes, each one transient:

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

The RAT inputs are held at 1000 in the bench, because the strings do not use
them. The eight mismatch samples of the tdc_dnl row run in ``signoff run``
(design note "TDC DNL with mismatch").
