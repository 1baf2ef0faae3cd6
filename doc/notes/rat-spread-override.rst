Kit resistor parameters cannot be altered from the deck
=======================================================

The rat bench scales every res_high_po and res_xhigh_po by a whole spread
(rspread). We first tried ``alterparam`` on the kit's sheet-resistance
parameters and then a plain ``.param`` line after the models. Both left the
resistance unchanged. ngspice moves every ``.param`` that calls GAUSS into
each subcircuit that uses it, so ``alterparam`` reports the parameter as not
found and a plain top-level ``.param`` is shadowed.

A redefinition that itself calls GAUSS takes effect. It cannot refer to the
kit's own value, because ngspice resolves the last definition of a name
everywhere, which makes the reference circular (ngspice crashed). The bench
therefore rebuilds the kit's three values from the resistor corner, which it
reads from sw_pw_rs (a parameter without GAUSS that the kit moves with the
same corner), and multiplies them by 1 + rspread/100. At rspread = 0 this
gives exactly the kit's resistances at tt, ss and ff. The bench prints the
replica's whole-leg spread on every run, so the log shows that the scaling
took effect.
