Crossings of the ranges
=======================

The sign-off corners pair slow devices with a hot die and fast devices with a cold one, and move the
resistors and capacitors with the devices. ``make crossings`` runs each block's shortest bench once
at the crossings that those corners leave out. It is not part of CI. The two passive crossings are
corners of benches/crossings.toml, a configuration that includes signoff/pufloc.toml and adds them.

==============  ==============  =====================================================
Point           Corner          Condition
==============  ==============  =====================================================
slow_cold       ss              ss devices, 1.71 V, -40 C, res and cap high
fast_hot_low    ff              ff devices, 1.71 V, 125 C, res and cap low
passives_low    ss_rc_low       ss devices, 1.71 V, 125 C, res and cap low
passives_high   ff_rc_high      ff devices, 1.89 V, -40 C, res and cap high
==============  ==============  =====================================================

The benches are dco, div, rat, hop and tdc. The tdc bench's plain run times one edge through the
line, which gives the tap step without the code-density sweep. The rat bench runs with the kit's own
spread (rspread = 0), because its whole-spread rows would add the corner's res setting to the spread
that they set. Each run is one sample, with no mismatch.

Results
-------

Schematic, made by ``make crossings`` with the binary coarse bank. Every run folder is
build/crossings/POINT/BENCH, kept outside the project. The whole target took 51 CPU minutes,
28 minutes on two cores, the Verilated logic not counted.

===================  ==========  ============  ============  =============  ========
Figure               slow_cold   fast_hot_low  passives_low  passives_high  Limit
===================  ==========  ============  ============  =============  ========
dco f_low_ghz        3.299       3.703         3.744         3.267          3.90
dco f_high_ghz       4.344       4.614         4.628         4.315          4.10
dco overlap_min_pct  70.9        69.6          69.3          70.4           25
dco fine_step_khz    155.3       103.8         92.9          169.1          250
div f_max_ghz        5.6         8.3           5.6           9.1            5.0
rat kit_error_pct    0.68        0.16          0.55          0.53           2
rat kit_sign_change  1           1             1             1              1
tdc step_ps          10.65       5.89          7.95          5.11           14
hop jump_ps          17.86       9.09          8.73          5.71           15
hop settle_ns        5.93        5.16          5.69          6.79           8
hop skew_ps          47.3        35.0          64.0          17.3           80
hop latency_edges    1           1             1             1              1
hop divide_error     7           1             4             1              0
===================  ==========  ============  ============  =============  ========

The hop bench missed two rows:

- hop_divide at every point. At the 31 to 32 carry the divider buffer dropped tank periods, as it
  did at tt and ss with that bank (see the note on the band hop), and here even with fast devices.
- hop_jump at slow_cold, where the hop down moved the later edges by -17.9 ps against 15 ps. The
  switches that closed lagged the one that opened by more when cold, so the tank ran fast for longer.

Both came from closing 31 or 32 units at once. The mend is the segmented coarse bank, whose three
upper bits drive seven thermometer segments, so that a band step closes at most 8 units. Every other
row held at every point.

The segmented bank is now in the design. We reran the hop bench at the four points with it, with
the target's settings (runs cross_POINT_hop). The other benches were not
rerun. hop_jump now holds everywhere, and hop_divide misses only at slow_cold:

=================  ==========  ============  ============  =============  ========
Figure             slow_cold   fast_hot_low  passives_low  passives_high  Limit
=================  ==========  ============  ============  =============  ========
hop jump_ps        10.16       5.30          5.95          6.75           15
hop settle_ns      4.34        4.18          4.48          5.43           8
hop skew_ps        25.5        11.9          21.6          26.0           80
hop latency_edges  1           1             1             1              1
hop divide_error   4           0             0             0              0
hop output_error   4           0             0             0
CPU (s)            160         229           240           293
=================  ==========  ============  ============  =============  ========

At slow_cold the DIV periods that start at the two retiming edges hold 35 and 36 tank periods, and
CLK_OUT loses 3 and 4 pulses in them (see the note on the band hop).

The first pass of the target gave two settings to ``--at`` as one, which ran nothing at
fast_hot_low, and ran the rat bench only at its whole spreads of -13 and +17 %. There the spread
added to the corner's own and the search flagged a calibration failure, as the rows' reason says
it would. Those runs were made again with the target as it is now.
