TDC core layout
===============

The TDC core (tdc_core) is the one drawn cell of PUFLOC. It holds the delay
line, the seven resistor strings with their switched legs and the 57 tap
buffers. The samplers' flip-flops and their clock tree stay in the schematic.
The layout is written by layout/tdc_core.py with gdstk into
build/gds/tdc_core.gds and draws exactly the devices of circuits/tdc_core.sp
and its subcircuits, finger by finger, with m=N drawn as N fingers.

Floorplan
---------

The cell is 306 um wide and 89 um tall (27,332 um2). From the top down it
contains:

- the tap buffer row, one buffer above every string junction (57, of which 25
  are the dummy loads of tdc_line), with the S outputs leaving upward on m2;
- the 56 string resistors in one horizontal chain at a pitch of 5.15 um, top
  aligned, so that every junction sits at the same height and the eight line
  nodes (DM, D0 to D4, DP, DQ) fall on every eighth junction, 41.2 um apart;
- the four legs of every string, right aligned 20 um ahead of the string's far
  node, with the RAT tracks on m3 below them;
- the switch row with the lvt pass gates (1, 2, 4 and 8 fingers a leg), with
  the RATB tracks on m3 below it;
- an m3 channel that carries each line node to the next line cell;
- the line row with the launch stage at the left and the seven line cells,
  each placed under the node it drives.

Every junction has the same m1 bridge (as tall as the narrowest resistor) and
the same straight m2 route up to its tap buffer, so the 32 taps see equal
wiring, and the four interpolator strings are drawn alike. Each line node
rises on m2 beside its junction and lands on the wide head of the string that
starts there.
Every row has a substrate tap strip under its VSS rail and an n-well tap strip
under its VDD rail. The VSS rails meet an m2 strap at the left edge and the VDD
rails one at the right edge, where the supply pins are. START is on m1 at the
left, RAT0 to RAT3 and RATB0 to RATB3 on m3 at the left, and S0 to S31 on m2 at
the top.

Results
-------

The drawn cell passes the whole sign-off of its own configuration
(``signoff run signoff/tdc_core.toml``): drc finds no error in the kit's
KLayout deck or in Magic's full rules, lvs matches the schematic, pex gives
2,098 fF of wiring capacitance, core_step holds at tt, ss and ff (11.36 ps at
ss, the worst), and the planted tap-route fault is caught by lvs. The whole run
takes about 17 CPU minutes, nearly all of it in the three core runs.

The core bench (benches/core.sp) first runs the resistor search of
benches/tdc_tuning.sp, which sets RAT0 to RAT3 and RATB0 to RATB3. REF starts
40 ns after the search, the line is started from a kit buf_8, and each tap is
loaded by the D input of a kit dfxtp_1. The replica, the comparator and the
logic stay schematic, so the search picks the same code on the extracted and
on the schematic core. The figures below come from one REF edge with
``signoff sim signoff/tdc_core.toml core --corner C``, on the extracted layout
and, with ``--schematic``, on the schematic of the same cells, without
mismatch.

======  ====  ===============  ===============  =======================  =======================
Corner  Code  Cell, extracted  Cell, schematic  Step, extracted (range)  Step, schematic (range)
======  ====  ===============  ===============  =======================  =======================
tt      1001  69.3 ps          54.9 ps          8.81 ps (8.1 to 9.4)     6.97 ps (6.4 to 7.8)
ss      0000  89.3 ps          73.7 ps          11.35 ps (10.0 to 12.7)  9.35 ps (8.3 to 10.4)
ff      1111  49.0 ps          37.2 ps          6.24 ps (5.7 to 6.7)     4.73 ps (4.5 to 5.0)
======  ====  ===============  ===============  =======================  =======================

The drawn line is 21 to 32% slower than its schematic, and the step grows in
the same proportion. The worst step, 11.35 ps at ss, stays under the 14 ps
limit of core_step. The range from the shortest to the longest step is 15 to
24% of the mean step on the extracted core and 11 to 23% on the schematic.
At ss the search ends at code 0000, the end of its range. On the extracted run
it also sets CAL_FAIL, on the schematic run it does not, and we have not traced
the difference. The step is measured at that code all the same.

The capacitance of the signal nets in the extracted netlist (``signoff extract
signoff/tdc_core.toml tdc_core``), by group:

======================  =====  =================
Nets                    Count  Mean (largest)
======================  =====  =================
Line nodes D            8      42.8 fF (45.0 fF)
String taps             49     11.1 fF (14.2 fF)
Line inner nodes        8      7.6 fF (16.2 fF)
Leg nodes               28     5.1 fF (7.2 fF)
Tap buffer inner nodes  57     2.0 fF
Tap outputs             57     1.8 fF
======================  =====  =================

Design failures
---------------

String resistors at l=0.5 um
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A res_high_po drawn at l=0.5 um failed Magic's xhrpoly width rule (P+ poly.1a,
0.35 um). Magic takes 0.08 um of the body into each contact head, so a 0.5 um
body leaves 0.34 um. The strings now use l=0.51 um, the shortest length that
passes, and the schematic was changed to match. The longer body adds about 2%
to the body resistance, which is a small part of each resistor.

Head capacitance of the strings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The string resistors are 14 to 33 um wide, so their contact heads are large
poly plates. Each tap carries 8 to 14 fF after extraction, and each line node
42 to 45 fF, where the schematic had estimated 2 fF for a tap route and 5 fF
for a line node. The line nodes carry two heads, the m2 riser, the m3 channel
to the next cell, the legs' leads and the switches' source buses. This load
makes the extracted line 21 to 32% slower than the schematic. The extra load
falls alike on every line node, so it slows the whole line rather than one
string. A faster line would need narrower string resistors (a higher R_t) or
stronger line cells, both of which are changes to the schematic.

Channel beside the RATB3 track
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first drawing the m3 channel ran next to the RATB3 track over the full
41 um between line cells and coupled 4 fF into every line node. The channel
was moved two tracks further down, which brought the line node load from 47
to 45 fF.

Legs at the kit's fixed widths
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The legs were first drawn at w=0.69, 1.41 and 2.85 um. Magic extracts a
res_high_po of exactly these widths as the kit's fixed-width devices
(res_high_po_0p69, _1p41 and _2p85), and lvs accepted them as the schematic's
generic res_high_po, so the extracted legs simulated with models whose heads
spread by about 60% at the res corners instead of 12.5%. The legs now use
w=0.72, 1.44 and 2.88 um, which Magic extracts as the generic device with the
schematic's w and l. Because lvs does not compare resistor bodies, we count
the w and l of the extracted resistors against the schematic's after each
change of the legs.
