Replica settled at a false operating point
==========================================

In the first rat run at tt and -40 C the search walked from 1000 down to 0000
with the comparator high at every code. The log showed 47 V on an inner node of
the segment and a negative replica current at the initial transient solution.

The body of res_xhigh_po follows a voltage law whose factor turns negative a
few volts across a short device (l=0.5), so Newton found a second, unphysical
solution. The bench now sets a nodeset on the replica's top (0.9 V) and
bottom (0.01 V), and it raises an error when the replica's start point lies
outside the supply or carries a negative current, so that a false solution
can no longer pass as a result.
