Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the
requirements and the plan. They worked concrete cases by hand and ran no simulation. A second
reading of the plan added four cases (R1 to R4 below), and R5 was found in the first TDC runs.
Each serious finding has a test or a run that covers it, or names the step that will.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - A plain res_high_po leg spans -15 % (ff, -40 C) to +19.5 % (ss, 125 C), a ratio of 1.41
       against the 4-bit cover of 1.35, so the search rails at ss with the resistor still high
       and flags a calibration failure at a legal corner.
     - serious
     - About a fifth of every leg is res_xhigh_po, whose negative body tc1 cancels most of the
       drift in the kit's equations. ngspice applies no temperature coefficient to that body,
       so the simulated spread stayed at +18 % (ss, 125 C) and -16 % (ff, -40 C). The code now
       steps 2.5 % from 0.823 of nominal, which covers +21.5 % and -17.6 %.
     - rat bench at every corner and at -40 and 125 C (rows rat_corners, rat_in_range)
   * - 2
     - Four cells of 112 ps give exactly 14 ps a step at slow before extraction, and the
       extracted line runs slower.
     - serious
     - Line cell sized for about 55 ps at typical and at most 70 ps at slow as a schematic.
     - tdc bench at every corner, schematic now (row tdc_step); extracted once the core is drawn
   * - 3
     - The fast-corner bandwidth reaches 3.4 MHz with fixed gains, and the capture latency was
       not counted.
     - serious
     - Gains are scaled by a measured loop gain; one reference cycle of capture latency in the
       logic, the decks and the model.
     - Latency: tb_tdc_decode, tb_pufloc_logic and the loop benches. Bandwidth: the model bench
       at every corner, with the loop model (next step)
   * - 4
     - With the error ones(Q) - 16 a phase inside one step reads zero, so the loop wanders in a
       triangle one TDC step wide (2.8 ps rms at a 10 ps step).
     - serious
     - Mid-rise error 2 ones(Q) - 33 in half codes, which has no dead zone.
     - tb_tdc_decode (every count of ones); the model's jitter run and its dead-zone test come
       with the loop model (next step)
   * - 5
     - The band-step learning hop rails FINE when one band is a large share of 255 codes.
     - serious
     - Fine range widened to 511 codes; the learning hop goes away from the nearer end.
     - Band-step learning is part of band control (next step); lock from reset in the model
   * - 6
     - A band search that ends within one band can leave 4.000 GHz outside the fine range.
     - serious
     - Wider fine range and a last search window of 250 reference cycles.
     - Band control and the model's lock from reset (next step)
   * - 7
     - A fine unit of 80 aF is below what one switched kit device gives (about 0.5 fF).
     - serious
     - Each unit is a small switched MOS capacitor behind its own series capacitor; binary bits
       are one, two, four and eight instances of that cell.
     - dco bench at every corner and temperature end, largest step at every thermometer and
       binary boundary (row dco_fine_step)
   * - 8
     - The compare bench does not fit the CPU budget as a full settling run.
     - serious
     - The cost of 20 ns of the whole deck is measured and recorded; the comparison uses 30
       reference cycles after a phase step.
     - Cost recorded in the loop's CPU note; compare bench with the model (next step)
   * - 9
     - The RAT residual was a whole code step, since the search stopped on the first sign
       change.
     - minor
     - A search leg of half a code step in the replica is switched in during the search.
     - rat bench (row rat_range); tb_rat_ctrl
   * - 10
     - Trapezoidal integration lowers the tank frequency by 0.13 % at 50 steps a cycle, so
       presets taken at another step make the loop drift.
     - minor
     - Preset codes come from a run at the same time step, named beside them.
     - loop and inlock benches
   * - R1
     - A band search whose early windows are 8 to 128 reference cycles cannot tell BAND = 32 at
       3.96 GHz from 4.000 GHz (7.92 against 8 edges), so it can keep the wrong half and leave
       4.000 GHz out of reach of FINE for good.
     - serious
     - Band control must lengthen every window until its count differs from the expected count
       by two, or 250 reference cycles are reached (search near 9 us, lock near 17 us).
     - Band control is not built yet; the rule stands in the logic document (Band control) and the case is on the
       pending list (logic_band_ctrl)
   * - R2
     - With the 1 % leg in, a legal +17 % spread reads 1.006 of target at code 0000, so the
       search flags a calibration failure on a resistor that 0000 tunes to 0.9945. Downward
       searches also stopped one code low.
     - serious
     - rat_ctrl compares once more at 0000 with the leg off before it flags, and keeps the code
       before a downward sign change.
     - tb_rat_ctrl (spreads from -22 to +25 %, the extra comparison at 0000); rat bench row
       rat_spread_no_flag at -13 and +17 %
   * - R3
     - If the BAND MSB switches 200 ps apart from the other bits at the 31 to 32 carry, the bank
       is about 500 MHz off for that time and the phase moves by about 25 ps on top of the hop.
     - serious
     - BAND is to be retimed in flip-flops beside the bank with a bounded skew, and the 31 to 32
       hop simulated on the transistor DCO with its phase jump added to the model.
     - Band hop and its retiming are not built yet; on the pending list (logic_band_ctrl,
       band_hop_skew)
   * - R4
     - A DCO bench that measures only the fine ends gives the mean step, so a bank whose first
       step is 1.4 times the mean (a tap shared by many units) passes.
     - serious
     - Every fine cell has its own divider, so the bank is linear by construction, and the dco
       bench steps FINE through every thermometer boundary and binary carry and reports the
       largest step.
     - dco bench (row dco_fine_step), with its measurement noise printed beside it
   * - R5
     - A string of eight tuned segments (85 % main plus switched 16, 8, 4 and 2 % legs) between
       two line nodes delays its middle taps by nanoseconds. The lag of one segment is set by
       its legs' poly and the switches that bypass them, and that product is the same at any
       nominal resistance, so no sizing of the planned segment brings it near the 55 ps cell.
     - serious
     - The strings are plain res_high_po for now, whose tap positions depend only on resistor
       ratios, and tdc_segment serves only as the replica. Untapped binary strings switched in
       parallel between the line nodes keep the taps within 0.2 ps of the plain string, but
       their poly slows the line cell by 5 to 20 ps; the change to the interpolator, replica
       and bias is still open.
     - Plain runs of the candidate strings with ideal ramps and in the line, recorded in the
       TDC's design notes; tdc bench at every corner for the plain strings; on the pending
       list (rat_interpolator)
