Replica settled at a false operating point
==========================================

In the first rat run at tt and -40 C the search walked from 1000 down to 0000
with the comparator high at every code. The log showed 47 V on an inner node of
the segment and a negative replica current at the initial transient solution.
The same happened later to one mismatch sample at tt and -40 C.

The body of res_xhigh_po follows a voltage law whose factor turns negative a
few volts across a short device (l=0.5), so Newton found a second, unphysical
solution. Any node between a res_xhigh_po and another resistor can hold such a
solution, and a nodeset would have been needed in every deck that holds
tdc_rat.

The first fix was a nodeset in the rat bench alone. The segment, the search
leg and the bias block now use res_high_po throughout, whose model has no
voltage law, so the circuit has no second operating point and no deck needs a
nodeset. Each res_xhigh_po was replaced by a res_high_po of the same width and
of the length that gives the same resistance at tt and 27 C. The rat bench
still raises an error when the replica's start point lies outside the supply
or carries a negative current.
