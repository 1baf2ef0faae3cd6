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

Note that mismatch was not simulated. The input pair (pfet_01v8_lvt w=4
l=0.35) will have an offset of a few millivolts in silicon, which is a
noticeable share of the 9 mV that separates two halves of a code step.
