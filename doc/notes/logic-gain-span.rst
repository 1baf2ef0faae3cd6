Gain measurement span
=====================

The gain measurement ramps the phase across the TDC with the integrator held and counts
cycles between two thresholds. It counted two ramps between thresholds 3 and 15, twelve
codes apart, at an offset of 8 fine codes. On the tdc bench's eight mismatch curves at
tt, the logic bench compares the gain word with that of a uniform TDC of the same mean
step and lock delay, and requires 10 % (design review, finding 14). Seven samples were
within 9 %, but sample 7 read 93 against 82 (+13 %).

Cause
-----

The count measures the distance between the thresholds where the ramps turn, so the
sampler offsets at those two thresholds enter the gain word directly. On sample 7 they
put thresholds 3 and 15 1.149 times twelve mean steps apart. An offset at a turning
threshold moves the span by the same time whatever its length, so a longer span
dilutes it.

Change
------

- The ramps turn at thresholds 4 and 27, 23 codes apart and 4 codes in from either end
  of the TDC.
- The count starts and stops at threshold 15. The first ramp runs down from it to
  threshold 4, the second up to threshold 27 and the third back down to threshold 15.
  Threshold 15 drops out of the count, which spans 46 codes, and the loop resumes near
  its lock phase as before.
- The offset goes from 8 to 17 fine codes, and the push of the phase above 16 ones that
  started every measurement now runs only when the word starts below 16 ones. Both keep
  the measurement shorter than before.
- The gain word becomes ``round(N * 816 / 805)``, which the logic forms with a constant
  of 24 fraction bits. It is exact for every count below 1024.

On the same eight curves the spans of thresholds 4 to 27 are 0.956 to 0.987 times 23
mean steps.

Results
-------

The logic bench run of this change read ``logic.failures = 0``. Every figure comes from
the RTL in Icarus, either in ``tb_pufloc_logic`` with its behavioural DCO and TDC or
against the model's plants. The logic bench uses its typed corner figures, and the model
bench at tt uses its own figures from the schematic. The before column is the earlier
``gain_cal`` on the same benches and plants.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - gain word on sample 7 against a uniform TDC
     - 93 against 82 (+13 %)
     - 79 against 81 (-2.5 %)
   * - largest error over the eight samples
     - +13 % (sample 7)
     - -4.9 % (sample 8)
   * - MEASURE in ``tb_pufloc_logic``, REF cycles, at 7 ps, 4.5 ps with 190 kHz and
       11 ps with 115 kHz
     - 90, 52, 168
     - 83, 50, 150
   * - LOCK after reset in the logic bench at tt, ss and ff, us
     - 16.48, 17.15, 17.32
     - 16.41, 17.04, 17.28
   * - longest cold start over the dies of the logic bench, us
     - 18.10
     - 18.03
   * - ``lock_time`` of the model bench at tt on the same plants, us
     - 17.15
     - 17.07

Every lock time of the logic bench fell by 0.04 to 0.14 us. The model bench at tt gave a
bandwidth of 1.47 MHz and 1.02 dB of peaking with the new measurement.

Note that the measurement now follows the mean step over thresholds 4 to 27, while the
small-signal loop gain depends on the step near threshold 16. On the eight samples the
words are 1 to 5 % below the word of that local step. The bandwidth moves by about as
much, well inside the 0.6 to 3 MHz of the specification.
