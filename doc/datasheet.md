# PUFLOC datasheet

PUFLOC is a 4.000 GHz all-digital PLL for the transmit clock of an 8 Gb/s half-rate serial link on SKY130 at 1.8 V. It multiplies a 125 MHz reference by 32. A complementary LC DCO is tuned by a MIM coarse bank and a switched-capacitor fine bank. A TSPC divide-by-2 and a TSPC ripple divide-by-16 feed a 32-tap TDC, whose delay line of four cells is interpolated eight ways by res_high_po strings. The resistor tuning (RAT) holds those strings against an off-chip resistor. The logic runs the start-up sequence, a proportional-integral filter near 1.5 MHz, the in-lock band hop and the lock detector.

The duty-cycle corrector (DCC) after the output buffer moves the duty cycle with a 5-bit skew stage. An RC detector of kit resistors and MIM capacitors compares the clock's mean with half the supply through the clocked comparator that the resistor tuning also uses, and the logic trims the code by successive approximation after the first lock and then tracks it one step at a time. The corrector is simulated in its own bench (dcc), with the output buffer ahead of it and the 200 fF load. It is not yet joined into the whole-design deck, so the whole-design runs below drive CLK_OUT from the buffer.

## Block diagram

```
 REF ──► TDC: line, RAT strings, 32 samplers ──Q[31:0]──► LOGIC ──BAND, FINE──► DCO ──► BUF ──► CLK_OUT
           ▲ DIV                              RAT[3:0] ◄──┘  ▲                    │
           └────────── DIV2 + RIPPLE16 ◄──── BUF (divider side) ◄──────────────────┘
 REXT ──► BIAS ──► IREF, VREF to the RAT replica; tail current to the DCO
```

The analog part is the subcircuit `pufloc` (circuits/pufloc.sp) and the logic is `pufloc_logic` (rtl/pufloc_logic.sv). In the benches the two are joined through d_cosim. There is no top-level netlist that holds both yet.

## Pins

The pins that a user of PUFLOC connects:

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V ±5 % |
| REF | input | 125 MHz reference at CMOS levels. The TDC line starts on its rising edge and resets while it is low, and a DIV edge that finds it low reads early |
| REXT | analog | off-chip 10 kΩ 0.1 % resistor to VSS |
| RSTN | input | reset, asserted low asynchronously, released through two flops in each clock domain |
| CLK_OUT | output | 4.000 GHz into 200 fF |
| REG_ADDR[3:0], REG_WDATA[7:0], REG_WE | input | register bus, written on a REF rising edge with REG_WE high |
| REG_RDATA[7:0] | output | register read data, follows REG_ADDR within the cycle |
| LOCK, LOL, CAL_FAIL | output | lock, sticky loss of lock, calibration failure |

The nets between `pufloc` and `pufloc_logic`:

| Net | From | To | Function |
|---|---|---|---|
| DIV | dividers | logic, samplers | 125 MHz divider clock in lock |
| Q[31:0] | samplers | logic | TDC word, captured on the DIV edge |
| QREF | samplers | logic | REF, captured on the same DIV edge; while it is low the logic reads the word as empty (early) |
| CMP | RAT comparator | logic | 1 when the replica resistance is above REXT |
| BAND[5:0] | logic | coarse bank | band, retimed by flip-flops beside the bank on the next DIV edge |
| FT[30:0], FB[3:0] | logic | fine bank | thermometer of FINE[8:4] and FINE[3:0] |
| RAT[3:0], REPLICA[3:0] | logic | strings, replica | interpolator code and replica code, both reset to 1000 |
| SEARCH | logic | replica | half-step leg, high during the search |
| CMPEN | logic | comparator clock gate | high from the start of a search through its last comparison |

## Registers

The register block (rtl/regs.sv) holds 16 registers of 8 bits on a synchronous bus in the REF domain. Unused bits and free addresses read 0. A result of the start-up sequence written on the same edge as a bus write wins.

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | 0 RUN, 1 HOLD, 2 FORCE, 3 RERUN, 4 HOP | read, write | 0x19 |
| 0x1 | GAIN | 7:0 gain word, 64 is unity, written by the gain measurement | read, write | 64 |
| 0x2 | STATUS | 0 LOCK, 1 LOL, 2 CAL_FAIL, 3 NO_DIV, 7:4 state code | read, write 1 to bit 1 clears LOL | 0 |
| 0x3 | BAND | 5:0 band, written by the band search | read, write | 32 |
| 0x4 | FINE_LOW | 7:0 FINE[7:0] | read, write | 0 |
| 0x5 | FINE_HIGH | 0 FINE[8] | read, write | 1 |
| 0x6 | RAT | 3:0 interpolator code, 7:4 replica code | read, write 3:0 (sets both codes when no search runs) | 0x88 |
| 0x7 | STEP_UP | 7:0 fine codes a hop up takes off FINE, learnt | read, write | 96 |
| 0x8 | STEP_DOWN | 7:0 fine codes a hop down adds to FINE, learnt | read, write | 96 |
| 0x9 | BAND_LIVE | 5:0 band in use | read | 32 |
| 0xA | DCC | 4:0 trim code, 5 RANGE (the trim asked past code 0 or 31 since its start), 6 DONE, 7 BUSY; a write with 7 set restarts the trim, with 6 set holds the code, with neither sets the code while the trim is idle; a held or written code is kept through later locks until the next write with 7 set | read, write | 16 |
| 0xB to 0xF | free | none | read 0 | 0 |

The trim starts by itself at the first lock after a restart.

GAIN, BAND, FINE and the two steps reach the DIV domain only while its datapath is held, so a write during tracking takes effect at the next restart. FORCE is for bring-up: the loop then starts in tracking from the written words. The sequence and the bus are described in the logic document (sections "Sequence" and "Registers").

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.8 V ±5 % (1.71 to 1.89 V) |
| Junction temperature | -40 to 125 °C |
| Reference REF | 125 MHz, CMOS levels |
| REF low time | at least 4 ns at ss (see below) |
| REXT | 10 kΩ, 0.1 %, to VSS |
| Load on CLK_OUT | 200 fF |
| Output | 4.000 GHz, integer ratio 32 |

The TDC line resets only while REF is low, one tap after the other. On the drawn line at ss tap 31 falls 3.94 ns and the dummy taps past it 4.51 ns after REF falls at the pin, against 4.05 ns for the next REF edge to reach the pin and about 0.3 ns more for it to reach the dummy taps (one REF cycle of the loop benches' reading deck with every node kept, extracted core; TDC design note, "Conditions of use"). A 125 MHz reference at 50 % duty therefore leaves the last tap only 0.1 ns of margin at ss, and REF must not be low for less than 4 ns. At ss and -40 °C the model bench's single REF pulse on the extracted core puts the last tap's clear 4.05 ns after REF falls, 0.05 ns after the next REF edge and still ahead of the first tap's threshold. A parallel reset of the line is on the pending list (tdc_line_reset).

A DIV edge that finds REF low is early by up to half a cycle, while the line may still hold ones. The samplers therefore also capture REF (QREF), and the logic reads the word as empty while QREF is low, so the TDC's error has the right sign over the whole reference cycle.

The benches feed REF from a pulse source with 50 ps edges behind 100 or 200 Ω into kit inverters, and load CLK_OUT with 200 fF.

## Results

The sign-off corners are tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, resistors and capacitors low). The DCO rows, rat_corners and rat_in_range are also run at -40 and 125 °C at each corner. The From column says what each bench simulates:

- "schematic" is kit devices with junction areas and estimated wire loads.
- "extracted core" is the drawn TDC core (line, strings and tap buffers) as extracted from its layout, with the rest schematic.
- "model" is the sampled loop model, whose block figures the model bench measures on transistors at the same corner. Jitter is an estimate from the DCO's .noise, the fine-bank step and the TDC step, since ngspice devices are silent in transient. It is a lower bound: the model run moves the TDC only by the DCO's own random walk, so the TDC's quantisation is hardly dithered and mostly cancels, and the TDC step's quantisation taken as white noise of step²/12 a sample is not in it. REF, divider and sampler timing noise, which dither a real TDC, are not in the run.

<!-- results: begin -->

This section is generated by doc/datasheet_results.py from the spec tables of `.ci/run` on commit 6bddca6. Each corner shows the worst value over its temperature ends, resistor spreads and mismatch samples, and the status is copied from sign-off's own table, followed by any remark of doc/results_remarks.txt. A dash marks a corner that the row does not name.

### pufloc

| Row | Limit | Unit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|---|
| model_agreement | ≤ 20 | % | 2.414 | 4.584 | 4.617 | model against transistors, extracted core | met on the schematic |
| lock_typical | ≥ 1 |  | 1 | – | – | transistors, extracted core, behavioural oscillator and dividers | met on the schematic |
| lock_corners | ≥ 1 |  | 1 | 1 | 1 | transistors, extracted core, behavioural oscillator and dividers | met on the schematic |
| inlock_count | = 32 |  | 32 | 32 | 32 | transistors, extracted core | met on the schematic |
| inlock_sign | ≥ 1 |  | 1 | 1 | 1 | transistors, extracted core | met on the schematic |
| power | ≤ 90 | mW | 21.47 | – | – | transistors, extracted core | met on the schematic |
| ref_spur | ≤ -45 | dBc | -77.97 | – | – | transistors, extracted core | met on the schematic (stretch) |
| flow_route | ≤ 0 |  |  | – | – |  | not measured, pending |
| flow_antenna | ≤ 0 |  |  | – | – |  | not measured, pending |
| flow_setup_slow | ≥ 0 | ns |  | – | – |  | not measured, pending |
| flow_hold_slow | ≥ 0 | ns |  | – | – |  | not measured, pending |
| flow_setup_fast | ≥ 0 | ns |  | – | – |  | not measured, pending |
| flow_hold_fast | ≥ 0 | ns |  | – | – |  | not measured, pending |
| tdc_dnl | ≤ 0.5 | LSB | 1.844 | – | – | extracted core, schematic samplers | missed on the schematic (stretch) |
| tdc_step | ≤ 14 | ps | 8.795 | 11.37 | 6.241 | extracted core, schematic samplers | met on the schematic |
| dco_range_low | ≤ 3.9 | GHz | 3.524 | 3.299 | 3.746 | schematic | met on the schematic |
| dco_range_high | ≥ 4.1 | GHz | 4.408 | 4.228 | 4.603 | schematic | met on the schematic |
| dco_band_overlap | ≥ 25 | % | 70.7 | 67.75 | 67.91 | schematic | met on the schematic |
| dco_fine_step | ≤ 250 | kHz | 131.2 | 153.9 | 108.9 | schematic | met on the schematic |
| lock_time | ≤ 20 | us | 17.35 | 16.26 | 17.92 | model, blocks measured on transistors | met on the schematic |
| loop_bandwidth | 0.6 to 3 | MHz | 1.483 | 1.476 | 1.47 | model, blocks measured on transistors | met on the schematic |
| loop_peaking | ≤ 2 | dB | 1.006 | 1.01 | 1.013 | model, blocks measured on transistors | met on the schematic |
| jitter | ≤ 1.5 | ps rms | 0.2054 | – | – | model, blocks measured on transistors | met on the schematic; a lower bound from a model run whose TDC quantisation is not dithered; the TDC step's quantisation taken as white noise of step²/12 a sample is not in it |
| ramp_lol | ≤ 0 |  | 0 | 0 | 0 | model, blocks measured on transistors | met on the schematic |
| ramp_phase_error | ≤ 25 | ps | 12.88 | 8.237 | 1.985 | model, blocks measured on transistors | met on the schematic |
| ramp_hops | ≥ 1 |  | 4 | 4 | 4 | model, blocks measured on transistors | met on the schematic (stretch) |
| duty_cycle | 48.5 to 51.5 | % | 50.97 | 51.4 | 48.74 | schematic | met on the schematic; missed at ss with mismatch, because the search can end below the range and the codes held after it are not all judged (dcc_bench_codes) |
| rat_range | ≤ 2 | % | 1.524 | – | – | schematic | met on the schematic |
| rat_corners | ≤ 2 | % | 1.3 | 1.788 | 0.7474 | schematic | met on the schematic |
| rat_in_range | ≥ 1 |  | 1 | 1 | 1 | schematic | met on the schematic |
| logic_bench | ≤ 0 |  | 0 | – | – | RTL in Icarus around the model | met |
| logic_calfail | ≥ 1 |  | 1 | – | – | RTL in Icarus around the model | met |
| logic_reset | ≤ 0 |  | 0 | – | – | RTL in Icarus around the model | met |
| lock_time_ends | ≤ 20 | us | 17.51 | 17.67 | 18.3 | model, blocks measured on transistors | met on the schematic |
| lock_release_clearing | ≥ 1 |  | 1 | 1 | 1 | model, blocks measured on transistors | met on the schematic |
| div2_toggle | ≥ 5 | GHz | 7.1 | 5.7 | 9 | schematic | met on the schematic |
| hop_latency | = 1 |  | 1 | 1 | 1 | schematic | met on the schematic |
| hop_skew | ≤ 80 | ps | 1.075 | 22.52 | 26.21 | schematic | met on the schematic |
| hop_settle | ≤ 8 | ns | 4.629 | 5.2 | 4.034 | schematic | met on the schematic |
| hop_divide | ≤ 0 |  | 0 | 0 | 0 | schematic | met on the schematic |
| hop_jump | ≤ 15 | ps | 5.661 | 7.293 | 5.51 | schematic | met on the schematic |
| rat_spread_no_flag | ≥ 1 |  | 1 | – | – | schematic | met on the schematic |
| tdc_step_spread | ≤ 14 | ps | 9.115 | – | – | extracted core, schematic samplers | met on the schematic |
| tdc_spread_no_flag | ≤ 0 |  | 0 | – | – | extracted core, schematic samplers | met on the schematic |

### tdc_core

| Row | Limit | Unit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|---|
| core_step | ≤ 14 | ps | 8.797 | 11.36 | 6.245 | extracted layout | met |

### Pending

| Item | Reason and best figure |
|---|---|
| pufloc:spec:flow_route | the flow bench is kept out of signoff/pufloc.toml because the whole flow of the present RTL takes 25.2 minutes of one core, over the 20 that the whole run can give it (make flow runs the same script); 0 violations after detailed routing in a flow/run_flow.sh of commit b78a35c on one core (routed block, extracted parasitics) |
| pufloc:spec:flow_antenna | the flow bench is kept out of signoff/pufloc.toml because the whole flow of the present RTL takes 25.2 minutes of one core, over the 20 that the whole run can give it (make flow runs the same script); 0 antenna violations in a flow/run_flow.sh of commit b78a35c on one core (routed block, extracted parasitics) |
| pufloc:spec:flow_setup_slow | the flow bench is kept out of signoff/pufloc.toml because the whole flow of the present RTL takes 25.2 minutes of one core, over the 20 that the whole run can give it (make flow runs the same script); -5.86 ns at ss, 100 C, 1.60 V in a flow/run_flow.sh of commit b78a35c on one core (routed block, extracted parasitics); the Q-to-FINE path and the coefficient paths through the filter's carry-save sum; attempts in the design note "Q to FINE in one reference cycle" |
| pufloc:spec:flow_hold_slow | the flow bench is kept out of signoff/pufloc.toml because the whole flow of the present RTL takes 25.2 minutes of one core, over the 20 that the whole run can give it (make flow runs the same script); +0.20 ns in a flow/run_flow.sh of commit b78a35c on one core (routed block, extracted parasitics) |
| pufloc:spec:flow_setup_fast | the flow bench is kept out of signoff/pufloc.toml because the whole flow of the present RTL takes 25.2 minutes of one core, over the 20 that the whole run can give it (make flow runs the same script); +3.39 ns in a flow/run_flow.sh of commit b78a35c on one core (routed block, extracted parasitics) |
| pufloc:spec:flow_hold_fast | the flow bench is kept out of signoff/pufloc.toml because the whole flow of the present RTL takes 25.2 minutes of one core, over the 20 that the whole run can give it (make flow runs the same script); +0.11 ns in a flow/run_flow.sh of commit b78a35c on one core (routed block, extracted parasitics) |
| dcc_skew | step 0.43 to 0.54 % at tt and 0.72 to 1.08 % at ss against the 0.5 % budget, and range -5.1 to +4.2 % around code 16 at ff against +-5 % (plain ngspice decks of the buffer and skew stage into 200 fF, no mismatch); the step follows the gate delay, 2.7 times larger at ss than at ff, so 31 equal steps cannot meet both; in the dcc bench at ff the trims that start low stop at code 31 with 48.74 to 49.06 % |
| dcc_whole_deck | the corrector is not joined into pufloc.sp, so the inlock bench's power and 200 fF load leave it out; with the join (skew stage after the output buffer, code held at 16) the inlock bench held every row at ss (24.23 mW) but at tt sat 5 half codes off the lock point in its spur window and printed no power or spur (27.31 mW read from its log; design note "Corrector in the whole deck"); the preparation decks do not yet hold the corrector's load |
| dcc_power | the corrector adds 5.8 mW at tt (plain ngspice deck of buffer, skew stage, detector and comparator into 200 fF, 6.4 + 6.2 against 6.8 mW for the buffer alone) against the 3 mW budget, because the buffer's last stage still switches ahead of the skew stage's own driver |
| dcc_detector | detector error (the clock's mean less its duty at the crossings) -0.72 to +0.14 % in the dcc runs at tt, ss and ff against the 0.5 % budget, worst at ff with the duty trimmed upward, and -0.93 to -0.99 % at the slow and cold crossing; the detector settles with 27 ns at tt and 34 ns at ss, so a decision 60 ns after a code change misses 11 to 17 % of the step (design review row 39); the plan's complement input CLKB is left out, because a kit inverter's complement was 4.5 % long at ss and 8.3 % short at ff (design note on the detector without a complement inverter) |
| dcc_slow_cold | at ss, 1.71 V, -40 C with res and cap high the trimmed duty cycle reaches 51.58 % against 48.5 to 51.5 % (dcc bench at that crossing with the input duty low, 1260 ns, schematic, no mismatch, design review row 37); the detector reads 0.93 to 0.99 % low there and the step is 0.65 to 0.77 %; the dcc bench is not yet among the crossings |
| dcc_bench_codes | the dcc bench judges only the last two codes that the tracking holds; judged over every code held from the end of the search, the row fails at ss with mismatch: with the buffer, the skew stage into 200 fF, the detector, the comparator and dcc_trim fed by the DCO's own tank waveform at 4 GHz (ss, mismatch sample 2, a run outside the project's benches), the search ended at code 7 and DONE rose at 47.6 %, the first tracking step held code 8 at 48.45 %, and codes 9 to 11 (49.3 to 50.9 %) came only some 160 ns after DONE; in the dcc bench of the whole run of commit 6bddca6, with its own source, the codes held from the end of the search span 48.62 to 51.41 % at ss; a tracking cycle of three codes can hold one past the limit, and some runs end while the code still moves (design review row 38); the longer run that judges every code from the end of the search is not built |
| dcc_tracking_spur | the trim tracks without end and moves the rising edge by 0.7 to 1.1 ps every 80 ns, about -41 to -45 dBc at 6.25 MHz and 0.3 to 0.5 ps rms in 10 kHz to 40 MHz by arithmetic (design review row 40); the jitter and ref_spur figures leave the corrector out |
| tdc_dnl_mismatch | stretch row tdc_dnl: 0.93 to 1.84 LSB over the eight mismatch samples at tt on the extracted core (whole run of a clean clone of commit 6bddca6, the two-deck tdc bench), 1.60 to 2.28 LSB on the schematic, against 0.5; the tap times alone give 0.26 to 0.48 LSB, and the dfxtp_1 samplers' own decision spread (4.4 to 6.0 ps rms) sets it; the kit's larger flip-flops share its latches, so a lower-offset sampler or an offset calibration is needed |
| hop_divide_slow_cold | at ss, 1.71 V, -40 C with res and cap high (make crossings, point slow_cold) the 31 to 32 hop still loses 4 tank periods in DIV and CLK_OUT; the divider buffer stops for 0.75 ns while the tank swing sags 8 %; tt, ss, ff and the other three crossings lose none |
| logic_datapath_timing | the path from Q through the filter to FINE, FT and the integrator misses one 8 ns reference cycle at the slow corner (ss, 100 C, 1.60 V) by 6.46 ns after global routing, down from 21.03 ns, with the carry-save rewrite of the filter; it meets the fast corner by 3.22 ns; no latency was added (design note "Q to FINE in one reference cycle"); q_ref now gates the 32 bits of the word ahead of the filter, which a plain Yosys mapping of the present RTL timed by OpenSTA with the flow's SDC, ideal clocks and no repair (a scratch run outside the project) puts 1.3 ns behind the worst path from Q at the slow corner; the flow has not been rerun with it |
| rat_rerun_in_lock | a rerun in lock changes the interpolator code once, at its end; its effect on a line edge in flight and the comparator kickback on REXT into the DCO tail bias are simulated in the logic bench only, not on transistors (design review, row 24) |
| tdc_line_reset | the drawn line resets serially, 54 ps a tap at tt; at ss tap 31 falls 3.94 ns and the dummy taps past D4 4.51 ns after REF falls, against the next REF edge 4.05 ns after at 125 MHz and half duty (one REF cycle of the loop benches' reading deck with every node kept, drawn core, design review row 43); at ss and -40 C the last tap clears 4.05 ns after REF falls, 0.05 ns after the next REF edge (model bench's REF pulse on the extracted core, each sampler's clock delay taken off, commit 03c8cc9); that is still 23 ps before the REF sample turns to 1 there, so no word reads the late tap, and a DIV edge in REF's low half reads early through QREF however far the reset has come; a parallel reset from REF on every cell is not built |
| logic_power | the flow's power report gives 92.17 mW at tt with an activity of 0.1 on every input and the clocks at 125 MHz (flow/run_flow.sh on the flow files of commit b78a35c, routed and extracted), against the 2 mW budget; that vectorless activity grows at each level of the filter's XOR trees, so it is an upper bound, and a figure from the logic bench's own waveforms read into the power report is not built |
| acquire_fixed_length | ACQUIRE lasts a fixed 375 reference cycles; at ff, with the datapath released 0.3 to 1.9 ns after REF falls and the DCO forced 0.34 to 0.40 % fast at FINE 208, FINE rails at 0 and DIV moves only 8 to 13 ps a cycle, so the gain measurement starts before the phase has settled and keeps gain 64 or reaches 255, and lock takes 19.1 to 21.0 us against 20 (the model's lock bench with the ff parameters of the model bench, cases run outside the project's benches); the band search itself left at most +0.343 % over -40 to 125 C at ff, where every run locked within 18.3 us; an ACQUIRE that ends once the error has stayed in the lock window, with a cap, is not built |

<!-- results: end -->

To regenerate this section from a whole sign-off run, run `make check` (or `.ci/run`) in a clean clone, then, from the project's root:

    python3 doc/datasheet_results.py --build CLONE/build/signoff --commit COMMIT --command "make check"

It reads each configuration's spec/values.csv and spec/table.md under build/signoff/, the limits and the configurations in signoff/, and signoff/pending. It copies each row's status from sign-off's table and stops with a message on a missing or garbled file or a row that it cannot place.

## Power

Power at tt by block. The budget is that of the PUFLOC architecture (section "Budgets"), 28 mW in all against the specification's 90 mW.

| Block | Power, mW | Budget, mW | Run |
|---|---|---|---|
| DCO core | 5.1 (2.86 mA) | 6 | dco bench, schematic, tt at 27 °C, before the segmented coarse bank (DCO design note) |
| Buffers and 200 fF load | 10.8 (6.01 mA) | 8 | the same dco run |
| Dividers | 0.55 | 5 | div bench, schematic, tt (divider design note) |
| TDC core (line, strings, tap buffers) | 3.44 extracted, 2.90 schematic | 3 | a plain ngspice deck outside the project, one REF cycle at tt with the code at 1001 (TDC design note, "Power") |
| Samplers, RAT replica and comparator | not measured on their own | | |
| Bias | not measured on its own | 1 | |
| Logic | 92.2 at most, an upper bound | 2 | the OpenROAD flow's power report at tt with an activity of 0.1 on every input and the clocks at 125 MHz (flow/run_flow.sh on the flow files of commit b78a35c, routed and extracted); the vectorless activity grows at each level of the filter's XOR trees, so the figure is far above what the logic draws, and one from the logic bench's own waveforms is pending (logic_power) |
| DCC | 5.8 | 3 | a plain ngspice deck of buffer, skew stage, detector and comparator into 200 fF at tt, against the buffer alone (DCC design note) |
| Whole design in lock, logic left out | 21.5 | | inlock bench, transistors with the extracted core, whole run of commit 6bddca6 (21.47) |

The dco runs at tt with the segmented coarse bank gave 2.75 mA at -40 °C and 2.96 mA at 125 °C, against 2.76 and 2.97 mA before, so the bank change left the DCO current as it was. The buffers and their load are 2.8 mW over their budget.

## Plots

Each plot is made by the script beside it in doc/plots/ from the run that its design note names.

![DCO tuning curves](plots/dco_tuning.png)

![Loop settling at tt](plots/lock_transient_tt.png)

![Model lock from reset at tt](plots/model_lock_tt.png)

![Phase noise by source at tt](plots/phase_noise_tt.png)

![Drawn TDC core](plots/tdc_core_layout.png)

![Duty cycle before and after trim, dcc bench of the whole run of commit ecacbe8](plots/duty_trim.png)
