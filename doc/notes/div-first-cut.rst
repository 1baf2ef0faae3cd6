First TSPC cut too slow at ss
=============================

The first div2 had 2 um stacked PMOS into S1, a 1 um S2 precharge device and a
1/0.5 um Q inverter. At ss and 125 C it toggled up to 5.0 GHz only. At 5.5 GHz
S2 reached 0.87 V at the end of the low phase, so S3 partly discharged on a
cycle where it should have held, and the load stage behind Q failed first
because Q rose slowly into its clock input.

The S1 stack and the S3 pull-up went to 3 um, the precharge device to 1.5 um
and the Q driver to 2/1 um, which gave 6.25 GHz with the stand-in clock. A
wider precharge device did not help, because it loads CK as much as it speeds
S2. Moving Q behind a small inverter on S3 later gained another 0.2 to 0.3 GHz
at ss.
