Replica start and the DCO's bias
================================

In the first whole-deck run with the logic's forced mode, the DCO ran 0.85 MHz (7.5 fine codes)
faster than in the held run at the same codes, and the gap grew over the first 30 ns. The held
run had no replica on IREF, so its fit could not show it, and the in-lock bench measured the
loop's correction against an open loop that was not the whole deck's.

Cause
-----

At the operating point the logic's outputs are still 0, so the replica sits at code 0000. The
preset code arrives 0.13 ns later, and IREF then takes about 100 ns to climb from 0.73 V to
0.89 V. A 100 ns run at tt of the held deck with the replica added (schematic, plain ngspice)
gave:

=============  ============  ============  ====================
Time           IREF          REXT          DCO, 8 ns window
=============  ============  ============  ====================
2 ns           0.750 V       0.8998 V      4.00478 GHz
20 ns          0.855 V       0.9080 V      4.00066 GHz
40 ns          0.877 V       0.9026 V      4.00086 GHz
90 to 99 ns    0.887 V       0.8966 V      4.00045 GHz
=============  ============  ============  ====================

REXT moves by up to 9 mV meanwhile, and the DCO's tail current, mirrored from the same bias
block, moves with it. Without the replica the frequency stays within
10 kHz of 4.0000 GHz from 18 ns on.

Fix
---

- The held runs carry the replica with its clock gate, so the fit and the open loop see IREF
  loaded as in the whole deck.
- Every deck with the DCO starts IREF at the level that the replica settles to at the preset
  code (``.ic``), found by an operating point of the bias and the replica alone. The code then
  arrives 0.13 ns into the run with IREF 5 mV from its level, and the DCO stays within 10 kHz of
  4.0000 GHz from 18 ns on.

The same coupling acts in the chip whenever the replica's code moves while the loop runs, as in
the tuning rerun in lock. A step of one code moves IREF by about 2.5 %, near 22 mV, which at the
slope above (about 9 kHz/mV of IREF) shifts the DCO by about two fine codes for some tens of ns.
That disturbance was not simulated on the loop and is not in the model.
