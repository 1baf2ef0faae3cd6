A string that the RAT can hold
==============================

The interpolating strings are plain res_high_po, about 196 ohm from one line
node to the next, and the RAT holds only its replica (see the note on switched
segments). We compared ways of giving the strings a resistance that the 4-bit
code can set. The figures below come from plain ngspice decks written for this
comparison at tt, 27 C and 1.8 V, with the kit models and the samplers' front
end on every tap. Those decks are not part of the project, and no figure here
went through the sign-off command.

Candidates
----------

- Plain string, the reference.
- Legs on every segment. Each of the eight resistors becomes a main resistor
  in parallel with four binary legs, each leg a resistor and a pass gate.
- Parallel strings. The tapped main string keeps its ratios, and four untapped
  binary legs join it only at D(k) and D(k+1), each with one pass gate at the
  D(k+1) end.

With ideal 80 ps ramps 55 ps apart on the string ends:

.. list-table::
   :header-rows: 1

   * - Candidate
     - Middle tap against the plain string
     - Taps in order
     - String resistance, codes 0000 to 1111
   * - Legs on every segment, switch a tenth of the leg
     - 60 to 71 ps late
     - no
     - 0.804 to 1.219 of plain
   * - Parallel strings
     - 0.16 ps late
     - yes
     - 0.804 to 1.219 of plain

Legs on every segment fail for the reason of the earlier note, because the
switch of a leg of conductance g must grow as g/(f R). Parallel strings keep the
taps on plain resistors, so the tap times stay within 0.2 ps of the plain
string. Their steps are equal in conductance, so the relative step grows from
2.1 % at 0000 to 3.7 % at 1111, and the replica's search leg would have to be
about 1.5 %.

In the line
-----------

The parallel strings move the cost to the line, because their poly and
switches load D(k). In a deck with the project's tdc_line and four such
strings, the cell went from 63.0 ps (plain) to 83.7 ps at code 1000, and to
80.7 ps with every leg off, so most of the load is the legs' poly (the kit
charges each l=0.5 resistor for 4.7 um of poly). Legs of 6, 3, 2 and 1 narrow
units (w 0.47 to 0.63 um) brought the cell back to 71.3 ps at 1000 and 67.9 ps
at 1111, with the taps in order. The line would then need about 13 % more
drive.

What is still open
------------------

- The replica would be three copies of the tuned string in series (625 ohm)
  fed by 16 times IREF during the search, so the bias block needs a 1:16
  mirror (1.44 mA while searching).
- A leg is on when its RAT bit is 0. The nfet gates need the inverted bit and
  the pfet gates the true bit, so each bit needs two kit inverters, shared by
  the four strings.
- A pass gate of equal widths is weak near 1.0 V. Its end at D(k+1) is below
  0.9 V while string k interpolates, and a pfet three times the nfet width
  halves the weak spot.
- Not run: ss and ff, mismatch, the replica and its search, the tdc bench, a
  resized line, and the compact legs' whole code law (only 0000 and 1000).

The change alters the interpolator, replica and bias of the architecture, so
it goes through the design review before it is built. The plain strings
stay in the meantime, and the item is on the pending list (rat_interpolator).
