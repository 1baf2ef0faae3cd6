res_xhigh_po has no temperature drift in ngspice
================================================

The resistor legs were planned with a share of res_xhigh_po, whose body has a
negative first-order coefficient in the kit's model, to cancel the positive
drift of res_high_po. In ngspice 45 the body of res_xhigh_po does not drift at
all.

The kit writes that body as a resistor whose value is an expression of its own
voltage (the voltage law), and takes tc1 and tc2 from a ``.model`` card.
ngspice applies a model's temperature coefficients only to a plain resistor, so
the body keeps its 25 C value at every temperature. Only the heads drift, with
-4.3e-4/K and -1.3e-5/K^2. A two-line deck confirmed this: a behavioural
resistor ignored the model's tc1, and the same tc1 given on the instance took
effect.

Operating points of single kit resistors (plain ngspice, kit models of each
corner) gave these whole-resistor changes against tt at 27 C:

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - xhigh_po w=1 l=10
     - xhigh_po w=28 l=0.51
     - high_po w=1 l=10
     - high_po w=11.5 l=0.5
   * - ss, 125 C
     - +14.8 %
     - +8.7 %
     - +18.9 %
     - +15.9 %
   * - ss, -40 C
     - +15.0 %
     - +13.5 %
     - +9.6 %
     - +11.6 %
   * - ff, -40 C
     - -15.0 %
     - -14.9 %
     - -15.9 %
     - -14.4 %
   * - ff, 125 C
     - -15.1 %
     - -18.6 %
     - -8.8 %
     - -11.2 %

The fast corner at -40 C sets the limit. Every mix lands between -14.4 and
-15.9 %, while the code with the 1 % search leg reaches -13.8 % (code 1111 with
the leg in is 1.16 of nominal). A segment drawn on its nominal value therefore
rails at 1111 there and raises the calibration failure. Drawing the segment
about 1 % high would cover ff at -40 C but not the whole spread of +17 % at tt.
We keep the spread figures of the rat bench (leg_spread_pct, printed on every
run) as the record of what the segment actually does.

The replica no longer uses res_xhigh_po. Its voltage law gave the replica a
false operating point (see the note on that failure), so the segment, the
search leg and the bias block are now all res_high_po, like the strings, and
the code range was re-centred for the wider spread that this gives (see the
note on the RAT code range).
