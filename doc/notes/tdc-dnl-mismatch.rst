TDC DNL with mismatch
=====================

Without mismatch the tdc bench gives a DNL of 0.31 LSB at tt, limited by the
1.25 ps sweep step. The eight fixed-seed mismatch samples of the tdc_dnl row
were run at tt on the schematic with
``signoff sim signoff/pufloc.toml tdc --corner tt --samples 8``, with every kit
MOS instance of m=N also carrying mult=N. Each sample also reports the tap
times of its first edge at the flip-flop D inputs, and the DNL of those times
is listed beside the code density.

.. list-table::
   :header-rows: 1

   * - Sample
     - step_ps
     - dnl_max_lsb
     - Worst code
     - Missing codes
     - tap_dnl_lsb
     - Its worst code
   * - 1
     - 6.73
     - 1.23
     - 23
     - 18, 27, 31
     - 1.10
     - 29
   * - 2
     - 7.10
     - 1.47
     - 1
     - 19, 31
     - 0.97
     - 19
   * - 3
     - 6.69
     - 1.43
     - 29
     - 12, 20, 30
     - 1.11
     - 5
   * - 4
     - 6.69
     - 1.24
     - 28
     - none
     - 1.30
     - 28
   * - 5
     - 6.77
     - 2.14
     - 8
     - none
     - 1.36
     - 11
   * - 6
     - 7.10
     - 1.99
     - 31
     - none
     - 1.13
     - 7
   * - 7
     - 6.86
     - 1.92
     - 4
     - 6
     - 1.26
     - 2
   * - 8
     - 6.94
     - 1.34
     - 22
     - none
     - 1.32
     - 17

The same samples before the mult= change gave 1.24 to 2.15 LSB with mostly the
same worst codes, so the line's multi-finger devices were not the main cause.
A code holds about 5.4 samples, so one sample more or less moves its DNL by
about 0.19 LSB. A missing code reads as -1 LSB, which the positive peaks of
every sample exceed.

The stretch limit is 0.5 LSB on the extracted layout, so the schematic misses
it by a factor of 2.5 to 4. The tap times at the D inputs already spread by
1.0 to 1.4 LSB, so the minimum-size tap buffers and their kit inverters cause
much of the DNL before any flip-flop decides. The flip-flops add their own
offsets, which is why the worst code of the sweep differs from that of the
tap times in six samples. Both stages will have to grow, or the offsets be
calibrated out, before the drawn core.

The eight sweeps are kept as test inputs (tdc_mismatch_1.txt to
tdc_mismatch_8.txt in tests/cases). Their first line names the bench, corner,
sample and commit. They are full vernier sweeps of commit 137e50d. The bench
now reads the same grid by a threshold search (design note "TDC code density
by threshold search"), whose figures differ from the table above by up to
0.2 LSB, and benches/tdc_cases.py rebuilds a full curve from the search's
readings in a run folder.
