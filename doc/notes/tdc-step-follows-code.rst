The TDC step follows the interpolator code
==========================================

The resistor search restores the strings' resistance, but on the schematic the
step moved more with the code than with the resistance. At tt with the search's
code, a whole spread of -13 % gave 5.92 ps (code 1111) against 6.37 ps with
the code held at 1000, and +17 % gave 6.62 ps (code 0010) against 7.05 ps. The
nominal spread gives 6.29 ps (code 1001). The plain runs are in the TDC design
note.

The cause is the load of the legs. A leg that is switched on joins its own node
and its pass gate's junctions to D(j+1), and its poly to both line nodes. At a
fixed spread a lower resistance from the code made the cell slower (with the
first legs, 45.7 ps at 1111 and 53.9 ps at 0000), while at a fixed code a
higher spread made it slower too (50.1 ps at -13 % and 55.4 ps at +17 %). The
code therefore acts on the line mainly through the legs' load. The code that
restores the resistance at -13 % turns the legs off, which also unloads the
line, and the step falls below nominal.

Not fixed yet. Smaller switches, or a switch in the middle of its leg so that
its junctions hang on leg nodes rather than on D(j+1), would cut the code's
load. Another way is to size the law
so that the searched code at the nominal spread sits where the load's slope and
the resistance's slope cancel. Every one of these needs its own run at both
spreads.
