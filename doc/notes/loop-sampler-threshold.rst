Lock point of the samplers
==========================

The in-lock bench placed DIV a number of TDC steps after the crossing of tap P16 at the
interpolator's output, timed from the reference source edge in a TDC deck whose REF pin had no
load from the logic. Neither is where the loop locks. The word turns from 16 to 17 ones where
sampler 16 decides, after its own input inverter and the clock tree of DIV, and the logic's pin
load slows the REF edge that starts the line.

In schematic runs of the ``inlock`` bench at tt through ``signoff sim`` the two errors were:

==================================================  ==========
Quantity                                            tt
==================================================  ==========
REF source edge to REF pin, no logic load           88.7 ps
REF source edge to REF pin, logic load              126.3 ps
REF pin to P16 at the interpolator                  417.7 ps
REF pin to DIV at which sampler 16 turns to 1       369.2 ps
==================================================  ==========

The samplers decide 48 ps (7.2 steps of 6.7 ps) before P16 crosses, and the REF pin comes 38 ps
later than the old deck showed. The two errors nearly cancelled, so the old runs read a start
error of 3.5 steps for the 4 that were meant. Judged against the waveforms with P16 as the lock
point, the correction of the old tt run came out with the wrong sign.

Fix
---

- The TDC deck of the loop benches carries the logic, held in reset, so REF, DIV and Q have
  their loads from the whole deck. Every time is read pin to pin at half the supply.
- The lock point is found with the samplers themselves, at the loop's own 125 MHz cycle. A
  coarse sweep of three REF and DIV pairs 3.75 steps apart gives it from the words to about a
  third of a step, and a fine sweep of six pairs across 1.5 steps gives the interval at which
  sampler 16 turns from 0 to 1 to within 0.15 steps. The fine sweep moves by its span and runs
  again if the threshold lies outside it. DIV replays the divider's own edge from the oscillator
  run at the preset code. The loop bench, whose start error is seven steps, stops after the
  coarse sweep.
- A sweep with REF every 3 ns put the threshold 9 ps early, because the line had not come back
  to rest before the next edge, so the sweeps kept the 8 ns cycle. Each reading is now a run of
  its own from the operating point, where the line is at rest, and the fine sweep is read by
  bisection (design note "CPU cost of the transistor loop").
- REF is placed from that interval and from the source-to-pin delay of the same deck.

The lock point at tt was 369.2 ps in that run and 366.5 ps in later runs with the resistor
tuning's circuits as committed, which load REF differently.
