Comparator too slow at ss and -40 C
===================================

The first StrongARM used a regular pfet tail and latch, an nfet_01v8 latch and
an input pair of w=4 l=0.5. From the CK edge to the decision node at half
supply it took 0.6 ns at tt and 1.6 to 1.8 ns at ss and -40 C for an input of
0.2 to 1 mV, against a target of about 1 ns.

The regular pfet and nfet have high thresholds when cold, so the tail started
late and the nfet latch began to regenerate only after the output nodes
passed 0.75 V. The tail and the pfet latch moved to pfet_01v8_lvt (l=0.35, the
shortest allowed), the nfet latch to nfet_01v8_lvt, and the input pair to
l=0.35. The same run then gave 0.42 ns at tt, 0.74 ns at ss and -40 C, 0.62 ns
at ss and 125 C and 0.33 to 0.39 ns at ff, for 0.2 mV.

With mismatch the input pair (pfet_01v8_lvt w=4 l=0.35) gave an offset of
7.8 mV sigma, nearly a whole half step. A static preamplifier now sits ahead of
the StrongARM (see the note on the tuning error set by mismatch). Its outputs
sit near 0.95 V, a little above the old inputs, which leaves the pfet pair less
drive. For 0.2 mV at the comparator's inputs the same run now gives 0.49 ns at
tt, 1.1 ns at ss and -40 C, 0.63 ns at ss and 125 C and 0.35 ns at ff and
-40 C, still well inside the half cycle before the logic samples CMP.
