Band hop on a phase transient
=============================

The first band hop compared FINE with its thresholds. In ``tb_pufloc_logic`` a 2 ns
phase step held the TDC at 32 ones, and the proportional term alone drove FINE to 511
although the integrator stayed near 340. FINE crossed 448, so the band hopped up and
FINE was pre-corrected by a whole band step while the frequency was right. The loop
then had to undo a hop that should not have been made.

The hop now compares the integrator rounded to a code, which carries the frequency and
moves only with Ki. The bench checks that the same phase step leaves the band alone.
The twin in ``model/logic.py`` makes the same comparison.
