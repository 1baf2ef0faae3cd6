A string that the RAT can hold
==============================

Each interpolating string is a tapped string of eight res_high_po in parallel
with four untapped binary legs. The legs join the tapped string only at the
line nodes D(j) and D(j+1), so the taps sit on plain resistors and keep their
ratios at every code. The code moves the conductance between every pair of line
nodes by the same share.

Arrangement
-----------

- Tapped string. Eight res_high_po of l=0.51 um, w from 32.63 um next to D(j)
  down to 14.47 um next to D(j+1). Alone it is 1.15 R_t, with R_t = 197 ohm.
  The widths are the earlier plain string's, scaled for the higher resistance.
- Legs. Leg i is a res_high_po from D(j) to its own node, then a CMOS pass gate
  to D(j+1). Legs 0 and 1 are 0.72 um wide, legs 2 and 3 are 1.44 and 2.88 um
  wide, so that their mismatch stays small against a step.
- The leg widths stay off 0.69, 1.41 and 2.85 um. Magic extracts a res_high_po
  of those widths as the kit's fixed-width device, whose heads spread by about
  60 % at the res corners, while the generic res_high_po of the schematic and
  the replica spreads by 12.5 %. At 0.72, 1.44 and 2.88 um the extraction
  gives the generic device with its w and l.
- Pass gates. One unit is an lvt nfet of 0.5/0.15 um and an lvt pfet of
  1.5/0.35 um. Leg i has 2^i units, so the switch takes the same share of every
  leg and the law stays binary at any node voltage. The nfet gate is RATB[i] and
  the pfet gate RAT[i], so leg i is on when RAT[i] is 0.
- The gates sit at the D(j+1) end because that end stays below 0.9 V while
  string j interpolates. The pfet is three times the nfet to fill the weak spot
  near mid-supply. Regular-threshold devices of the same size reached 9.3 kohm
  at 0.9 V, and the lvt pair peaks at 2.9 kohm near 1.1 V (1 um and 3 um).
- tdc_line repeats the string, the legs and the switches on its three dummy
  strings at the same code.

Law
---

G(code) = G_main + sum over i of (1 - RAT[i]) 2^i u, with G_main = 0.87/R_t
and u = 0.025/R_t. The reset code is 1000. The leg lengths include the pass
gate's resistance at 0.4 V on D(j+1).

One string in a plain ngspice operating point at tt, 27 C, with circuits/
tdc_interp.sp and no mismatch:

.. list-table::
   :header-rows: 1

   * - D(j+1)
     - R(0000)
     - R(0001)
     - R(1000)
     - R(1111)
   * - 0 V
     - 0.783 R_t
     - 0.800 R_t
     - 0.944 R_t
     - 1.150 R_t
   * - 0.4 V
     - 0.803 R_t
     - 0.820 R_t
     - 0.957 R_t
     - 1.150 R_t
   * - 0.8 V
     - 0.845 R_t
     - 0.861 R_t
     - 0.984 R_t
     - 1.150 R_t

At 0.4 V the code spans 0.803 to 1.150 R_t, so it covers a whole spread of
-13 % to +24 %. The steps are equal in conductance, so the relative step grows
from 2.05 % near 0000 to 2.87 % near 1111.

The unit was 0.023/R_t before. It was raised to 0.025/R_t because the kit's
two ends must both fall inside the code's cover with some margin, and the pass
gates add to the resistors' own spread at ss. The same deck at the kit's ends,
still at 1.8 V, gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - D(j+1) at 0 V
     - 0.4 V
     - 0.8 V
   * - ss, res high, 125 C
     - 0000
     - 184.8 ohm
     - 190.7 ohm
     - 200.6 ohm
   * - ff, res low, -40 C
     - 1111
     - 194.1 ohm
     - 194.1 ohm
     - 194.1 ohm

At 0.4 V the ss string at 0000 lies 1.8 % below the ff string at 1111, so a
replica target between them serves both ends. At 0.8 V the order reverses,
so the replica's switches must sit at the low end of each copy as they do in
the line.

At the corners' own supplies (1.71 V at ss, 1.89 V at ff) and 0.4 V, code
0000 at ss reads 192.7 ohm, only 0.7 % below code 1111 at ff. Pass gates twice
as wide (a unit of nfet 1.0/0.15 um and pfet 3.0/0.35 um, legs 14.05, 6.46,
6.38 and 6.34 um long for the same law) would bring it to 188.2 ohm, a gap of
3.0 %, at the cost of twice the switches' load on D(j+1). We have not adopted
them.

Candidates we rejected
----------------------

The comparison decks below were plain ngspice decks at tt, 27 C and 1.8 V, with
ideal 80 ps ramps 55 ps apart on the string ends. They are not part of the
project.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Middle tap against the plain string
     - Taps in order
   * - Legs on every segment, switch a tenth of the leg
     - 60 to 71 ps late
     - no
   * - Parallel legs joined only at the line nodes
     - 0.16 ps late
     - yes

Legs on every segment fail for the reason of the note on switched segments,
because the switch of a leg must grow as the leg's conductance over its share.

Cost in the line
----------------

The legs' poly and the switches' junctions load every line node. In the tdc
bench on the schematic at tt, the first narrow legs (w 0.5 to 0.63 um) took the
cell from 48.3 ps (plain string) to 58.5 ps at code 1000, 64.6 ps at 0000 and
53.2 ps at 1111. We raised the line's pull-up from 21 to 28 um and its first
nfet from 12 to 14 um, which brought the cell to 49.5 ps at 1000. The figures
of the final legs are in the TDC design note.
