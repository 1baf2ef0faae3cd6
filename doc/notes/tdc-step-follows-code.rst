The TDC step follows the interpolator code
==========================================

The resistor search restores the strings' resistance, but the step moves with
the code and hardly at all with the resistance. On the extracted core at tt,
with the legs for a unit of 0.025/R_t (layout commit 56b80d5), each figure a
plain run of ``signoff sim signoff/pufloc.toml tdc --corner tt --samples 0
--at rspread=S --at rat_hold=H`` with the replica of commit cf67baf (the row
at 0 % is the tt run of the TDC design note):

.. list-table::
   :header-rows: 1

   * - Spread
     - Code
     - cell_ps
     - step_ps
     - tap_dnl_lsb
   * - -13 %, searched
     - 1111
     - 66.4
     - 8.44
     - 0.08
   * - -13 %, held
     - 1000
     - 69.5
     - 8.84
     - 0.12
   * - 0, searched
     - 1001
     - 69.2
     - 8.80
     - 0.07
   * - +17 %, searched
     - 0011
     - 71.0
     - 9.06
     - 0.09
   * - +17 %, held
     - 1000
     - 69.6
     - 8.88
     - 0.09

With the code held at 1000 the two spreads differ by 0.04 ps in step. With
the searched code they differ by 0.62 ps, so on the extracted core the
tuning widens the step's spread instead of narrowing it. The schematic
showed the same sign with the earlier legs (0.68 ps held and 0.70 ps
searched over the same spreads).

The DNL of the tap times from that one edge (no mismatch) stays at 0.07 to
0.12 LSB in every case, so the code moves the step but not the taps' evenness.

The cause is the load of the legs. A leg that is switched on joins its own node
and its pass gate's junctions to D(j+1), and its poly to both line nodes. The
code that restores the resistance at -13 % turns the legs off, which unloads
the line, and the code at +17 % turns them on and loads it. In the extracted
core the leg wiring adds to that load, while the string's resistance itself
moves the cell by less than a picosecond over the whole spread.

Not fixed yet. Smaller switches, or a switch in the middle of its leg so that
its junctions hang on leg nodes rather than on D(j+1), would cut the code's
load. Note that the replica pulls the other way, because wider pass gates
drift less at ss and widen the gap between the kit's two ends (note "A string
that the RAT can hold"). Every change needs its own run at both spreads.
