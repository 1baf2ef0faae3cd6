Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the
requirements and the plan. They worked concrete cases by hand and ran no simulation. A second
reading of the plan added four cases (R1 to R4 below), and R5 was found in the first TDC runs.
Rows 11 to 16 come from a reading of the first loop as it landed, and rows 17 to 24 from a reading
of the changed design (logic, registers and top netlist) before it was built, each by one reviewer
who had no part in it and ran no simulation. Row 25 was found in the band hop runs. Rows 26 to 33 come from a reading of the changed TDC
(strings held by the tuning, a replica built of the strings, the drawn core) before it was built, by
one reviewer who had no part in it and ran small scratch decks on the kit, and rows 34 to 36 were
found while drawing and running it. Rows 37 to 42 come from a reading of the duty-cycle corrector as
built, by one reviewer who had no part in it, read only the requirements and the corrector's design,
and ran the dcc bench and small decks at the slow and cold crossing on the schematic, without
mismatch there. Row 43 was found while shortening the loop benches' preparation runs. Each serious
finding has a test or a run that covers it, or names the step that will.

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
     - Latency: tb_tdc_decode, tb_pufloc_logic, the loop benches and the model's test
       test_latency_is_counted. Bandwidth and peaking: the model bench at every corner after the
       gain measurement (rows loop_bandwidth, loop_peaking)
   * - 4
     - With the error ones(Q) - 16 a phase inside one step reads zero, so the loop wanders in a
       triangle one TDC step wide (2.8 ps rms at a 10 ps step).
     - serious
     - Mid-rise error 2 ones(Q) - 33 in half codes, which has no dead zone.
     - tb_tdc_decode (every count of ones); the model's test test_dead_zone_limit_cycle and its
       jitter run (row jitter)
   * - 5
     - The band-step learning hop rails FINE when one band is a large share of 255 codes.
     - serious
     - Fine range widened to 511 codes. The learning hop goes away from the nearer end, and the
       step is learnt for each direction separately (second review, case 4).
     - tb_band_ctrl; logic bench case "learning near either end of FINE"; the model bench's lock
       from reset (row lock_time)
   * - 6
     - A band search that ends within one band can leave 4.000 GHz outside the fine range.
     - serious
     - Wider fine range and a last search window of 250 reference cycles.
     - Logic bench cases "dies at 3.96 and 4.05 GHz" and "sweep of dies"; the model bench's lock
       from reset (row lock_time)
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
     - Cost in the design notes "CPU cost of the transistor loop" and "CI time"; compare bench at
       every corner (row model_agreement)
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
     - tb_band_ctrl; logic bench cases "dies at 3.96 and 4.05 GHz" and "sweep of dies"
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
     - BAND is retimed by kit flip-flops beside the coarse bank (band_retime), every gate line
       loaded alike, and the model's hop carries the jump that the transistor DCO gives.
     - hop bench at every corner (rows hop_latency, hop_skew, hop_settle, hop_divide, hop_jump);
       fault_circuit (retiming clock taken from REF, caught by hop_latency)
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
   * - 11
     - The filter's gain scale multiplied Kp by the gain word and Ki by its square, so normalising
       the loop gain changed the damping (1.4 to 1.7 dB with the words of the first CI run), and
       Kp·G of 0.075 put the crossover, not the -3 dB point, at 1.5 MHz.
     - serious
     - Kp = 43 g / 2^12 and Ki = 28 g / 2^18, so the word scales both alike and only acquisition
       scales Ki by the square of its factor. Kp·G is 0.058 and Ki/Kp 0.010.
     - tb_pi_filter (one cycle of error at words 64 and 128 doubles the integrator step);
       test_loop_numbers; test_slow_extracted_step (11 ps step at ss, word 118, 1.47 MHz and
       1.01 dB, against 1.68 dB with Ki scaled by the square); the model bench at every corner
   * - 12
     - Mismatch, not the half-step search, set the tuning accuracy. With eight mismatch samples at
       every corner and temperature end, the landed design tuned to within 9.4 % and flagged a
       calibration failure in 5 of 48 runs.
     - serious
     - Every kit device with m=N carries mult=N, so that a sample draws the mismatch of N units.
       The comparator has a static preamplifier, the mirror is 16 devices of 5/8 um, and the
       replica is all res_high_po. The comparator's clock stops with CMPEN once a search ends.
       Worst tuned error in the 48 samples is 1.81 %, with no calibration failure.
     - rat bench, 8 mismatch samples at tt, ss and ff at -40 and 125 C (rows rat_corners,
       rat_in_range); tb_rat_ctrl for CMPEN
   * - 13
     - inlock_sign compared FINE's first move with the error decoded from the same Q word, so it
       passed with an inverted sampler output.
     - serious
     - The sign is judged against DIV's lateness measured on the waveforms.
     - test_correction_sign_against_measured_lateness and
       test_inverted_sampler_output_fails_the_sign (a table whose ones fall while DIV is late
       gives -1); inlock bench at every corner (row inlock_sign)
   * - 14
     - Sampler mismatch moved the gain measurement, whose ramps spanned only 4 to 5 TDC codes, by
       15 to 25 % σ.
     - serious
     - Three ramps turn at thresholds 4 and 27 and count from threshold 15, a span of 46 codes, at
       an offset of 17 fine codes. Sample 7 read +13 % with the first 12-code span.
     - Logic bench case "gain on mismatch curves": the eight transfer curves of the tdc bench
       (tests/cases/tdc_mismatch_1.txt to 8), each within 10 %, 8 of 8 pass
   * - 15
     - The replica is a 10 kohm segment of mostly body resistance, while each string is about
       198 ohm with some 60 % in contact heads, so holding the replica does not hold the strings.
     - serious
     - The replica is 13 copies in series of the tuned string (its tapped resistors, legs and
       pass gates, same widths, lengths and heads) at the replica's code, fed by 63/16 of the
       REXT current, and every string of the interpolator carries the legs that the code sets.
     - rat bench (rows rat_range, rat_corners, rat_in_range); tdc bench, which runs the search
       before the edge
   * - 16
     - Minor items: the pull-ups of the coarse bank crept for 15 ns at ss; ref_spur's window
       spanned the correction of the start error; the power figure leaves out the logic; a failed
       resistor search was judged by no row; the comparator kept clocking after the search; the
       decks with tdc_rat needed a nodeset against a false operating point.
     - minor
     - Poly pull-ups that settle within a reference cycle; the spur is taken after settling; the
       README says that power leaves out the logic until the flow gives its power; the loop bench
       reports no lock after a calibration failure; CMPEN stops the comparator's clock; the
       all-res_high_po replica has no false operating point, so no nodeset is needed.
     - hop bench (row hop_settle); test_spur_needs_lock_and_a_long_enough_run; inlock bench at tt
       (row ref_spur); loop bench (row lock_typical); rat bench runs without a nodeset
   * - 17
     - With BAND taken straight from the logic, the bank moved one DIV edge before the pre-corrected
       FINE, so every hop added 32 to 38 ps of phase error.
     - serious
     - The retiming flip-flops take BAND on the same DIV edge that moves FINE (row R3).
     - hop bench (rows hop_latency, hop_jump); the model's ramp (row ramp_phase_error)
   * - 18
     - The path from Q through the count of ones, the multiply and the add to FINE must close in one
       8 ns reference cycle. A plain synthesis missed it by 4.3 ns at tt and 16.9 ns at ss, 100 C,
       1.60 V. A second cycle of latency keeps 1.59 MHz and 1.06 dB in tracking but 2.0 dB in
       acquisition, and a third 5.5 dB.
     - serious
     - Open for the logic's flow step, which must close this path or pipeline it and refit the
       gains.
     - Pending row logic_datapath_timing; the flow rows flow_setup_slow and flow_setup_fast
   * - 19
     - FT and FB were decoded combinationally from FINE, so they could glitch at the boundaries of
       the thermometer units.
     - minor
     - FT and FB come from flip-flops in the DIV domain.
     - tb_fine_outputs
   * - 20
     - Only one band transition is learnt for each direction, while the temperature ramp crosses
       three or four bands whose steps differ, so the pre-correction error grows by some 20 codes
       at tt.
     - minor
     - None yet, because the model's ramp stays within the 25 ps limit at every corner with one
       learnt step for each direction. Updating the step after each tracking hop is the mend if
       a corner reaches the limit.
     - Model bench at every corner (rows ramp_phase_error, ramp_lol, ramp_hops)
   * - 21
     - The worst case of the lock time is close to the 20 us limit (2430 reference cycles, 19.4 us,
       with an adversarial band search and the longest gain measurement at ss).
     - minor
     - The sum of the worst phases is 2369.5 reference cycles (18.96 us) with the present gain
       measurement, given in the logic document.
     - Model bench at every corner (row lock_time); logic bench cold starts at every corner
   * - 22
     - Errors in the logic document (bias settle of 3.5 cycles, the comparator's reference node,
       the end of learning).
     - minor
     - Corrected in the logic document.
     - None needed
   * - 23
     - CMPEN covers only the tuning, while the duty-cycle corrector is planned to share the
       comparator.
     - minor
     - To be settled with the duty-cycle corrector.
     - Pending rows dcc_detector and dcc_trim
   * - 24
     - Open questions of the same reading: a rerun in lock changes the interpolator's code while an
       edge may be in the line, and the comparator's kickback on REXT during a rerun reaches the
       DCO's tail bias.
     - open
     - The logic changes the interpolator's code once, at the end of a rerun. Neither effect has
       been simulated on transistors yet.
     - Logic bench case "RAT rerun in lock" (no LOL, logic only); pending row rat_rerun_in_lock
   * - 25
     - At the 31 to 32 carry of the binary coarse bank, 31 units close while 32 open. The tank's
       common mode and swing sank for about a nanosecond and the divider lost 2 tank periods at tt
       and 6 at ss.
     - serious
     - The upper three BAND bits drive seven thermometer segments of 8 units, decoded ahead of the
       retiming flip-flops, so no band step closes more than 8 units. The divider then keeps
       every period at tt, ss and ff. At ss, 1.71 V, -40 C with res and cap high it still loses
       4 periods, because the divider buffer stops while the swing sags by 8 %.
     - hop bench at every corner (row hop_divide); ``make crossings``; the slow and cold case is
       pending (hop_divide_slow_cold)
   * - 26
     - The tapped string reaches +19.7 % at ss, 125 C with res high, and code 0000 of the planned
       law (legs of 0.0205/R_t beside 0.87/R_t) covered only +17.75 %, so the search would rail and
       flag a calibration failure at the corner where tdc_step is judged. The lvt pass gates add
       about 6 % more there.
     - serious
     - The leg unit is 0.025/R_t, so the code spans 0.803 to 1.150 R_t, and the replica's target
       sits between the two kit ends with a trim of 0.18 %. The gap between the ends is 0.7 % at
       the corners' own supplies.
     - rat bench, rows rat_corners and rat_in_range (48 mismatch samples, no flag, worst 1.79 %);
       tdc bench at tt, ss and ff (search ends at 1001, 0000 and 1111 with no flag); rows
       rat_spread_no_flag and tdc_spread_no_flag
   * - 27
     - A pass gate's resistance depends on the voltage of its node: regular-Vt gates reached
       9 to 24 kohm near mid-supply, and a string whose switch node sits at 0.8 V reads up to
       10 % above a replica whose switches sit near VSS.
     - serious
     - lvt nfet and pfet gates (the pfet three times the nfet at l 0.35 um), and every copy of
       the replica has its switches at its lower end. Gates twice as wide would widen the gap
       between the kit ends to 3.0 %, but they double the switches' load on the line node, which
       already sets how the step follows the code; they were not adopted.
     - rat bench (rows above); tdc bench with the search at every corner
   * - 28
     - Legs 0.5 to 0.63 um wide gave 0.85 % sigma of the string's resistance at code 0111.
     - serious
     - Legs 0.72, 0.72, 1.44 and 2.88 um wide. These widths avoid the kit's fixed-width devices,
       which Magic would extract with heads that spread by about 60 % at the res corners.
     - rat bench mismatch samples (rows rat_corners, rat_in_range); extracted netlist checked for
       the generic device
   * - 29
     - The half-step search leg, the bypass switch's resistance and the drift between reruns eat
       the 2 % of the tuned error.
     - minor
     - The search leg is 1.17 % of the stack, sized for the lift that it gives the pass gates, and
       the bypass has 128 lvt fingers. The rerun interval stays 2^17 reference cycles; the drift
       between reruns (about 0.5 to 0.7 %) is not in the rat rows' figures.
     - rat bench at ss, -40 C
   * - 30
     - The legs and switches load every line node, so the slow corner's step grows beyond the
       plan's 11 ps once extracted.
     - minor
     - None needed for the limit: the extracted step at ss is 11.35 ps at code 0000, under the
       14 ps of tdc_step and core_step; it is 0.35 ps over the plan's budget.
     - Rows tdc_step and core_step on the extracted core
   * - 31
     - The tapped resistors are not switched, so the code holds only the conductance between two
       line nodes, not the tap impedance.
     - minor
     - Stated in the TDC design note. On the extracted core the step follows the code through the
       legs' load more than the resistance: at whole spreads of -13 and +17 % the searched codes
       give 8.44 and 9.06 ps, the code held at 1000 gives 8.84 and 8.88 ps.
     - Row tdc_step_spread; design note "The TDC step follows the interpolator code"
   * - 32
     - The extraction is capacitance only, so the straps and routes of the strings (a few ohms,
       about a code step) and the replica, which is not drawn, are not compared.
     - minor
     - None in this step. A resistive extraction of the strings and a drawn replica beside them
       are later work.
     - None yet
   * - 33
     - The conductance law departs from the specification's series legs of 16, 8, 4 and 2 % with a
       main resistor of 85 %: its steps run from 2.0 to 2.9 % and code 1000 gives 0.957 R_t.
     - minor
     - Series legs inside a string lag by nanoseconds (row R5), so the legs are in parallel. The
       cover of -13 to +17 % and the reset code 1000 are kept, and the departure is written in
       the TDC design note.
     - rat bench, row rat_range
   * - 34
     - A res_high_po drawn at l 0.5 um fails Magic's 0.35 um poly-resistor width, because each
       head takes 0.08 um of the body.
     - minor
     - The string resistors are 0.51 um long in the schematic and the layout.
     - drc of signoff/tdc_core.toml
   * - 35
     - The wide string resistors' heads add 8 to 14 fF to every tap and the line nodes carry 42 to
       45 fF, so the drawn line is 21 to 32 % slower than its schematic.
     - minor
     - Kept, because the step stays under 14 ps at ss; narrower strings or stronger line cells
       would be the mend.
     - Rows core_step and tdc_step on the extracted core
   * - 36
     - The samplers' flip-flops set most of the tap-time spread: 4.4 to 6.0 ps rms from the
       dfxtp_1 alone, against 0.7 ps from the resized tap buffer.
     - serious
     - The tap buffer is sized for mismatch (first stage 2/0.3 and 1/0.3 um); the kit's larger
       flip-flops share the same latches, so the stretch row tdc_dnl stays unmet.
     - Row tdc_dnl (eight mismatch samples on the extracted core); pending row tdc_dnl_mismatch
   * - 37
     - At ss, 1.71 V, -40 C with res and cap high the trimmed duty cycle reaches 51.58 %. The
       detector reads the clock's mean 0.93 to 0.99 % below its duty there, and the step is 0.65
       to 0.77 %, so a tracking cycle visits a code past the limit. The sign-off corners run ss
       only hot, and the crossings left the dcc bench out.
     - serious
     - Not built in this step. A sixth trim bit of half the unit, or a detector that removes the
       overshoot of the clock's top, would be the mend; the dcc bench is to join the crossings.
     - dcc bench at the slow and cold crossing (review runs, 1260 ns, no mismatch); pending row
       dcc_slow_cold
   * - 38
     - The bench judges only the last two codes that the tracking holds, so a run whose tracking
       cycles through three codes, one of them past the limit, passes; some runs end while the
       code still moves one way.
     - serious
     - Not built in this step. The run is to hold at least eight tracking steps, judge every code
       of the last full cycle and fail while the code still moves, at some 4.5 CPU minutes a run.
     - Pending row dcc_bench_codes
   * - 39
     - The detector settles with 27 ns at tt and 34 ns at ss, not 20 ns, and the comparator's input
       adds about 0.5 pF, so a decision taken 60 ns after a code change still misses 11 to 17 %
       of the step and the search can end two or three codes from where the trim settles.
     - serious
     - Not built in this step. A longer settle count (about 150 ns) or half the detector's
       resistance.
     - Fits to the dcc runs at tt, ss, ff and the slow and cold crossing; pending row
       dcc_detector
   * - 40
     - Tracking never stops, so the code toggles every 80 ns and moves the rising edge by 0.7 to
       1.1 ps, some -41 to -45 dBc sidebands at 6.25 MHz and 0.3 to 0.5 ps rms within 10 kHz to
       40 MHz by arithmetic; neither the jitter nor the spur figure holds the corrector.
     - minor
     - Not built in this step. Freezing the code after the search and trimming again at the
       resistor tuning's rerun interval would remove it.
     - Pending row dcc_tracking_spur
   * - 41
     - No flag tells software that the trim ran out of range; at ff a trim that starts low holds
       code 31 at 48.74 to 49.55 % with the comparator still reading low.
     - minor
     - Bit 5 of the DCC register (RANGE) is set by a decision that asks past code 0 or 31 and
       cleared by the next start.
     - tests/rtl/tb_dcc_trim.sv (rails), tests/rtl/tb_regs.sv
   * - 42
     - A code written or held by hand does not survive the next lock, because the sequencer
       starts the trim at the first lock and the start sets the code to 16.
     - minor
     - A STOP or a written code sets a manual mark in dcc_trim that blocks the sequencer's start
       until the next TRIM command.
     - tests/rtl/tb_dcc_trim.sv (manual code through a lock)
   * - 43
     - The drawn line resets serially when REF falls, at some 54 ps a tap against 8.7 ps for the
       rising edge. At ss tap 31 is low 3.94 ns after REF falls and the dummy taps past D4 4.51
       ns after, while the next REF edge arrives 4.05 ns after, so at 125 MHz and half duty the
       line has 0.1 ns of margin at ss and none known at the slow and cold crossing.
     - serious
     - Not built in this step. A reset device on every cell, driven from REF in parallel, would
       clear the line within one gate delay; it changes the drawn core and its extraction.
     - One REF cycle of the loop benches' reading deck at tt and ss with every node kept (design
       note "CPU cost of the transistor loop", section Settling run of the loop bench); pending
       row tdc_line_reset
   * - 44
     - A release 1.9 ns after REF falls reads late on the clearing line; no lock at tt, 125 C.
     - serious
     - QREF samples REF on the DIV edge; its low empties the word.
     - Rows lock_release_clearing, lock_time_ends; logic bench release case
