# PUFLOC

PUFLOC is a 4.000 GHz all-digital PLL for the transmit clock of an 8 Gb/s half-rate serial link on SKY130 at 1.8 V ±5 %, -40 to 125 °C. It multiplies a 125 MHz reference by 32. A complementary LC DCO is tuned by a MIM coarse bank (three binary bits and seven thermometer segments of 8 units, retimed by flip-flops beside the bank) and a switched-capacitor fine bank. A TSPC divide-by-2 and a TSPC ripple divide-by-16 feed a 32-tap TDC, whose delay line is interpolated eight ways by resistor strings. Each string carries four binary legs beside its tapped resistors, and the resistor tuning (RAT) sets them: it searches the code of a replica built of thirteen copies of the same string against an off-chip resistor and hands that code to the strings. The line, the strings and the tap buffers are one drawn cell, tdc_core, which every bench that holds the TDC simulates as its extracted layout. The line resets one tap after the other after REF falls, so a 33rd flip-flop samples REF on the same DIV edge and the logic reads the word as empty while REF is low, where DIV is early. The logic in SystemVerilog runs the start-up sequence (resistor tuning, band search, acquisition, gain measurement, band-step learning, tracking), a proportional-integral filter near 1.5 MHz, the in-lock band hop and the lock detector. A duty-cycle corrector after the output buffer moves the duty cycle by a 5-bit skew stage, compares the clock's mean with half the supply through an RC filter and a clocked comparator, and is trimmed by the logic after lock. It is simulated in its own bench and not yet joined into the whole deck.

```
 REF ──► TDC: line, RAT interpolator, 32 samplers ──Q[31:0]──► LOGIC ──BAND, FINE──► DCO ──► BUF ──► CLK_OUT
           ▲ DIV                                   RAT[3:0] ◄──┘ ▲                    │
           └──────────── DIV2 + RIPPLE16 ◄──── BUF (divider side) ◄────────────────────┘
 REXT ──► BIAS ──► IREF, VREF to the RAT replica; tail current to the DCO
```

## Results

The [datasheet](doc/datasheet.md) gives the pins, the registers, the operating conditions, every row with its figure at each corner and the power by block. The tables below keep the figures of the last whole run in short.

The figures below come from the whole `signoff run` of `.ci/run` on a clean clone of commit
6bddca6 (41.2 minutes on this machine, SIGNOFF OPEN with only the six flow rows open, faults 3 of 3 caught). The TDC core (line, strings and tap buffers) is its extracted layout in every bench that
holds it; the other blocks are schematic (kit devices with junction areas and estimated wire
loads). `signoff sim signoff/pufloc.toml BENCH --corner C` runs the same benches one at a time.
Model rows are figures of the loop model, whose blocks the model bench measures at the same
corner. The jitter figure is a lower bound: its model run moves the TDC only by the DCO's own
random walk, so the TDC's quantisation is hardly dithered and mostly cancels, and the TDC step's
quantisation taken as white noise of step²/12 a sample is not in it. REF, divider and sampler
timing noise are not in the run either. The loop bench runs the TDC, resistor tuning, bias and logic
as transistors and d_cosim, with a behavioural oscillator and dividers fitted at the same corner.
The inlock and compare benches run every block as transistors. The logic bench runs the RTL in
Icarus around the model's plants. The corners are tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, res and
cap high) and ff (1.89 V, -40 °C, res and cap low).

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| dco_range_low, GHz | ≤ 3.90 | 3.524 / 3.466 | 3.299 / 3.246 | 3.746 / 3.693 | dco at -40 / 125 °C |
| dco_range_high, GHz | ≥ 4.10 | 4.531 / 4.408 | 4.344 / 4.228 | 4.718 / 4.603 | dco at -40 / 125 °C |
| dco_band_overlap, % | ≥ 25 | 71.7 / 70.7 | 72.8 / 67.8 | 67.9 / 69.4 | dco at -40 / 125 °C |
| dco_fine_step, kHz | ≤ 250 | 131.2 / 124.7 | 153.9 / 140.4 | 108.9 / 102.7 | dco at -40 / 125 °C |
| div2_toggle, GHz | ≥ 5.0 | 7.1 | 5.7 | 9.0 | div |
| tdc_step, ps (extracted core) | ≤ 14 | 8.80 | 11.37 | 6.24 | tdc, after the resistor search (codes 1001, 0000, 1111) |
| tdc_dnl, LSB (stretch, extracted core) | ≤ 0.5 | 0.93 to 1.84 (eight samples) | | | tdc, mismatch samples at tt read by the threshold search |
| rat_range, % (-13 / +17 % spread) | ≤ 2 | 1.18 / 1.52 | | | rat |
| rat_spread_no_flag (-13 / +17 % spread) | 1 | 1 / 1 | | | rat |
| rat_corners, % (worst of 16 mismatch samples) | ≤ 2 | 1.30 | 1.79 | 0.75 | rat, 8 samples at -40 and 8 at 125 °C |
| rat_in_range (16 mismatch samples) | 1 | 1 | 1 | 1 | rat, 8 samples at -40 and 8 at 125 °C |
| lock_time, us | ≤ 20 | 17.35 | 16.26 | 17.92 | model |
| loop_bandwidth, MHz | 0.6 to 3.0 | 1.48 | 1.48 | 1.47 | model |
| loop_peaking, dB | ≤ 2 | 1.01 | 1.01 | 1.01 | model |
| jitter, ps rms (lower bound, see above) | ≤ 1.5 | 0.21 | | | model |
| ramp_lol | 0 | 0 | 0 | 0 | model |
| ramp_phase_error, ps | ≤ 25 | 12.9 | 8.2 | 2.0 | model |
| ramp_hops (stretch) | ≥ 1 | 4 | 4 | 4 | model |
| model_agreement, % | ≤ 20 | 2.41 | 4.58 | 4.62 | compare |
| lock_typical | 1 | 1 (lock at 0.74 us) | | | loop |
| lock_corners | 1 | 1 | 1 (0.73 us) | 1 (0.74 us) | loop |
| inlock_count | 32 | 32 | 32 | 32 | inlock |
| inlock_sign | 1 | 1 | 1 | 1 | inlock |
| power, mW | ≤ 90 | 21.5 (19.3 at ss, 23.4 at ff, not judged there) | | | inlock |
| ref_spur, dBc (stretch) | ≤ -45 | -78.0 | | | inlock |
| duty_cycle, % (24 mismatch runs) | 48.5 to 51.5 | 49.98 to 50.97 | 49.31 to 51.40 in the last two codes; missed with mismatch, because the search can end below the range and the codes held after it are not all judged (pending dcc_bench_codes) | 48.74 to 50.80 | dcc, corrector with the buffer ahead of it, schematic |
| logic_bench, failures | 0 | 0 | | | logic |
| logic_calfail | 1 | 1 | | | logic |
| logic_reset, unknown outputs | 0 | 0 | | | logic |

The project's own rows of the band hop (31 to 32 and back on the transistor DCO, schematic), of
the tuned TDC at whole resistor spreads (extracted core) and of lock from reset at the temperature
ends that the corner's own does not reach and from a release while the TDC line still clears
(model):

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| hop_latency, DIV edges | 1 | 1 | 1 | 1 | hop |
| hop_skew, ps | ≤ 80 | 1.1 | 22.5 | 26.2 | hop |
| hop_settle, ns | ≤ 8 | 4.63 | 5.20 | 4.03 | hop |
| hop_divide, tank periods | 0 | 0 | 0 | 0 | hop |
| hop_jump, ps | ≤ 15 | 5.66 | 7.29 | 5.51 | hop |
| tdc_step_spread, ps (-13 / +17 %) | ≤ 14 | 8.44 / 9.12 | | | tdc, codes 1111 and 0010 |
| lock_time_ends, us (other temperature ends) | ≤ 20 | 17.51 | 17.67 | 18.30 | model, -40 and 125 °C at tt, -40 °C at ss, 125 °C at ff |
| lock_release_clearing (release 1.9 ns after REF falls) | 1 | 1 | 1 | 1 | model, at the corner and each other temperature end |
| tdc_spread_no_flag (-13 / +17 %) | 0 | 0 / 0 | | | tdc |

The drawn TDC core has its own configuration, signoff/tdc_core.toml (kind analog): drc, lvs and
pex of the layout that `make layout` draws (layout/tdc_core.py), and the row core_step, the mean
tap step of the core alone after the resistor search.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| core_step, ps (extracted) | ≤ 14 | 8.80 | 11.36 | 6.25 | core, in the same whole run of commit 6bddca6 (signoff/tdc_core.toml, SIGNOFF PASS) |

![Drawn TDC core](doc/plots/tdc_core_layout.png)

The power figure is the supply of every transistor block in lock; it leaves out the logic, which
runs in d_cosim, until the OpenROAD flow gives its power. `make crossings` runs each block's shortest bench at the
crossings of the ranges that the corners leave out (design note "Crossings of the ranges"). Those
runs were made on the binary coarse bank, and the hop bench again on the segmented one. Every row
held there except hop_divide at ss, 1.71 V, -40 °C with res and cap high, which is on the pending
list.

![Loop settling at tt](doc/plots/lock_transient_tt.png)

![Model lock from reset at tt](doc/plots/model_lock_tt.png)

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

![DCO tuning curves](doc/plots/dco_tuning.png)

Each plot is made by the script beside it in doc/plots/ from the run that its design note names.
The duty-cycle corrector's figures come from its own bench in the same run (design note
"Duty-cycle corrector"); the corrector is not yet joined into the whole-design deck. The logic goes through the stock OpenROAD flow by `make flow` (design
note "OpenROAD flow of the logic"). A whole flow of the present RTL routes with no violation and
no antenna in 25.2 minutes of one core, which would start late in the whole run and lengthen it,
so the flow is not yet a bench of the whole run, and its Q-to-FINE path still misses the slow
corner by 5.86 ns (design note "Q to FINE in one reference cycle"). These rows stand in signoff/pending with every
row that is missed, and CI prints that list.

A nanosecond of the whole transistor deck costs about 9.6 s of one core at tt, so the loop is shown
in the benches above rather than in one settling run (design note "CPU cost of the transistor
loop"). The CPU time of every bench is in the design note "CI time".

## Commands

The project's tests, then the drawn TDC core (`make layout`, which writes build/gds/tdc_core.gds), then sign-off of every configuration in signoff/ (signoff/pufloc.toml and signoff/tdc_core.toml), then the pending list:

    make check

The loop at typical (behavioural oscillator and dividers, every other block as transistors, the
logic through d_cosim), the logic bench around the model, the logic's OpenROAD flow, and the crossings of the ranges:

    make loop
    make logic
    make flow
    make crossings

CI runs `.ci/run`, which installs the Debian and Python packages that the project uses, checks the
tools and calls `make check`.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Python 3 with numpy, scipy, numba, cocotb, matplotlib and gdstk, the SKY130 PDK under `PDK_ROOT`, and the sign-off command `signoff`. The logic's flow needs OpenROAD-flow-scripts under `FLOW_HOME`, with Yosys built with its slang front end. Sign-off runs `signoff run` on each configuration in signoff/. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, kit devices only |
| rtl/ | synthesisable SystemVerilog, one module a file |
| flow/ | the logic's OpenROAD flow: its script, design config, SDC and report |
| layout/ | the gdstk script that draws the TDC core into build/gds/, and its plot |
| benches/ | ngspice decks and the measurement scripts that read them |
| model/ | the sampled loop model in Python and its twin of the logic |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests; cases/ holds inputs written here, faults/ the planted test bugs |
| doc/ | datasheet and its results generator, design review, logic interface, design notes |
