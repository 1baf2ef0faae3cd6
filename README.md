# PUFLOC

PUFLOC is a 4.000 GHz all-digital PLL for the transmit clock of an 8 Gb/s half-rate serial link on SKY130 at 1.8 V ±5 %, -40 to 125 °C. It multiplies a 125 MHz reference by 32. A complementary LC DCO is tuned by a binary MIM coarse bank and a switched-capacitor fine bank. A TSPC divide-by-2 and a TSPC ripple divide-by-16 feed a 32-tap TDC, whose delay line is interpolated eight ways by a resistor string that a replica loop holds against an off-chip resistor. A proportional-integral filter in SystemVerilog closes the loop near 1.5 MHz. A duty-cycle corrector after the output buffer is later work.

```
 REF ──► TDC: line, RAT interpolator, 32 samplers ──Q[31:0]──► LOGIC ──BAND, FINE──► DCO ──► BUF ──► CLK_OUT
           ▲ DIV                                   RAT[3:0] ◄──┘ ▲                    │
           └──────────── DIV2 + RIPPLE16 ◄──── BUF (divider side) ◄────────────────────┘
 REXT ──► BIAS ──► IREF, VREF to the RAT replica; tail current to the DCO
```

## Results

Every figure below is from a schematic simulation (kit devices with junction areas and
estimated wire loads, no extracted layout) made by `signoff sim signoff/pufloc.toml BENCH
--corner C`. No figure comes from the loop model, which is not built yet. The loop bench runs
the TDC, resistor tuning, bias and logic as transistors and d_cosim, with a behavioural
oscillator and dividers fitted at the same corner. The inlock bench runs every block as
transistors. The corners are tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, res and cap high) and
ff (1.89 V, -40 °C, res and cap low).

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| dco_range_low, GHz | ≤ 3.90 | 3.524 / 3.466 | 3.299 / 3.246 | 3.745 / 3.692 | dco at -40 / 125 °C |
| dco_range_high, GHz | ≥ 4.10 | 4.502 / 4.379 | 4.318 / 4.203 | 4.686 / 4.570 | dco at -40 / 125 °C |
| dco_band_overlap, % | ≥ 25 | 69.0 / 69.4 | 71.0 / 69.1 | 64.4 / 68.2 | dco at -40 / 125 °C |
| dco_fine_step, kHz | ≤ 250 | 129.8 / 128.7 | 152.1 / 136.7 | 107.9 / 102.9 | dco at -40 / 125 °C |
| div2_toggle, GHz | ≥ 5.0 | 7.1 | 5.7 | 9.0 | div |
| tdc_step, ps | ≤ 14 | 6.73 | 8.55 | 4.64 | tdc |
| tdc_dnl, LSB (stretch) | ≤ 0.5 | 0.30 | 0.17 | 0.46 | tdc, schematic without mismatch |
| rat_range, % (-13 / +17 % spread) | ≤ 2 | 0.05 / 1.07 | | | rat |
| rat_spread_no_flag (-13 / +17 % spread) | 1 | 1 / 1 | | | rat |
| rat_corners, % | ≤ 2 | 0.07 / 0.46 | 0.87 / 0.88 | 0.97 / 1.24 | rat at -40 / 125 °C |
| rat_in_range | 1 | 1 / 1 | 1 / 1 | 1 / 1 | rat at -40 / 125 °C |
| lock_typical | 1 | 1 (settled in 0.44 us) | | | loop |
| lock_corners | 1 | 1 | 1 | 0 | loop |
| inlock_count | 32 | 32 | 32 | 32 | inlock |
| inlock_sign | 1 | 1 | 1 | 1 | inlock |
| power, mW | ≤ 90 | 19.5 | 17.1 | 21.6 | inlock |
| ref_spur, dBc (stretch) | ≤ -45 | -74.2 | -78.2 | -70.7 | inlock |

The rows of the loop model (lock time, bandwidth, peaking, jitter, the temperature ramp and
the model's agreement), the duty-cycle corrector, the logic's bench and its OpenROAD flow are
not built yet. They stand in signoff/pending with every row that is missed.

The interpolating strings of the TDC are plain res_high_po for now. A string of switched
segments lags by nanoseconds (design note "Switched segments cannot form the interpolator
string"), so the resistor
tuning holds only its replica, and a string that the tuning can hold is an open item of the
pending list.

The whole transistor deck holds 1219 transistor instances (about 1870 transistors counting
each parallel device). 20 ns of it at tt took 176 s of transient and 56 s of parse and
operating point on one thread, so a 2 us settling run would take about 5 hours. The loop is
therefore shown in the two runs above (design note "CPU cost of the transistor loop").

## Commands

The loop at typical (behavioural oscillator and dividers, every other block as transistors, the logic through d_cosim):

    make loop

The project's tests, then sign-off of every configuration in signoff/, then the pending list:

    make check

CI runs `.ci/run`, which checks the tools and calls `make check`.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Python 3 with numpy, the SKY130 PDK under `PDK_ROOT`, and the sign-off command `signoff`. Sign-off runs `signoff run` on each configuration in signoff/. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, kit devices only |
| rtl/ | synthesisable SystemVerilog, one module a file |
| benches/ | ngspice decks and the measurement scripts that read them |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests; cases/ holds inputs written here |
| doc/ | design review, logic interface, design notes |
