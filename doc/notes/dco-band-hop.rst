Band hop
========

BAND is retimed by ten kit flip-flops beside the coarse bank, clocked by the divider's own output
(band_retime in pufloc_osc). The local DIV edge reaches them before the route to the samplers and
the logic's clock tree deliver the same edge to the logic, so the flip-flops take BAND before the
logic's register changes it. A band change therefore reaches the bank one DIV cycle after the logic
makes it, just after a DIV edge, with every line of the step together. The model counts that cycle.

The bank keeps BAND2..0 as binary bits of 1, 2 and 4 units. BAND5..3 drive seven thermometer
segments of 8 units, decoded by kit gates ahead of the flip-flops. A band step then closes at most
7 units while it opens 8, or the reverse.

Retiming
--------

=============  =========  ==========================================================
Port           Direction  Function
=============  =========  ==========================================================
CK             input      DIV, taken at the divider output (one clkbuf_2 input)
D0..D5         input      BAND from the logic
Q0..Q2         output     retimed BAND2..0 to the dco's BAND0..BAND2 pins
S0..S6         output     retimed segments to the dco's SEG0..SEG6 pins, Sk high while
                          BAND5..3 exceeds k
VDD, VSS       supply     1.8 V +-5 %
=============  =========  ==========================================================

- One clkbuf_2 drives the ten clock pins, so the flip-flops see the same edge.
- Segment 3 is BAND5 itself. The other six come from one or2, or3, and2, and3, a21o and o21a.
  Their glitches at a carry end a whole DIV cycle before the edge that takes them.
- All ten flip-flops are dfxtp_4 with 16 fingers of gate each, the line's bank inverter and load
  fingers of the same nfet and hvt pfet. In scratch runs of the retiming and the bank alone, a
  rising and a falling line reached the bank within 45 ps of each other at tt, ss, ff and the cold
  and hot crossings at this load, and up to 62 ps apart at ss and -40 C with the 8 fingers of a
  segment's inv_8 alone.
- The hold margin is the logic's clock insertion plus its clock-to-Q, about half a nanosecond, and
  the setup margin is a whole DIV cycle less the decode delay.

Coarse bank
-----------

The bank inverters have one finger for each unit (inv_1, inv_2 and inv_4 for the binary bits, inv_8
for each segment), so every gate line has the same fan-out. An open unit's nodes are pulled to VDD
through 15 kohm of res_high_po behind a pfet switch, so an opened group settles within a reference
cycle at every corner. The notes on coarse bits that switch apart at a carry and on slow settling of
an opened coarse band give the failures that led here.

Hop bench
---------

benches/hop.sp runs pufloc_osc with the bias block, the 200 fF load and the samplers' entry inverter
on DIV, at FINE 256 and 5 ps steps (trap, trtol=50), from a 5 fC kick. The BAND lines are stepped
sources behind 10 kohm and the logic's route. The control section waits for a rising DIV edge and
steps them 0.3 ns after it, as the logic's register would, from 31 to 32 and, two DIV periods later,
back to 31. This hop moves the three binary bits and segment 3. benches/hop.py reads the coil
current, DIV, BAND5, CLK_OUT and the ten gate lines.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Row
   * - latency_edges
     - DIV rising edges between the BAND5 step and the last gate line to switch
     - 1
   * - skew_ps
     - spread of the half-supply crossings of the gate lines that switch, the larger hop
     - 80 ps
   * - settle_ns
     - from the retiming edge to the last four-period frequency reading more than 150 kHz (one
       fine step) from the settled line
     - 8 ns
   * - jump_ps
     - the larger of jump_up_ps and jump_down_ps in magnitude
     - 15 ps
   * - divide_error
     - tank periods lost or gained by the divider in any DIV period from the hop up on
     - 0
   * - output_error
     - CLK_OUT pulses lost or gained against the tank's periods in the same DIV periods, with the
       boundaries moved by the buffer's delay (output_delay_ps)
     -

jump_up_ps and jump_down_ps are the timing shift of the later edges against an ideal band change at
the retiming edge, positive when they come late, the sign of the model's lateness ``x``. Each is
found from straight lines of coil-current edge time against edge count, 8 ns before the hop and
from 8 ns after it to the next change, compared at the retiming edge. The 15 ps is what the band
hop budget leaves beside the planned 10 ps of the hop itself. The bench stops if the hop up and the
hop down move different gate lines. The measurement's tests are in tests/test_hop.py.

Results
-------

Schematic, ``signoff sim signoff/pufloc.toml hop --corner C -j 1`` with the segmented bank, run
folders kept outside the project. The CPU time is the user time of the whole command.

===================  ============  ============  ============  =======
Figure               tt            ss            ff            Row
===================  ============  ============  ============  =======
jump_up_ps           0.28          0.40          -0.54
jump_down_ps         -5.66         -7.29         -5.51
jump_ps              5.66          7.29          5.51          15
settle_up_ns         4.62          5.20          4.03
settle_down_ns       4.63          4.93          4.03
skew_ps              1.08          22.5          26.2          80
bank_delay_up_ps     568           753           463
latency_edges        1             1             1             1
divide_error         0             0             0             0
output_error         0             0             0
CPU (s)              169           149           184
run folder           hop_tt_b      hop_ss_b      hop_ff_c
===================  ============  ============  ============  =======

The binary bank before it read jump_ps 5.40, 8.39 and 7.57, skew_ps 41.9, 63.7 and 17.6, and
divide_error 2, 6 and 0 at tt, ss and ff (runs hop_tt_final, hop_ss_final and hop_ff_final).

Divider at a carry
------------------

With the binary bank the divider lost tank periods at the 31 to 32 carry. The DIV period that
started at the retiming edge held 34 tank periods at tt and 37 and 38 at ss, against 32. Closing 31
or 32 units at once dumped the charge of their open nodes into the switches and pulled the tank's
common mode down by about 0.25 V at ss, while the opened bit's nodes rose more slowly through their
resistors. The divider buffer's input, AC-coupled to LN, then swung below its trip point for about
half a nanosecond and dropped pulses. The loop would take such a hop as a phase step of half a
nanosecond or more, far outside the TDC's range. The hop from 47 to 48 (15 units closing) lost 3
periods at ss. Driving each node through its resistor from both sides kept the common mode within
0.08 V and cured that hop, but the 31 to 32 hop still lost 4 periods at ss.

The segmented bank closes at most 8 units at any band step, and the hop bench now loses no period
at tt, ss or ff. It also counts CLK_OUT, whose buffer is the same circuit on LP, and that loses
none either.

At the slow, cold crossing (ss devices, 1.71 V, -40 C, resistors and capacitors high) the 31 to 32
hop still loses periods. The DIV periods that start at the two retiming edges hold 35 and 36 tank
periods, and CLK_OUT loses 3 and 4 pulses in them, so divide_error and output_error are both 4 (run
cross_slow_cold_hop, ``signoff sim benches/crossings.toml hop --corner ss --at temp=-40 --samples 0
-j 1``, 160 s). The binary bank lost 7 there. jump_ps is 10.2 at that point, where the binary bank
gave 17.9 against 15, settle_ns 4.34, skew_ps 25.5 and latency_edges 1. The other three crossings
lose no period (see the note on the crossings). The loss at slow_cold stays open.

A scratch rerun of that point with the tank and the divider buffer's nodes saved
(run slowcold_probe, outside the project) shows the tank's common mode moving by only -0.05 and
+0.02 V at the hop up, while the differential swing sags from 0.94 to 0.86 V for about half a
nanosecond after the bank switches. The buffer's first stage keeps swinging, but its output (CKDIV)
stays high from 20.5 to 21.25 ns. The buffer's first stage is sized for gain at ss and -40 C, where
it has the least margin, so more gain there, or gate lines with slower edges, are the next
candidates.

Model
-----

The model bench with the segmented bank reads these at its own hop, which lies at the boundary of
the ramp's bands that opens the largest coarse bit of BAND. The hop has a run of its own (runs tt_a,
ss_a and ff_a). Every model row is met at the three corners.

==================  ======  ======  ======  =====
Figure              tt      ss      ff      Limit
==================  ======  ======  ======  =====
hop_band            39      47      23
hop_delay_up_ps     -0.16   0.34    -1.07
hop_delay_down_ps   -6.54   -8.48   -5.78
ramp_peak_error_ps  13.9    10.8    1.5     25
==================  ======  ======  ======  =====

At tt the binary bank gave -0.07 and -5.93 ps and a ramp peak error of 20.4 ps, read before the
retimed change was timed from its retiming edge (see the note on band readings behind the retiming
flip-flops).

Faults
------

Two planted circuit faults test this part. circuit_retime_clock puts a clkinv_2 in place of the
retiming clock buffer, so the flip-flops take BAND on the falling DIV edge. The hop bench at tt on a
patched copy reads latency_edges 0 and jump_ps 15.2, missing hop_latency and hop_jump (run
fault_retime). circuit_model_pullup makes segment 4's pull-up resistors ten times longer, so that
segment creeps long after the hop from 39 to 40 opens it. The model bench at tt on a patched copy
read band_step_mhz 0.99 against 15.2, step_up_codes 9 against 129 and a ramp peak error of
132.8 ps, missing ramp_phase_error (run fault_pullup). With the hop in its
own run the bench still misses that row, at 130.6 ps (run fault_tt).
