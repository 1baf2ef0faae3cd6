The TDC step follows the interpolator code
==========================================

The resistor search restores the strings' resistance, but on the schematic the
step moved more with the code than with the resistance. At tt with the search's
code, a whole spread of -13 % gave 5.92 ps (code 1111) against 6.37 ps with
the code held at 1000, and +17 % gave 6.62 ps (code 0010) against 7.05 ps. The
nominal spread gives 6.29 ps (code 1001). The plain runs are in the TDC design
note.

The cause is the load of the legs. A leg that is switched on joins its own node
and its pass gate's junctions to D(j+1), and its poly to both line nodes. With
the first legs at a fixed spread, the cell went from 45.7 ps at 1111 to 53.9 ps
at 0000, a change several times larger than the resistance alone gives. So the
code that restores the resistance at -13 % (legs off) also unloads the line,
and the step falls below nominal.

Not fixed yet. Smaller switches, or legs whose switch sits at a node that the
line does not drive, would cut the code's load. Another way is to size the law
so that the searched code at the nominal spread sits where the load's slope and
the resistance's slope cancel. Every one of these needs its own run at both
spreads.
