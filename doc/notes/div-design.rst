Feedback dividers
=================

Design
------

The divider is a TSPC divide-by-2 (div2) followed by a ripple of four TSPC
divide-by-2 stages (ripple16), so DIV runs at the DCO frequency over 32.
Every stage is the same nine-transistor flip-flop with its output node S3
fed back as D:

- S1 follows the inverse of S3 through a two-high PMOS stack while CK is low.
- S2 is precharged high while CK is low and evaluates through an NMOS stack
  when CK rises.
- S3 is driven from S2 while CK is high and floats while CK is low.

The CK low phase carries both the S2 precharge and the stacked pull-up of S1,
so those PMOS set the top speed. In div2 they are 3 um (stack) and 1.5 um
(precharge). A wider precharge device loaded CK and gained nothing.
S3 of div2 drives only a small inverter (QB), and a 3/1.5 um inverter
behind it drives Q into the first ripple stage. This kept the output load
off the toggle loop and raised the top rate at ss by about 0.3 GHz.

The ripple stages shrink with their input rate. Stage 0 is half of div2,
stage 1 half of stage 0, and stages 2 and 3 are minimum size. Each stage
clocks the next through an inverter, and each Q port has its own minimum
inverter so that a port load never reaches S3. DIV comes from S3 of the last
stage through three inverters (1/0.5, 3/1.5 and 9/4.5 um), which gives it the
polarity of Q3.

Nothing is reset. Every stage is a single toggle loop whose dynamic nodes are
rewritten each cycle, so any power-up state divides correctly after the first
few clock edges.

Interfaces
----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level or load
   * - div2 CK
     - clock in
     - full-swing CMOS from the divider-side buffer, gates of 7.5 um width
       plus 2 fF of wire (about 14 fF, estimated)
   * - div2 Q
     - clock out
     - drives ripple16 CK and 3 fF of wire
   * - div2 QB
     - out
     - inverse of Q before the Q driver, light load only
   * - ripple16 CK
     - clock in
     - from div2 Q
   * - ripple16 DIV
     - clock out
     - CK over 16, rising edge is the sampling edge, up to 100 fF
   * - ripple16 Q0..Q3
     - out
     - CK over 2, 4, 8 and 16, one minimum inverter each, a few fF at most

Both cells take VDD and VSS only and have no control inputs. The buffer does
not invert, so a rising edge at the buffer input leads to every DIV edge.

Bench
-----

The div bench (benches/div.sp) drives one tank side as a sine of 0.5 V
amplitude behind 200 ohm into the buffer, which drives div2. DIV is loaded
with 20 fF of wire and a copy of the samplers' clock entry (one inv_4 into a
12 fF trunk and four branch inv_4). The dividers have their own supply
source, so their power excludes the buffer and the samplers.

A 50 ns run at 4 GHz gives the ratio, power, delay and edge figures. A
toggle-rate search then makes short runs of 56 cycles from 4 GHz upward in
0.5 GHz steps, and in 0.1 GHz steps from the last pass after the first
failure. A rate passes when div2 and the first ripple stage each show eight
and four periods of exactly two and four input cycles (within half a cycle),
div2 Q swings to within 10 % of both rails, and CK does the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - f_max_ghz
     - highest input rate that passes the search (row div2_toggle, 5.0 GHz
       at least)
   * - ratio
     - input cycles per DIV cycle at 4 GHz, over four DIV cycles
   * - power_mw
     - div2 and ripple16 at 4 GHz
   * - buffer_to_div_ps, ck_to_div_ps
     - from the rising buffer input or div2 CK to the DIV edge it causes
   * - ck_duty_pct, div_rise_ps
     - CK high time at 4 GHz, DIV 20 to 80 % rise

Results
-------

Schematic runs of ``signoff sim signoff/pufloc.toml div --corner tt`` (and
``ss``, ``ff``), with buffer.sp as it stood during this work.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - f_max_ghz
     - 7.1
     - 5.7
     - 9.0
   * - ratio
     - 32
     - 32
     - 32
   * - power_mw
     - 0.55
     - 0.51
     - 0.59
   * - buffer_to_div_ps
     - 945
     - 1279
     - 722
   * - ck_to_div_ps
     - 804
     - 1107
     - 611
   * - ck_duty_pct
     - 51.7
     - 51.6
     - 51.9
   * - div_rise_ps
     - 41
     - 51
     - 34

The two crossings were run once each with ``--corner ss --at temp=-40`` and
``--corner ff --at temp=125 --at vdd=1.71``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C
     - ff, 125 C, 1.71 V
   * - f_max_ghz
     - 5.6
     - 8.3
   * - ratio
     - 32
     - 32
   * - power_mw
     - 0.48
     - 0.52
   * - buffer_to_div_ps
     - 1222
     - 891
   * - ck_duty_pct
     - 53.0
     - 51.0

One run takes 65 to 115 s on one core. The pass edge of the search is soft
at ss. Changing only the DIV load moved f_max there between 5.7 and 6.0 GHz,
most likely because the buffer's bias still settles during the short runs.

Plain ngspice runs outside the project, with a stand-in clock of two kit
clkinv_4 and a DIV load of 30 fF, checked the rest:

- Hold. With 2 GHz in (4 ns half period at the last stage) at ss and 125 C,
  every dynamic node of the last stage was within 30 mV of its rail just
  before it was next driven. With 0.5 GHz in (16 ns) the margin was the same.
- Start-up. Eight uniform and four mixed initial states of S1, S2 and S3 in
  all five stages gave a ratio of 32 from the second DIV edge on, at ss and
  at ff.
- DIV load. At ss the DIV rise was 57 ps into 40 fF, 112 ps into 100 fF and
  206 ps into 200 fF.

Not covered
-----------

- The crossings above are not rows, so CI runs the bench at tt, ss and ff
  only.
- Mismatch, supply noise and jitter were not simulated.
- No layout exists, so every figure is from the schematic with estimated wire
  loads.
