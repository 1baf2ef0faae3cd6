RAT code range against the kit's spread
=======================================

This note covers the earlier replica, a 10 kohm segment of long res_high_po.
The replica built of the interpolator's strings has its own note.

That replica was a tdc_segment whose four legs of 20, 10, 5 and 2.5 % of
nominal were bypassed by pass gates, below a main resistor that set code 0000
to 0.820 of nominal. The search leg in tdc_rat adds 1.27 %, half a step. Code
0000 therefore takes back a spread of +22.0 %, and code 1111 with the search
leg in reaches -17.2 %. Every resistor is res_high_po.

Why the range had to grow
-------------------------

In ngspice the kit's own spread of the segment is +18 % at ss and 125 C and
-16 % at ff and -40 C. The first segment stepped 2 % a code from 0.85 of
nominal with a 1 % search leg, so code 0000 took back 17.6 % and code 1111
with the leg reached -13.8 %. The search railed at both ends and raised the
calibration failure at ss and 125 C and at ff and -40 C, where the error was
also 2.93 %.

The spread is not symmetric, so the range is centred below nominal. With
0.823 at code 0000, the plain operating points below leave about 2 % in hand at
both ends. They use an ideal source of 90, 85 or 95 uA (tt, ss, ff) and ideal
gate levels, in scratch decks, with the kit models of the corner.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Code 0000 (kohm)
     - Code 1000 (kohm)
     - Code 1111 with leg (kohm)
   * - tt, 27 C
     - 8.23
     - 10.23
     - 12.14
   * - ss, 125 C
     - 9.79
     - 12.11
     - 14.31
   * - ff, -40 C
     - 6.90
     - 8.60
     - 10.21

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Outcome
   * - 1
     - Mix of res_high_po and res_xhigh_po in the legs, with the 2 % step from
       0.85 of nominal (see the note on res_xhigh_po)
     - Every mix measured -14.4 to -15.9 % at ff and -40 C, so no mix
       covered it. A fifth of res_xhigh_po was kept. rat_corners and
       rat_in_range missed at ss 125 C and ff -40 C.
   * - 2
     - Legs of 20, 10, 5 and 2.5 % (2.5 % a code), main resistor re-centred to
       0.823 of nominal at code 0000, search leg of two leg 0 copies (1.27 %)
     - Every row met at every corner and temperature

Attempt 2 met every row, so no third attempt was made. Each leg is drawn about
7 % above its step, and its unchanged switch is 7.5 % of the leg.

Figures
-------

Schematic figures of the rat bench. Attempt 1 is the design as it stood
before this work, as recorded in the bias and replica note (``signoff sim
signoff/pufloc.toml rat --corner tt``, ``--corner ss``, ``--corner ff``). It
was not run again here. Attempt 2 comes from ``signoff sim
signoff/pufloc.toml rat --corner tt -j 2``, ``--corner ss -j 2`` and
``--corner ff -j 2``, run one after another. The tt 27 C row comes from
``--corner tt --at temp=27 -j 2``. The error is kit_error_pct, or
tuned_error_pct for the rspread rows, and the flag column is kit_sign_change
or spread_sign_change.

.. list-table::
   :header-rows: 1

   * - Point
     - Code, attempt 1
     - Error, attempt 1 (%)
     - No flag, attempt 1
     - Code, attempt 2
     - Error, attempt 2 (%)
     - No flag, attempt 2
   * - tt, rspread -13
     - 1111
     - 0.34
     - 1
     - 1101
     - 0.05
     - 1
   * - tt, rspread +17
     - 0000
     - 1.03
     - 1
     - 0001
     - 1.07
     - 1
   * - tt, 27 C
     - not run
     - 
     - 
     - 0111
     - 0.08
     - 1
   * - tt, -40 C
     - 1001
     - 0.78
     - 1
     - 1000
     - 0.07
     - 1
   * - tt, 125 C
     - 0101
     - 0.36
     - 1
     - 0101
     - 0.46
     - 1
   * - ss, -40 C
     - 0011
     - 0.34
     - 1
     - 0011
     - 0.87
     - 1
   * - ss, 125 C
     - 0000
     - 0.97
     - 0
     - 0001
     - 0.88
     - 1
   * - ff, -40 C
     - 1111
     - 2.93
     - 0
     - 1111
     - 0.97
     - 1
   * - ff, 125 C
     - 1101
     - 0.13
     - 1
     - 1011
     - 1.24
     - 1

The error now stays under half a code step, which is 1.26 % at tt and 1.45 %
at ss and 125 C, where the whole segment is 18 % high. The wider step makes
the error larger than before at some points, but each remains under 1.3 %.

The rspread rows are judged at tt only. With ``--corner ss`` or ``--corner
ff`` signoff also runs them at that corner, where the whole spread adds to the
corner's own. There rspread +17 at ss and rspread -13 at ff lie outside the
range and raise the calibration failure, as intended.

All res_high_po segment
-----------------------

The res_xhigh_po fifth of each leg gave the replica a false operating point
(see the note on that failure), so each piece was replaced by a res_high_po
of the same resistance at tt and 27 C. The spread of the segment then grew,
because the kit's res_high_po body drifts upward with temperature while the
res_xhigh_po body does not drift in ngspice. With the kit's mismatch on it
reached +20.4 % at ss and 125 C (against +18 % before) and -16.2 % at ff and
-40 C.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Outcome
   * - 3
     - All res_high_po, code 0000 still at 0.823 of nominal
     - One of eight samples at ss and 125 C raised the calibration failure with
       the segment at code 0000 within 0.01 % of the target
       (run mm_v1, outside the project)
   * - 4
     - Code 0000 at 0.811 of nominal
     - No flag in 48 samples (run mm_v2, outside the project), but plain operating
       points gave code 1111 with the search leg only 0.76 % above the target
       at ff and -40 C, against 2.5 % in hand at ss and 125 C
   * - 5
     - Code 0000 at 0.820 of nominal
     - Code 1111 with the leg reads 10.15 kohm at ff and -40 C and code 0000
       reads 9.85 kohm at ss and 125 C, 1.5 % in hand at each end

The plain operating points of attempts 4 and 5 use an ideal 90 uA source and
ideal gate levels in a scratch deck, without mismatch. The range is now set
with about 1.5 % in hand at each end, which must hold the replica's own
mismatch (up to 0.6 % in the samples) and the comparator chain's offset
(0.2 to 0.3 % sigma) together.
