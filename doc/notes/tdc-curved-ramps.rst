Equal string resistors gave uneven steps
========================================

With eight equal resistors in each string, the steps inside a string fell from
about 1.8 times the mean next to D[j] to 0.8 times the mean next to D[j+1] (DNL
near 0.7 LSB at tt). The tap nodes themselves showed the same pattern, so the
tap buffers were not the cause, and with strings of 50 to 400 ohm the RC lag of
the taps was under a picosecond.

The line's edges are not straight. Each D node is pulled down by the string to
the next, still low, node, so its upper half rises more slowly than its lower
half, and a weighted sum of two such edges does not cross a threshold at the
weighted time. Faster edges made it worse, and slower ones turned the steps
into a U shape.

The fix has three parts:

- every cell is a skewed pair whose first inverter trips low, so each D ramp
  lasts about two cell delays;
- the tap buffers trip at about 0.77 V, in the straight lower part of the ramps;
- the eight resistors of a string grow from D[j] toward D[j+1]. Their widths
  come from inverting the measured tap times of two inner strings at tt, and
  two passes were enough.

Dummy cells and strings at both ends of the line keep D0 and D4 loaded like
the inner nodes. Without the second trailing cell the last string closed up to
4 ps steps.
