Comparator clocked after the search
===================================

The comparator was clocked by an inverter on REF, so it kept deciding every
reference cycle after the search had ended, in lock too. Each decision kicks
the replica node and draws supply current at the reference rate, which is a
spur source near the TDC for no use.

The inverter is now a kit nor2b_2 that passes the inverted REF only while
CMPEN is high. The logic holds CMPEN high from the start of a search, first run
or rerun, through its last comparison. With CMPEN low the clock rests low,
the StrongARM sits in reset with its tail off, and the SR latch holds CMP at the
last decision. CMPEN changes just after a rising REF edge, while REF is high and
the gate's output is low anyway, so enabling or stopping the clock cannot
make a short pulse.

The rat bench checks that the comparator's clock stays low over the REF cycle
in which the tuned replica is read.
