Replica built of the tuned string
=================================

Design
------

The replica in tdc_rat is 17 copies in series of one interpolator string.
Each copy (tdc_segment) holds the eight tapped res_high_po of a string with
the widths and the 0.51 um length of tdc_interp, in parallel with the four
binary legs and their lvt pass gates, and its taps are left open. The copies
take the replica's own code (REPLICA0 to REPLICA3), so the in-lock rerun can
walk it without touching the interpolator. A leg is on when its bit is 0, as
in the strings. Every copy has its pass gates at its lower end, so the gates
of the stack see the same spread of source levels (0 to 0.9 V) as the D(j+1)
end of a string while it interpolates.

IREF is three times the REXT current. The bias block makes it from 48 units of
the same pfet_01v8_lvt (w=5 l=8) of which 16 carry the REXT current, so the
ratio rests on unit matching. The comparator still compares the top of the
stack with the REXT pin, so VREF and the OTA's offset drop out. It balances
when the stack is a third of REXT, which is 196.1 ohm a string, close to the
strings' R_t of 197.3 ohm.

Below the stack sits the search leg, a copy of the string's eighth 6
(res_high_po w=14.93 l=0.51, 39 ohm, 1.17 % of the replica), half of the
largest code step. It is bypassed by an nfet_01v8_lvt of 128 fingers (about
2 ohm) while SEARCH is low. The former tdc_segment, a 10 kohm resistor of long
res_high_po with legs in series, is gone, and the cell name now holds the
string copy.

Copies and current
------------------

The target a string is T = 10 kohm x 16 / (N k), where N is the number of
copies and k the number of mirror units in IREF. The kit's own spread fixes
where T must lie (see below). The spread of the specification at tt leaves
room from 189.4 to 199.6 ohm, from plain operating points of five copies in a
scratch deck. Pairs that give T near 196 ohm:

.. list-table::
   :header-rows: 1

   * - Copies N
     - IREF units k
     - IREF at tt (uA)
     - Units added to the gate line
     - T (ohm)
   * - 5
     - 163
     - 920
     - 147
     - 196.3
   * - 10
     - 82
     - 460
     - 66
     - 195.1
   * - 17
     - 48
     - 270
     - 32
     - 196.1
   * - 24
     - 34
     - 190
     - 18
     - 196.1

We chose 17 copies at three times IREF. The mirror's gate line carries about
9 pF with the three 16-unit mirrors, and every added unit adds about 0.19 pF,
so five copies at ten times IREF would have nearly quadrupled the line that
the OTA's 5 uA tail slews at start-up. Seventeen copies also average the
strings' own mismatch. The resistor area grows with N while the mirror area
falls with it, and a copy (about 1,000 um2 with its legs, an estimate without
a layout) is worth about 19 mirror units, so the total is nearly flat from 7
to 17 copies. With 24 copies each mirror unit would move T by 3 %, which
leaves too little choice of T.

The replica's 270 uA stays on outside the search. Stopping it would step the
gate line, which also sets the DCO's bias current, at every rerun in lock. It
costs 0.49 mW at tt. This was not simulated.

Figures
-------

Schematic runs of the rat bench. The first table uses no mismatch:
``signoff sim signoff/pufloc.toml rat --corner tt --samples 0 -j 2`` for the
whole spreads at tt (/work/runs/replica/n17_tt), and ``--corner tt,ss,ff
--samples 0 --at rspread=0 --at temp=-40,125 -j 2`` for the kit's own spread
(/work/runs/replica/n17_kit). The error is tuned_error_pct or kit_error_pct,
and the flag column is 1 when no calibration failure was raised.

.. list-table::
   :header-rows: 1

   * - Point
     - Code
     - Error (%)
     - No flag
     - leg_spread_pct
   * - tt, rspread -13
     - 1111
     - 0.63
     - 1
     - -12.53
   * - tt, rspread +17
     - 0010
     - 0.32
     - 1
     - 16.96
   * - tt, -40 C
     - 1010
     - 0.70
     - 1
     - -1.84
   * - tt, 125 C
     - 0111
     - 0.59
     - 1
     - 3.87
   * - ss, -40 C
     - 0011
     - 0.12
     - 1
     - 13.59
   * - ss, 125 C
     - 0000
     - 0.79
     - 0
     - 19.32
   * - ff, -40 C
     - 1111
     - 1.00
     - 0
     - -15.70
   * - ff, 125 C
     - 1110
     - 0.18
     - 1
     - -10.91

With the kit's mismatch, eight samples at each corner and temperature end
(``--corner tt,ss,ff --samples 8 --at rspread=0 --at temp=-40,125 -j 2``,
/work/runs/replica/n17_mm), each cell gives the tuned code and kit_error_pct
in %, and a flag marks a calibration failure. interp_code equalled tuned_code
in every sample.

.. list-table::
   :header-rows: 1

   * - Point
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - tt, -40 C
     - 1010 0.69
     - 1010 0.71
     - 1010 0.87
     - 1010 0.58
     - 1010 0.67
     - 1010 0.73
     - 1010 0.78
     - 1010 0.85
   * - tt, 125 C
     - 0111 0.62
     - 0111 0.62
     - 0111 0.44
     - 0111 0.71
     - 0111 0.65
     - 0111 0.51
     - 0111 0.48
     - 0111 0.45
   * - ss, -40 C
     - 0011 0.36
     - 0011 0.19
     - 0011 0.04
     - 0011 0.19
     - 0011 0.07
     - 0011 0.20
     - 0011 0.05
     - 0011 0.04
   * - ss, 125 C
     - 0000 0.70 flag
     - 0000 0.77 flag
     - 0000 0.92 flag
     - 0000 0.71 flag
     - 0000 0.78 flag
     - 0000 0.79 flag
     - 0000 0.88 flag
     - 0000 0.88 flag
   * - ff, -40 C
     - 1111 0.97 flag
     - 1111 1.01 flag
     - 1111 0.81
     - 1111 1.16 flag
     - 1111 1.08 flag
     - 1111 0.88
     - 1111 0.89 flag
     - 1111 0.81 flag
   * - ff, 125 C
     - 1110 0.21
     - 1110 0.17
     - 1110 0.36
     - 1110 0.03
     - 1110 0.10
     - 1110 0.29
     - 1110 0.28
     - 1110 0.36

The worst error is 1.16 % (ff, -40 C, sample 4), so rat_corners is met.
rat_in_range is missed in 14 of the 48 samples, every sample at ss and 125 C
and six at ff and -40 C, for the reason below.

Code range short of the kit's spread
------------------------------------

The string at code 0000 reads 197.6 ohm at ss and 125 C, and at code 1111
194.1 ohm at ff and -40 C (196.1 ohm with the search leg, which drifts with
the corner too). No target lies between them, so at least one of the two
ends raises the calibration failure whatever N and k are. We set T between
them, where the tuned code is still the nearest one and the error stays
within 1 % at both ends without mismatch. rat_range is met, and rat_corners
holds without mismatch, but rat_in_range cannot be met at ss and 125 C and at
ff and -40 C.

The spread of code 0000 at ss and 125 C is +22 % against tt, while the plain
string moves +16 %. The pass gates carry the rest, because at ss, 125 C and
1.71 V their resistance rises far more than the legs'. On the first legs of
the strings (law u = 0.0205/R_t) the gap was 3 %. The law then moved to
u = 0.023/R_t, which left 0.8 %. Closing it with about 0.5 % to spare at each
end needs code 0000 near 0.808 R_t (u near 0.0245/R_t with G_main kept) or
pass gates that drift less at ss. Both change the interpolator, so the
replica is left between the two ends until they do.

Failures on the way
-------------------

- On the interpolator's earlier widths, nine copies at 105/16 of the REXT
  current set the target 0.05 % above code 0000 at ss and 125 C. That run
  raised the calibration failure there with an error of 0.27 %, because the
  search leg's bypass switch (4 ohm, more at ss) adds to the replica in the
  last comparison. We moved the target and gave the bypass 128 fingers (2 ohm).
  Those runs are in /work/runs/replica/t4 and t5.
- The first build on the posted strings (13 copies at 62/16) put the target
  in the middle of the specification's whole spread. Both kit ends raised the
  failure, and ff and -40 C missed rat_corners with 2.22 %
  (/work/runs/replica/n13_kit). The target now sits between the kit ends.

Not covered
-----------

- The start-up of the bias with 32 more units on the gate line was not run.
  The rat bench starts the bias settled from the operating point.
- The benches that put a plain 10 kohm resistor on IREF in place of the
  replica (dco, hop and the model's oscillator and noise decks) now drive its
  mirror into triode. The DCO's current comes from its own mirror, so this
  was not expected to move their figures, but it was not checked.
- No layout of the replica exists.
