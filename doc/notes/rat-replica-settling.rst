Search ran past the nearest code
================================

In a mismatch run of the rat bench with 2 pF on the replica node (1 pF of MIM
and a preamplifier pair of 160 um2), 12 of the 48 samples missed the 2 % row,
each one code past the nearest one. The downward search went on to 0011 at ss
and -40 C (errors 2.09 to 2.56 %), to 0100 at tt and 125 C (up to 2.50 %) and to
0000 at ss and 125 C, and the upward search went on to 1001 at tt and -40 C and
to 1100 at ff and 125 C.

The decision that the search uses is made 3.5 REF cycles (28 ns) after the
code and the search leg change, because CMP passes through two flops before
rat_ctrl reads it. With 10 kohm and 2 pF the replica node had settled only to
about a quarter of the step, so the comparator still saw the previous code.

The preamplifier pair went back to 80 um2 and the MIM to 0.25 pF, which brings
the node to about 0.75 pF (7.5 ns with the replica), or 3.7 time constants in
28 ns. The kickback balance that the larger MIM gave is kept: without any MIM
the chain tripped up to 0.43 % off at ss and -40 C, and with 0.25 pF it trips
within 0.07 % there. Those trip points come from a scratch deck with a fixed code
and a slowly ramped trim resistor below the segment, without mismatch.

Runs, kept outside the project: mm_v4 (the failure) and mm_v5 (after the
fix).
