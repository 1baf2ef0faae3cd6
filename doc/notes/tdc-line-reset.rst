Line did not reset within 2 ns at ss
====================================

The first ss vernier ran REF at 4 ns, 2 ns low. Codes 1 and 2 read 2 for the
first 35 cycles and the sweep reached 32 far too early (DNL 6.4 LSB). A run of
two REF cycles showed D4 still at 0.40 V (125 C) and 0.84 V (-40 C) when the
next rising edge came.

The falling edge is slow because each cell's second nfet (7 um) must pull its
node down against the string to the next node, which the next cell's 21 um
pfet still holds high, and the first inverter of the next cell only turns at
about 0.7 V. Doubling that nfet made the reset fast but slowed the rising
edge by a quarter (67 ps a cell at tt), so it was put back.

With REF at 125 MHz (4 ns low) the line is fully reset at ss, 125 C and -40 C,
and a second edge lands within 0.01 ps of the first. A REF low time between 2
and 4 ns has not been tried.

On the extracted core at tt, S31 crosses half supply 2.86 ns and S0 1.20 ns
after the REF source starts to fall (plain ngspice on the tdc bench's core
deck with the plain tt header, with either REF cycle of the design note "TDC
code density by threshold search"). The readings of the mismatch samples,
which run at tt only, keep 4 ns of REF low in a 5.5 ns cycle.
