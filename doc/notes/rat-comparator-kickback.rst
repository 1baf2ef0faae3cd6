Comparator decisions set by kickback
====================================

In the first comparator run the plus input came from a 5 kohm source with no
capacitor and the minus input from 1 kohm with 1.8 pF. The output stayed high
for an input of +1 mV and of -1 mV alike.

When evaluation starts, the tail node jumps to VDD and the gate-source
capacitance of the input pair kicks both inputs up by a few millivolts. The
input with the higher source impedance moved further, which looked like an
offset of several millivolts. A second run that flipped the input every cycle
also misled, because the kick had not decayed by the next decision.

Both comparator inputs must therefore see a similar impedance, and the inputs
must be steady for several time constants before a decision. The replica node
carries 1 pF of MIM (10 ns with the replica), VREF carries 1.8 pF (23 ns with
the divider), and the logic waits six REF cycles after each code change. With
those impedances and DC inputs the comparator flips between -0.5 and 0 mV at
tt, at ss and -40 C and at ff and -40 C, and between -1 and -0.5 mV at ss and
125 C, which shifts the tuned resistance by less than 0.1 %.

The comparator now has a static preamplifier, and its minus input is the REXT
pad rather than VREF. The latch's kick reaches the inputs only through the
preamplifier's pair, and 0.25 pF of MIM on the replica node balances it
against the pad. The whole chain then trips within 0.07 % of REXT at tt and
at ss and -40 C without mismatch. A larger capacitor would slow the replica
node (see the note on the replica's settling).
