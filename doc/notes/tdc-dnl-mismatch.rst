TDC DNL with mismatch
=====================

Without mismatch the tdc bench gives a DNL of 0.31 LSB at tt, limited by the
1.25 ps sweep step. The eight fixed-seed mismatch samples of the tdc_dnl row,
run by ``signoff run`` in ``.ci/run`` at tt on the schematic, gave these
figures with the trimmed sweep (design note "CI time"):

.. list-table::
   :header-rows: 1

   * - Sample
     - step_ps
     - dnl_max_lsb
     - Worst code
   * - 1
     - 6.77
     - 1.40
     - 28
   * - 2
     - 7.14
     - 1.63
     - 1
   * - 3
     - 6.69
     - 1.43
     - 29
   * - 4
     - 6.69
     - 1.24
     - 28
   * - 5
     - 6.77
     - 1.95
     - 8
   * - 6
     - 7.14
     - 2.15
     - 31
   * - 7
     - 6.90
     - 1.90
     - 4
   * - 8
     - 6.94
     - 1.34
     - 31

The earlier sweep, which began 5 ps before the first tap and ran 90 ps past
the last, gave 1.23 to 2.15 LSB with the same worst codes. The figures move by
up to 0.2 LSB with the phase of the sweep against the taps.

The stretch limit is 0.5 LSB on the extracted layout, so the schematic already
misses it by a factor of 2.5 to 4. The worst code moves from sample to sample,
which points at local mismatch in the taps' own path (tap buffer and sampler
flip-flop) rather than at the strings, whose resistors are wide. The cause has
not been traced further. An offset of a few picoseconds in a sampler is a
large share of a 6.7 ps step, so the samplers' input devices will have to
grow, or the offsets be calibrated out, before the drawn core.
