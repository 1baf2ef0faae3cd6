Replica built of the tuned string
=================================

Design
------

The replica in tdc_rat is 13 copies in series of one interpolator string.
Each copy is the string cell tdc_segment itself, the same cell that
tdc_interp and the dummy strings of tdc_line instantiate: the eight tapped
res_high_po in parallel with the four binary legs and their lvt pass gates.
The replica's copies leave their taps open. The copies
take the replica's own code (REPLICA0 to REPLICA3), so the in-lock rerun can
walk it without touching the interpolator. A leg is on when its bit is 0, as
in the strings. Every copy has its pass gates at its lower end, so the gates
of the stack see source levels from 0 to 0.9 V, around the 0.4 V at which the
strings' law is set.

IREF is 63/16 of the REXT current. The bias block makes it from 63 units of
the same pfet_01v8_lvt (w=5 l=8) of which 16 carry the REXT current, so the
ratio rests on unit matching. Plain operating points of the bias block with
a resistive load give the ratio exactly (tt at 27 and 125 C, ss at both
temperature ends, ff at -40 C). The comparator still compares the top of the stack with the REXT pin, so
VREF and the OTA's offset drop out. Four copies of eighth 0 in parallel
(4.5 ohm, 0.18 % of the replica) sit below the stack in every comparison, so
the comparator balances when the stack is 16/63 of REXT less that trim, which
is 195.0 ohm a string (0.988 of the strings' R_t of 197.3 ohm).

Below the trim sits the search leg, a copy of the string's eighth 4
(res_high_po w=19.73 l=0.51, 29.6 ohm at tt, 1.17 % of the replica). It is
bypassed by an nfet_01v8_lvt of 128 fingers (about 2 ohm) while SEARCH is low.
The former tdc_segment, a 10 kohm resistor of long res_high_po with legs in
series, is gone, and the cell name now holds the string copy.

Copies and current
------------------

Without the trim, the target a string is T = 10 kohm x 16 / (N k), where N
is the number of copies and k the number of mirror units in IREF. T must lie between code 0000
at ss and 125 C (193.7 ohm in the rat bench) and code 1111 with the search
leg at ff and -40 C (about 196.1 ohm). Pairs that give T near the middle:

.. list-table::
   :header-rows: 1

   * - Copies N
     - IREF units k
     - IREF at tt (uA)
     - Units added to the gate line
     - T (ohm)
   * - 5
     - 164
     - 920
     - 148
     - 195.1
   * - 10
     - 82
     - 460
     - 66
     - 195.1
   * - 13
     - 63
     - 350
     - 47
     - 195.4
   * - 21
     - 39
     - 220
     - 23
     - 195.4

We chose 13 copies at 63/16 of the REXT current, and the trim moves the
target between two steps of k. The mirror's gate line
carries about 9 pF with its three 16-unit mirrors, and every added unit adds
about 0.19 pF, so five copies at ten times IREF would have nearly quadrupled
the line that the OTA's 5 uA tail slews at start-up. More copies also average
the strings' own mismatch, but each costs simulation time in every rat run
(a run with 17 copies took 45 CPU-seconds against 23 for the old replica).
The resistor area grows with N while the mirror area falls with it. A copy
(about 1,000 um2 with its legs, an estimate without a layout) is worth about
19 mirror units, so the total is nearly flat from 7 to 17 copies.

The replica's 350 uA stays on outside the search. Stopping it would step the
gate line, which also sets the DCO's bias current, at every rerun in lock. It
costs 0.64 mW at tt, 0.47 mW more than a 1:1 copy. This was not simulated.

The search leg acts larger than its own resistance. With the leg in, the
whole stack sits higher by the leg's drop, and the pass gates' resistance
rises with their source level. At ss and -40 C a leg of 1.44 % of the replica
moved the balance by 1.95 %. The leg is therefore drawn at 1.17 %.

Figures
-------

Schematic runs of the rat bench. The first table uses no mismatch:
``signoff sim signoff/pufloc.toml rat --corner tt --samples 0 -j 2`` for the
whole spreads at tt (run trim2_tt, outside the project), and the nominal points of
the mismatch run below for the kit's own spread. The error is tuned_error_pct or kit_error_pct,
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
     - 1.18
     - 1
     - -12.47
   * - tt, rspread +17
     - 0010
     - 1.52
     - 1
     - 16.93
   * - tt, -40 C
     - 1010
     - 0.15
     - 1
     - -1.95
   * - tt, 125 C
     - 1000
     - 0.85
     - 1
     - 4.02
   * - ss, -40 C
     - 0011
     - 1.69
     - 1
     - 13.77
   * - ss, 125 C
     - 0000
     - 0.66
     - 1
     - 19.80
   * - ff, -40 C
     - 1111
     - 0.46
     - 1
     - -15.90
   * - ff, 125 C
     - 1110
     - 0.50
     - 1
     - -10.90

With the kit's mismatch, eight samples at each corner and temperature end
(``--corner tt,ss,ff --samples 8 --at rspread=0 --at temp=-40,125 -j 2``,
run trim2_mm), each cell gives the tuned code and kit_error_pct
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
     - 1010 0.22
     - 1010 0.15
     - 1010 0.28
     - 1010 0.01
     - 1010 0.20
     - 1010 0.21
     - 1010 0.32
     - 1010 0.34
   * - tt, 125 C
     - 1000 0.91
     - 1000 0.86
     - 0111 1.30
     - 1000 0.71
     - 1000 0.89
     - 0111 1.30
     - 0111 1.24
     - 0111 1.20
   * - ss, -40 C
     - 0100 0.41
     - 0100 0.54
     - 0011 1.60
     - 0011 1.79
     - 0011 1.53
     - 0011 1.76
     - 0011 1.45
     - 0011 1.55
   * - ss, 125 C
     - 0000 0.71
     - 0000 0.67
     - 0000 0.58
     - 0000 0.76
     - 0000 0.57
     - 0000 0.64
     - 0000 0.51
     - 0000 0.51
   * - ff, -40 C
     - 1111 0.34
     - 1111 0.49
     - 1111 0.31
     - 1111 0.67
     - 1111 0.46
     - 1111 0.29
     - 1111 0.26
     - 1111 0.21
   * - ff, 125 C
     - 1110 0.63
     - 1110 0.49
     - 1110 0.64
     - 1110 0.32
     - 1110 0.50
     - 1110 0.66
     - 1110 0.69
     - 1110 0.75

No sample raised the calibration failure, so rat_in_range is met. The
worst error is 1.79 % (ss, -40 C, sample 4), so rat_corners is met, with
little to spare. At ss and -40 C six samples and the nominal run stop one code
low, where the search leg's lift (see below) leaves the error near 1.5 to
1.8 %. The whole spreads at tt give 1.18 % and 1.52 %, so rat_range is met.

The mismatch run of 54 decks took 29.8 CPU-minutes, about 33 CPU-seconds a
run.

Failures
--------

Code range short of the kit's spread
''''''''''''''''''''''''''''''''''''

The first strings had legs for a unit of u = 0.0205/R_t, so the code ran from
0.854 to 1.150 R_t. With those legs one string read 202.1 ohm at code 0000 at
ss and 125 C and 194.1 ohm at code 1111 at ff and -40 C (plain operating
points of five copies at 900 uA in a scratch deck). No target lay between
them, so one of the two kit ends raised the calibration failure whatever N
and k were. The code 0000 at ss and 125 C moves +22 % against tt while the
plain string moves +16 %, because the pass gates' resistance rises far more
than the resistors' at ss, 125 C and 1.71 V.

The legs were resized for u = 0.023/R_t. The rat bench then read 197.6 ohm
and 194.1 ohm (196.1 with the search leg) at the two ends. With 17 copies at
three times the REXT current between them, both ends still raised the
failure, in every sample at ss and 125 C and in six of eight at ff and -40 C,
with errors up to 1.16 % (runs n17_kit and n17_mm, outside the project). The unit
then moved to u = 0.025/R_t (code 0000 at 0.803 R_t). With the target of
195.0 ohm this leaves about 0.7 % at ss and 125 C and 0.5 % at ff and -40 C
without mismatch.

Search leg too large
''''''''''''''''''''

With the leg at 1.44 % of the replica, half of the largest code step, the
search ran one code too far down at ss and -40 C (error 1.90 %), at tt and
125 C (1.58 %) and at a whole spread of +17 % (1.71 %), in
runs u25_kit and u25_tt outside the project. A transient of the ss, -40 C deck
showed the stack 1.0 mV above REXT at code 0011 with the leg in, where the
leg's own resistance would have left it about 2 mV below. The pass gates' lift
described above is the cause. With the leg at 1.17 %, and before the trim,
the same points read 0.36 %, 0.66 % and 0.52 % (u25b_kit and u25b_tt).

Flags at the kit's ends with mismatch
'''''''''''''''''''''''''''''''''''''

Without the trim (target 195.4 ohm) every nominal point was in range, with a
worst error of 1.00 %, but two of eight mismatch samples at ff and -40 C
raised the calibration failure (errors 0.52 % and 0.66 %,
run u25b_mm). A trim of 0.35 % moved the flag to one sample at
ss and 125 C (error 0.31 %, run trim_mm). The comparator chain
and the replica's own mismatch need about 0.4 % at each end, so the trim is
now 0.18 %, which cleared both ends in the run above.

Bypass switch against a tight target
''''''''''''''''''''''''''''''''''''

On the interpolator's earlier widths, nine copies at 105/16 of the REXT
current set the target 0.27 % above code 0000 at ss and 125 C. The search
raised the calibration failure there, because the
bypass switch (4 ohm, more at ss) adds to the replica in the last comparison
(run t4, outside the project). The bypass now has 128 fingers (2 ohm).

Not covered
-----------

- The start-up of the bias with 47 more units on the gate line was not run.
  The rat bench starts the bias settled from the operating point.
- The benches that put a plain 10 kohm resistor on IREF in place of the
  replica (dco, hop and the model's oscillator and noise decks) now drive its
  mirror into triode. The DCO's current comes from its own mirror, so this
  is not expected to move their figures, but it was not checked.
- No layout of the replica exists.
