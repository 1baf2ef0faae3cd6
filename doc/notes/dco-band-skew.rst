Coarse bits that switch apart at a carry
========================================

The first-cut coarse bank drove its six gate lines with kit inverters of 1, 1, 1, 2, 4 and 4
fingers, so the fan-out ran from 15 to 120 units of gate per finger. We put six kit flip-flops on
DIV in front of it and stepped BAND from 31 to 32 and back in a scratch run of the oscillator,
buffers and divider at tt. The gate lines crossed half the supply 0.45 to 1.02 ns after the
retiming edge going up and 0.45 to 1.43 ns going down. Bit 5 was the last both times, because its
line carries 32 units and its inverter pulls it up through the weak hvt pfets. The later DIV
edges moved by +27.5 ps at the hop up and -165 ps at the hop down, against 25 ps for the whole
band hop budget.

The bank inverters then got one finger for each unit (inv_1, inv_2, inv_4, inv_8, inv_16 and two
inv_16 for bit 5), so every gate line had the same fan-out. The six retiming flip-flops were all
dfxtp_4 and all carried the inputs of bit 5's two inverters, bits 0 to 4 making up the difference
with gate capacitance of the same devices. Gate lines of the same direction then crossed within
2 ps of each other, and the skew left was the difference between a rising and a falling line.

A first try with four fingers for eight units (a fan-out near 20) still moved the edges by +24
and +31 ps at tt. The closing bits' lines rose to about 1.2 V and then stalled for half a
nanosecond while the pull-downs emptied the switch nodes from VDD, so the switches closed late
and the tank ran up to 300 MHz fast. One finger for each unit halved that plateau and brought the
shifts under 10 ps.

The scratch decks and their runs were kept outside the project (runs base_tt for the first cut and
c_tt for four fingers to eight units). The hop bench measures the present bank.

The segmented bank keeps one finger for each unit (inv_8 for each segment) and puts ten dfxtp_4 in
the retiming, each loaded to 16 fingers. At 8 fingers a rising and a falling line drifted 62 ps
apart at ss and -40 C in scratch runs of the retiming and the bank (scratch decks outside the project), and at
16 fingers they stayed within 45 ps at every corner and crossing tried. The hop bench reads skew_ps
1.1, 22.5 and 26.2 at tt, ss and ff (see the note on the band hop).
