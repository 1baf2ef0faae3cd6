DCO tail mirror with the regular pfet
=====================================

The first core used sky130_fd_pr__pfet_01v8 (w=4, l=0.5) for the diode and the
tail. In a plain transient at tt with IBIAS pulled to VSS through 10 kohm, the
IBIAS node sat at 0.44 V, the diode carried 44 uA and the tail gave the core about
0.6 mA, so the tank did not start at band 0.

A DC sweep showed that this pfet carries 0.36 uA at 0.9 V of Vsg, since its
threshold is near 1 V at this length. The mirror, the cross-coupled pfets and the
input stage of the buffer now use the lvt devices, which leave the tail 0.3 V of
headroom with the tank common mode near 0.65 V.
