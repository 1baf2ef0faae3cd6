Band hop
========

BAND is retimed by six kit flip-flops beside the coarse bank, clocked by the divider's own output
(band_retime in pufloc_osc). The local DIV edge reaches them before the route to the samplers and
the logic's clock tree deliver the same edge to the logic, so the flip-flops take BAND before the
logic's register changes it. A band change therefore reaches the bank one DIV cycle after the logic
makes it, just after a DIV edge, with all six bits together. The model counts that cycle.

Retiming
--------

=============  =========  ======================================================
Port           Direction  Function
=============  =========  ======================================================
CK             input      DIV, taken at the divider output (one clkbuf_2 input)
D0..D5         input      BAND from the logic
Q0..Q5         output     retimed BAND to the dco's BAND pins
VDD, VSS       supply     1.8 V +-5 %
=============  =========  ======================================================

- One clkbuf_2 drives the six clock pins, so the flip-flops see the same edge.
- All six flip-flops are dfxtp_4 and carry the same load, the inputs of bit 5's two inv_16. Bits 0
  to 4 make up the difference with gate capacitance of the same nfet and hvt pfet fingers. At a
  fan-out near 8 a flip-flop's Q edge is about as slow as the gate line edge that it starts, so a
  bit that rises and a bit that falls stay close across corners.
- The hold margin is the logic's clock insertion plus its clock-to-Q, about half a nanosecond, and
  the setup margin is a whole DIV cycle.

Coarse bank
-----------

The bank inverters have one finger for each unit (inv_1, inv_2, inv_4, inv_8, inv_16 and two inv_16
for bit 5), so every gate line has the same fan-out and lines that move the same way cross within
2 ps of each other. An open unit's nodes are pulled to VDD through 15 kohm of res_high_po behind a
pfet switch. Its spread is far smaller than that of the first cut's long pfet, so an opened bit
settles within a reference cycle at every corner. The notes on coarse bits that switch apart at a
carry and on slow settling of an opened coarse band give the failures that led here.

Hop bench
---------

benches/hop.sp runs pufloc_osc with the bias block, the 200 fF load and the samplers' entry inverter
on DIV, at FINE 256 and 5 ps steps (trap, trtol=50), from a 5 fC kick. The BAND lines are stepped
sources behind 10 kohm and the logic's route. The control section waits for a rising DIV edge and
steps them 0.3 ns after it, as the logic's register would, from 31 to 32 and, two DIV periods later,
back to 31. benches/hop.py reads the coil current, DIV, BAND5 and the six gate lines.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Row
   * - latency_edges
     - DIV rising edges between the BAND5 step and the last gate line to switch
     - 1
   * - skew_ps
     - spread of the six gate lines' half-supply crossings, the larger hop; 80 ps moves the phase
       by 10 ps at the 31 to 32 carry
     - 80 ps
   * - settle_ns
     - from the retiming edge to the last four-period frequency reading more than 150 kHz (one
       fine step) from the settled line
     - 8 ns
   * - jump_ps
     - the larger of jump_up_ps and jump_down_ps in magnitude
     - 15 ps
   * - divide_error
     - tank periods lost or gained in any DIV period from the hop up on
     - 0

jump_up_ps and jump_down_ps are the timing shift of the later edges against an ideal band change at
the retiming edge, positive when they come late, the sign of the model's lateness ``x``. Each is
found from straight lines of coil-current edge time against edge count, 8 ns before the hop and
from 8 ns after it to the next change, compared at the retiming edge. The 15 ps is what the band
hop budget leaves beside the planned 10 ps of the hop itself. The measurement's tests are in
tests/test_hop.py.

Results
-------

Schematic, ``signoff sim signoff/pufloc.toml hop --corner C -j 1`` with the design as committed.
The CPU time is the user time of the whole command on a lightly loaded machine. Earlier runs of
a deck 8 ns longer took 142 to 178 s while every core of the machine was busy.

===================  ============  ============  ============  =======
Figure               tt            ss            ff            Row
===================  ============  ============  ============  =======
jump_up_ps           0.89          -0.55         -2.22
jump_down_ps         -5.40         -8.39         -7.57
jump_ps              5.40          8.39          7.57          15
settle_up_ns         6.16          6.57          4.99
settle_down_ns       5.92          6.58          5.00
skew_ps              41.9          63.7          17.6          80
bank_delay_up_ps     582           775           473
latency_edges        1             1             1             1
divide_error         2             6             0             0
CPU (s)              72            85            98            180
run folder           hop_tt_final  hop_ss_final  hop_ff_final
===================  ============  ============  ============  =======

The run folders are under /work/runs/bands. The model bench at tt with this bank
(/work/runs/bands/model_tt) reads hop_delay_up_ps -0.07 and hop_delay_down_ps -5.93 at its own hop
from 39 to 40, where the first cut gave -3.0 and -18.8, and a ramp peak error of 20.4 ps.

The dco bench's rows hold at every corner and both temperature ends (runs dco_tt, dco_ss, dco_ff).
The open units' pull-ups now hang behind their resistors, so the highest frequency rose by 25 to
30 MHz. At band 63 and FINE 511 the differential swing is 1.130 V at tt and 0.986 V at ss, against
1.140 and 1.006 V for the first cut (scratch runs of the tank, banks and buffers, swing_final_tt,
swing_final_ss, swing_first_tt and swing_first_ss under /work/runs/bands/scratch/runs).

==================  ======  ======  ======  ======  ======  ======  =====
Figure              tt -40  tt 125  ss -40  ss 125  ff -40  ff 125  Limit
==================  ======  ======  ======  ======  ======  ======  =====
f_low_ghz           3.524   3.466   3.299   3.246   3.746   3.693   3.90
f_high_ghz          4.531   4.409   4.344   4.228   4.719   4.603   4.10
overlap_min_pct     71.3    70.2    70.9    69.3    67.6    69.6    25
fine_step_max_khz   131.9   124.4   155.3   141.7   107.4   102.6   250
swing_v             1.09    1.00    0.99    0.91    1.17    1.07
==================  ======  ======  ======  ======  ======  ======  =====

Divider at a carry
------------------

At the 31 to 32 carry the divider loses tank periods: the DIV period that starts at the retiming
edge holds 34 tank periods at tt and 37 and 38 at ss, against 32. Closing 31 or 32 units at once
dumps the charge of their open nodes into the switches and pulls the tank's common mode down by
about 0.25 V at ss, while the opened bit's nodes rise more slowly through their resistors. The
divider buffer's input, AC-coupled to LN, then swings below its trip point for about half a
nanosecond and drops pulses. The loop would take such a hop as a phase step of half a nanosecond or
more, far outside the TDC's range. The hop from 47 to 48 (15 units closing) loses 3 periods at ss
and none at tt. The hops of the model's temperature ramps at the three corners close at most 7 units
at a time, but a die between the corners can lock near 32 or 48. The crossings lose 1 to 7
periods at the same carry (see the note on the crossings). The output buffer is the same circuit
on LP and was not checked for dropped pulses.

Driving each node through its resistor from both sides, so that closing and opening nodes move
together, kept the common mode within 0.08 V and cured the 47 to 48 hop at ss, but the 31 to 32 hop
still lost 4 periods and the switches closed late enough to move the edges by -65 ps. The scratch
runs are div_ss (the loss at ss), c4748_ss and c4748_tt (the hop from 47 to 48), sym_ss and
sym4748_ss (nodes driven from both sides), under /work/runs/bands/scratch/runs. The row stays as a listed miss. A bank whose three upper bits are seven thermometer
segments of 8 units would close at most 7 units at any hop.
