Duty detector without a complement inverter
===========================================

The first detector filtered the output clock and its complement, made by a kit
inv_2 at the 200 fF load, and the comparator weighed one mean against the other.
In the first dcc bench run (tt, mismatch samples 1 and 2) the trim settled at
44 to 45 % instead of 50 %. The complement's duty was 37 % while the clock's was
51.8 %, so the inverter alone added 11 % of error.

The load's edges take some 60 ps, a quarter of the period, so the inverter's
trip point sets where each edge is cut. Its rising output also lags its falling
one, by 44 against 17 ps at tt. Through the buffer and skew stage alone (a short
plain ngspice deck, code 3), the complement's duty error was +0.9 % at tt,
+4.5 % at ss and -8.3 % at ff for the inv_2, and still +3.5 % at ss and
-3.1 % at ff for a hand-sized inverter. The trim lands at half that error, far
over the 0.5 % that the duty budget gives the detector.

The detector now compares the clock's mean with half the supply from two
matched res_high_po of 20 kohm, behind the same MIM filter as the clock. Both
sides scale with VDD, so the decision still ignores the supply, and neither a
threshold nor a delay enters it. What remains is the shape of the clock's edges
(the mean of a ramp equals its mid-point crossing only for a straight ramp),
which the bench prints as detector_error_pct.
