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
| REF | input | 125 MHz reference at CMOS levels. The TDC line starts on its rising edge and resets while it is low |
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
| 0xA | DCC | 4:0 trim code, 6 DONE, 7 BUSY; a write with 7 set restarts the trim, with 6 set holds the code, with neither sets the code while the trim is idle | read, write | 16 |
| 0xB to 0xF | free | none | read 0 | 0 |

The trim starts by itself at the first lock after a restart.

GAIN, BAND, FINE and the two steps reach the DIV domain only while its datapath is held, so a write during tracking takes effect at the next restart. FORCE is for bring-up: the loop then starts in tracking from the written words. The sequence and the bus are described in the logic document (sections "Sequence" and "Registers").

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.8 V ±5 % (1.71 to 1.89 V) |
| Junction temperature | -40 to 125 °C |
| Reference REF | 125 MHz, CMOS levels |
| REF low time | more than 2 ns at ss (see below) |
| REXT | 10 kΩ, 0.1 %, to VSS |
| Load on CLK_OUT | 200 fF |
| Output | 4.000 GHz, integer ratio 32 |

The TDC line resets only while REF is low. At ss it needs more than 2 ns of REF low. The schematic line reset within 4 ns of REF low at ss but not within 2 ns, and the reset time of the drawn line has not been measured on its own (TDC design note, "Conditions of use"). A 125 MHz reference near 50 % duty gives about 4 ns.

The benches feed REF from a pulse source with 50 ps edges behind 100 or 200 Ω into kit inverters, and load CLK_OUT with 200 fF.

## Results

The sign-off corners are tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, resistors and capacitors low). The DCO rows, rat_corners and rat_in_range are also run at -40 and 125 °C at each corner. The From column says what each bench simulates:

- "schematic" is kit devices with junction areas and estimated wire loads.
- "extracted core" is the drawn TDC core (line, strings and tap buffers) as extracted from its layout, with the rest schematic.
- "model" is the sampled loop model, whose block figures the model bench measures on transistors at the same corner. Jitter is an estimate from the DCO's .noise, the fine-bank step and the TDC step, since ngspice devices are silent in transient.

<!-- results: begin -->

This section is not generated yet. It holds the figures of the README's results table: the whole run of `.ci/run` on a clean clone of commit 2468dd0, and for tdc_core `signoff run signoff/tdc_core.toml -j 2` on the layout of commit a38566d (SIGNOFF PASS). Each corner shows the worst of its temperature ends, resistor spreads and samples, where the README gives each temperature end. A dash marks a corner that the row does not name, and "not given" a figure that those runs did not give. Sign-off's status of each row is left out, because the spec table of that run was not kept. doc/datasheet_results.py will replace this section from the next whole run and copy each status.

### pufloc

| Row | Limit | Unit | tt | ss | ff | From |
|---|---|---|---|---|---|---|
| dco_range_low | ≤ 3.9 | GHz | 3.524 | 3.299 | 3.746 | schematic |
| dco_range_high | ≥ 4.1 | GHz | 4.408 | 4.228 | 4.603 | schematic |
| dco_band_overlap | ≥ 25 | % | 70.5 | 69.3 | 67.6 | schematic |
| dco_fine_step | ≤ 250 | kHz | 132.7 | 154.8 | 107.8 | schematic |
| tdc_step | ≤ 14 | ps | 8.80 | 11.37 | 6.24 | extracted core, schematic samplers |
| tdc_dnl (stretch) | ≤ 0.5 | LSB | 1.92, five of eight samples (not given for three) | – | – | extracted core, schematic samplers |
| rat_range | ≤ 2 | % | 1.52 | – | – | schematic |
| rat_corners | ≤ 2 | % | 1.30 | 1.79 | 0.75 | schematic |
| rat_in_range | ≥ 1 | | 1 | 1 | 1 | schematic |
| lock_time | ≤ 20 | us | 17.35 | 16.26 | 17.92 | model |
| loop_bandwidth | 0.6 to 3 | MHz | 1.50 | 1.49 | 1.49 | model |
| loop_peaking | ≤ 2 | dB | 1.00 | 1.00 | 1.00 | model |
| jitter | ≤ 1.5 | ps rms | 0.21 | – | – | model estimate |
| ramp_lol | ≤ 0 | | 0 | 0 | 0 | model |
| ramp_phase_error | ≤ 25 | ps | 13.0 | 11.6 | 1.8 | model |
| ramp_hops (stretch) | ≥ 1 | | 4 | 4 | 4 | model |
| model_agreement | ≤ 20 | % | 2.29 | 6.89 | not given (time-out) | model against transistors, extracted core |
| lock_typical | ≥ 1 | | 1 | – | – | transistors, extracted core, behavioural oscillator and dividers |
| lock_corners | ≥ 1 | | 1 | 1 | 1 | transistors, extracted core, behavioural oscillator and dividers |
| inlock_count | = 32 | | 32 | 32 | not given (time-out) | transistors, extracted core |
| inlock_sign | ≥ 1 | | 1 | 1 | not given (time-out) | transistors, extracted core |
| power | ≤ 90 | mW | 21.5 | – | – | transistors, extracted core, logic left out |
| ref_spur (stretch) | ≤ -45 | dBc | -85.2 | – | – | transistors, extracted core |
| duty_cycle | 48.5 to 51.5 | % | not given | not given | not given | DCC not built |
| logic_bench | ≤ 0 | | 0 | – | – | RTL in Icarus around the model |
| logic_calfail | ≥ 1 | | 1 | – | – | RTL in Icarus around the model |
| logic_reset | ≤ 0 | | 0 | – | – | RTL in Icarus |
| flow_route | ≤ 0 | | not given | – | – | OpenROAD flow not built |
| flow_antenna | ≤ 0 | | not given | – | – | OpenROAD flow not built |
| flow_setup_slow | ≥ 0 | ns | not given | – | – | OpenROAD flow not built |
| flow_hold_slow | ≥ 0 | ns | not given | – | – | OpenROAD flow not built |
| flow_setup_fast | ≥ 0 | ns | not given | – | – | OpenROAD flow not built |
| flow_hold_fast | ≥ 0 | ns | not given | – | – | OpenROAD flow not built |
| div2_toggle | ≥ 5 | GHz | 7.1 | 5.7 | 9.0 | schematic |
| hop_latency | = 1 | | 1 | 1 | 1 | schematic |
| hop_skew | ≤ 80 | ps | 1.1 | 22.5 | 26.2 | schematic |
| hop_settle | ≤ 8 | ns | 4.63 | 5.20 | 4.03 | schematic |
| hop_divide | ≤ 0 | | 0 | 0 | 0 | schematic |
| hop_jump | ≤ 15 | ps | 5.66 | 7.29 | 5.51 | schematic |
| rat_spread_no_flag | ≥ 1 | | 1 | – | – | schematic |
| tdc_step_spread | ≤ 14 | ps | 9.12 | – | – | extracted core, schematic samplers |
| tdc_spread_no_flag | ≤ 0 | | 0 | – | – | extracted core, schematic samplers |

At ff the compare and inlock runs were stopped by their time-outs of 120 and 90 minutes, so that run gave no figure for model_agreement, inlock_count and inlock_sign at ff. Three of the eight tdc_dnl samples ran out of memory in that run. A later whole run of commit a74a946 gave 1.00 to 1.92 LSB over all eight samples (pending list below).

### tdc_core

| Row | Limit | Unit | tt | ss | ff | From |
|---|---|---|---|---|---|---|
| core_step | ≤ 14 | ps | 8.81 | 11.36 | 6.24 | extracted layout |

### Pending

| Item | Reason and best figure |
|---|---|
| pufloc:spec:duty_cycle | the duty-cycle corrector is not built yet |
| pufloc:spec:flow_route | the logic's OpenROAD flow is later work |
| pufloc:spec:flow_antenna | the logic's OpenROAD flow is later work |
| pufloc:spec:flow_setup_slow | the logic's OpenROAD flow is later work |
| pufloc:spec:flow_hold_slow | the logic's OpenROAD flow is later work |
| pufloc:spec:flow_setup_fast | the logic's OpenROAD flow is later work |
| pufloc:spec:flow_hold_fast | the logic's OpenROAD flow is later work |
| dcc_skew | the duty-cycle corrector's skew stage is not built yet |
| dcc_detector | the duty-cycle corrector's RC detector is not built yet |
| dcc_trim | the logic's duty trim loop is not built yet |
| tdc_dnl_mismatch | stretch row tdc_dnl: 1.00 to 1.92 LSB over the eight mismatch samples at tt on the extracted core (whole run of a clean clone of commit a74a946), 1.60 to 2.28 LSB on the schematic, against 0.5; the tap times alone give 0.26 to 0.48 LSB, and the dfxtp_1 samplers' own decision spread (4.4 to 6.0 ps rms) sets it; the kit's larger flip-flops share its latches, so a lower-offset sampler or an offset calibration is needed |
| logic_flow | the logic's stock OpenROAD flow script is not built yet |
| datasheet_results | the datasheet's results section holds the README's figures of the whole run of commit 2468dd0 and the drawn core's run of commit a38566d; doc/datasheet_results.py has not yet been run on a whole sign-off run, so no row's status is copied into it |
| hop_divide_slow_cold | at ss, 1.71 V, -40 C with res and cap high (make crossings, point slow_cold) the 31 to 32 hop still loses 4 tank periods in DIV and CLK_OUT; the divider buffer stops for 0.75 ns while the tank swing sags 8 %; tt, ss, ff and the other three crossings lose none |
| logic_datapath_timing | the path from Q through the count of ones, Kp times the error and the add to FINE must close in one 8 ns reference cycle; a plain synthesis missed it by 4.3 ns at tt and 16.9 ns at ss, 100 C, 1.60 V (design review, row 18); it is closed or pipelined in the flow step |
| rat_rerun_in_lock | a rerun in lock changes the interpolator code once, at its end; its effect on a line edge in flight and the comparator kickback on REXT into the DCO tail bias are simulated in the logic bench only, not on transistors (design review, row 24) |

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
| Logic | not yet measured | 2 | will come from the OpenROAD flow's power report |
| DCC | 5.8 | 3 | a plain ngspice deck of buffer, skew stage, detector and comparator into 200 fF at tt, against the buffer alone (DCC design note) |
| Whole design in lock, logic left out | 21.5 | | inlock bench, transistors with the extracted core, whole run of commit 2468dd0 |

The dco runs at tt with the segmented coarse bank gave 2.75 mA at -40 °C and 2.96 mA at 125 °C, against 2.76 and 2.97 mA before, so the bank change left the DCO current as it was. The buffers and their load are 2.8 mW over their budget.

## Plots

Each plot is made by the script beside it in doc/plots/ from the run that its design note names.

![DCO tuning curves](plots/dco_tuning.png)

![Loop settling at tt](plots/lock_transient_tt.png)

![Model lock from reset at tt](plots/model_lock_tt.png)

![Phase noise by source at tt](plots/phase_noise_tt.png)

![Drawn TDC core](plots/tdc_core_layout.png)

A duty-cycle plot will come with the corrector.
