Switched segments cannot form the interpolator string
=====================================================

The first interpolator put eight copies of tdc_segment (10 kohm, legs of 16, 8,
4 and 2 % with CMOS bypass switches) between each pair of line nodes. A plain
ngspice run at tt, with ideal 80 ps ramps 55 ps apart on the string ends, left
the middle taps below half supply for 3 ns and more. The tap nearest each end
crossed 3 ns late and the middle ones after 10 ns.

The lag of a string of eight is about 8 R C, where R and C belong to one
segment. The small legs set C. A leg of fraction f needs a res_high_po about
1/f times wider than the main resistor, and a bypass switch whose on-resistance
is small against the leg, so both the poly and the switch capacitance grow as
1/(f R). R C is therefore the same at any nominal value. With the kit's
lvt nfet at about 0.9 kohm um near VSS, and at 2.7 kohm um for a pass gate at
mid-supply, R C comes to hundreds of picoseconds a segment. Even without
switches, the drawn legs alone gave 160 ps of lag at mid-string (R of 250 ohm
and of 1 kohm gave the same).

We therefore keep every switch off the tapped string. The taps sit on plain
res_high_po, and the code switches four untapped legs that join the string
only at the line nodes, where the line drives them (note "A string that the RAT
can hold"). The name tdc_segment now belongs to that string cell, which the
interpolator, the line's dummy strings and the replica share.
