Tuning error set by mismatch
============================

With the kit's mismatch on, the tuning missed its rows. The rat bench with
eight samples at tt, ss and ff and at both temperature ends (schematic,
run base_mm outside the project, the design as it stood once every kit MOS carried
mult=) gave a tuned error above 2 % in 20 of the 48 samples, up to 5.18 % at ff
and 125 C, and raised the calibration failure in 4 samples (ss and 125 C,
samples 1 and 3; ff and -40 C, samples 4 and 7).

.. list-table::
   :header-rows: 1

   * - Point
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - tt, -40 C
     - 0111 2.75
     - 1000 0.32
     - 0111 1.79
     - 1010 4.79
     - 1000 0.20
     - 1001 2.18
     - 1010 4.45
     - 1000 0.23
   * - tt, 125 C
     - 0100 3.46
     - 0101 0.37
     - 0100 2.49
     - 0111 4.73
     - 0101 0.36
     - 0110 1.96
     - 0111 3.69
     - 0101 0.23
   * - ss, -40 C
     - 0011 1.31
     - 0011 0.84
     - 0010 3.17
     - 0101 4.80
     - 0011 0.74
     - 0100 1.71
     - 0101 3.65
     - 0100 2.19
   * - ss, 125 C
     - 0000 2.52 flag
     - 0001 0.91
     - 0000 1.47 flag
     - 0010 3.86
     - 0000 1.93
     - 0001 0.64
     - 0010 2.74
     - 0001 1.12
   * - ff, -40 C
     - 1110 1.63
     - 1110 0.75
     - 1101 2.41
     - 1111 0.83 flag
     - 1110 1.36
     - 1111 0.80
     - 1111 0.49 flag
     - 1111 1.24
   * - ff, 125 C
     - 1010 3.89
     - 1011 0.85
     - 1010 2.55
     - 1110 5.18
     - 1100 0.79
     - 1100 0.75
     - 1101 2.65
     - 1011 0.99

Each cell gives the tuned code and kit_error_pct in %. A flag marks a
calibration failure.

Cause
-----

The 2.5 % code step leaves only about 0.75 % for every offset in the chain,
because the search lands within half a step of its own threshold and the row
allows 2 %. Three offsets were far larger. Plain ngspice runs in scratch decks
with the kit's mismatch on, at tt and 27 C, gave:

- the StrongARM with its pfet_01v8_lvt pair of w=4 l=0.35: 7.8 mV sigma
  (16 seeds), 0.87 % of the 0.9 V that it compares;
- the 1:1 mirror of eight w=5 l=1 units: 1.06 % sigma of IREF (60 seeds);
- the OTA that holds REXT at VREF: 4.5 mV sigma (60 seeds), 0.5 %.

Fix
---

- The comparator reads the replica against the REXT pin instead of VREF. Both
  carry the same mirror current, so the OTA's offset and VREF drop out.
- The mirror units are w=5 l=8, sixteen a branch. The error of the pair falls
  with length (0.28 % at l=4, 0.20 % at l=6, 0.14 % at l=8, 60 seeds each),
  and l=8 still leaves the OTA 0.3 V of headroom at ss and -40 C. The larger
  gate line needed a start-up pull-down (see the note on the bias loop).
- A static preamplifier of gain 11 to 15 with an 80 um2 nfet_01v8_lvt pair sits
  ahead of the StrongARM. The comparator's offset fell to 1.0 mV sigma (16
  seeds).

In a scratch deck with a fixed code and a trim resistor ramped slowly below the
segment, the whole chain (bias, mirror and comparator) trips at a replica
resistance of 10 kohm with 0.17 % sigma at tt and 27 C (16 seeds). Without
mismatch it trips between -0.25 % (ff, 125 C) and +0.05 % (ss, -40 C) at the
six corner and temperature ends.

The rat bench on the new design (run mm_v5, results in the design
note) keeps every sample within 1.81 % and raises no calibration failure. The
sample sets of the two runs are not the same draws, because the netlists
differ.
