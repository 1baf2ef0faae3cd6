Stand-in clock stretched the high phase
=======================================

Before buffer.sp existed, div2 was clocked from a pulse source through a
series resistor and a kit inv_8 into an inv_16. At 6 GHz and ss the clock at
div2 was high for 115 ps of its 167 ps period, and the first TSPC cut failed
at 5.0 to 5.5 GHz because the S2 precharge and the S1 pull-up both need the
low phase.

The kit inverters pull up through hvt PMOS and rise more slowly than they
fall, so each stage shifts the duty. Two kit clkinv_4 in series, behind 100
ohm, held the high time within 1 to 5 ps of half the period at tt, ss and ff,
and served until the bench moved to the buffer, which gives 51 to 52 % at 4
GHz.
