Bias loop with too little phase margin
======================================

The OTA and the PMOS stage that drives REXT form a two-stage loop. The first
cut put a 3.2 pF MIM capacitor from the gate line to VDD as the dominant pole.
A loop-gain run (AC injection through a 1 kH choke at the OTA input, 2 pF on
the REXT pin) gave 45 degrees of phase margin at tt and 34 degrees at ff and
-40 C. At ss and 125 C the 5 uA tail needed over 750 ns to slew the capacitor
after the supply ramp.

The pole of the REXT pin (10 kohm and the pad capacitance) sat close to the
crossover. We moved the capacitor across the PMOS stage (1 pF from the gate
line to REXT) so that it splits the poles. The same runs then gave 69 to 79
degrees at tt, ss and ff with 2 pF on the pin, and 45 degrees at ff with 10 pF.

After the fix the start-up was set by the VREF divider (two 100 kohm halves and
1.8 pF). We cut the halves to 26 kohm, which costs 35 uA. In a transient with a
200 ns supply ramp, V(REXT) is then within 0.1 % of VREF 90 to 260 ns after the
ramp at tt, ss (125 C) and ff (-40 C).
