Skew stage step across corners
==============================

The first skew stage had a fixed pair of three buffer units and legs of
0.5/0.15 um nfets and 1.75/0.15 um pfets. At tt its step was 1.7 % near mid
code and codes 0 and 31 stopped the clock. Ten units in the fixed pair and legs
of length 0.3 um brought the step at tt down to 0.43 to 0.54 % (plain ngspice
decks of the buffer and skew stage into 200 fF).

The same stage then gave 0.72 to 1.08 % a step at ss (1.71 V, 125 C) and only
-5.1 to +4.2 % of range around code 16 at ff (1.89 V, -40 C). Each leg moves an
edge by a fraction of the gate delay, and that delay is 2.7 times longer at ss
than at ff, so with 31 equal steps a range of plus and minus 5 % at ff comes
with steps near 0.9 % at ss. We kept the tt step near the budget and accepted
the smaller range at ff. The dcc bench shows what it costs: at ff a duty that
starts near 45 % is trimmed only to code 31, 48.7 to 49.1 %, inside the
duty_cycle row by 0.2 to 0.6 %.

A stage whose step does not follow the gate delay would remove the trade, for
example legs whose current comes from the bias block's REXT mirrors, or a
sixth code bit with the same unit. Neither is built.
