Duty-cycle corrector
====================

Design
------

The corrector sits between the output buffer and the 200 fF load. A skew stage
moves the output's duty cycle by a 5-bit code, an RC detector compares the
clock's mean with half the supply, and a comparator of the tuning's design
hands its decision to the trim loop in the logic (``dcc_trim``), which searches
the code by successive approximation and then tracks it one step at a time.

- Skew stage (dcc_skew). An inverter of ten buffer units (nfet_01v8_lvt w=1,
  pfet_01v8 w=3.5) carries 31 switched legs of long devices (nfet_01v8_lvt
  0.42/0.3 and pfet_01v8 2/0.3 um, each with a switch at its rail twice as
  wide), binary-weighted 1 to 16. Each code bit passes through one kit buf_1,
  which drives the nfet switch and the pfet switch of its legs, so a set bit
  adds pull-down legs and takes away as many pull-up legs. The pull-up and
  pull-down together always hold 31 legs, and a higher code makes the output
  high for longer. A copy of the buffer's last stage (18 units) drives the load.
- Detector (dcc_detector). The clock passes 10.4 kohm of res_xhigh_po into
  1.9 pF of MIM (20 ns). Half the supply comes from two res_high_po of
  20 kohm (w=2, l=126) behind the same MIM. The filtered mean does not depend
  on R or C, so their spread and mismatch only move the ripple (about 6 mV
  peak to peak) and the settling. The design note on the detector without a
  complement inverter gives the reason for the half-supply reference.
- Comparator. A separate instance of the tuning's comparator (preamplifier and
  StrongARM, circuits/comparator.sp), clocked by a kit nor2b_2 as NOT REF AND
  DCC_CMP_EN, so it decides on every falling REF edge while the trim runs and
  rests in reset otherwise. One per cent of duty is 36 mV at the comparator,
  far above its offset.
- Trim. The logic note gives the sequence and the DCC register.

Interfaces
----------

.. list-table::
   :header-rows: 1

   * - Block and port
     - Direction
     - Level or load
   * - dcc_skew IN
     - clock in
     - the output buffer's OUT, ten buffer units of gate plus the legs
   * - dcc_skew OUT
     - clock out
     - 200 fF load and the detector's 10.4 kohm
   * - dcc_skew DCC0 to DCC4
     - static
     - one kit buf_1 input each, from the logic's flops
   * - dcc_detector CLK
     - in
     - the corrector's OUT
   * - dcc_detector OUTP, OUTN
     - analog out
     - the comparator's INP and INN, 1.9 pF each, near VDD/2

Results
-------

TODO_RESULTS

Not done
--------

- The corrector is not yet joined into pufloc.sp, so the whole deck's power and
  its 200 fF load still leave it out. It adds the skew stage and a second
  driver of the buffer's last-stage size at 4 GHz.
