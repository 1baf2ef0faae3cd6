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

Longer mirror and slow start
----------------------------

For matching, the mirror units grew from w=5 l=1 (eight per branch) to w=5
l=8 (sixteen per branch), which puts about 9 pF on the gate line. The same
loop-gain runs give 67 to 80 degrees with 2 pF on the pin and 43 degrees at ff
and -40 C with 10 pF, with crossovers of 0.8 to 2.3 MHz.

The 5 uA tail then slewed the gate line for a long time. In the same 200 ns
supply-ramp transient, V(REXT) came within 1 % of its final value 1.5 to
2.8 us after the ramp started. A start-up pull-down (XMSB) now drags the gate
line while REXT is below an lvt threshold. It is weak on purpose, because a
pull-down five times stronger overshot REXT and the OTA took longer to recover
it through XMLO. With it, V(REXT) is within 1 % 0.50 to 0.95 us and within
0.1 % 0.63 to 1.29 us after the ramp starts (tt, ss and ff at both ends of the
range). In operation the sense node sits at 11 to 21 mV, so the pull-down is
off.

The tuning does not need the bias settled to 0.1 %, because the comparator
reads the replica against the REXT pin and both carry the same mirror current.
The figures come from plain ngspice runs of the bias block alone in scratch
decks, without mismatch.
