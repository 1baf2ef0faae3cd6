Loop on behavioural blocks
==========================

The first closed loop runs the real logic (the Verilated RTL through
``logic_cosim``) around behavioural models of the DCO, the divide by 32 and
the TDC. The deck is ``benches/loop_behavioural.sp`` and the models are in
``benches/behavioural/``. No transistor takes part, so every figure here
comes from the models and the RTL.

Models
------

- The DCO is a ``d_osc`` whose control is
  f = f_base + band_step*BAND + unit_step*units(FT) + fine_step*FB,
  read from the code levels. ``d_osc`` integrates the phase and schedules
  each edge at its computed time, so the edges are exact.
- The divider is a ``d_fdiv`` by 32 on the DCO's events.
- The TDC delays the reference event by offset + k*step (k = 0 to 31) with
  ``d_buffer`` and samples each tap with a ``d_dff`` clocked by DIV.
- While its RUN pin is low the DCO model runs at f_hold whatever the codes.
  The settling bench uses this to keep the preset phase through the
  resistor search.

The reference for the TDC model is a ``d_osc`` event as well, because an
``adc_bridge`` only sees a threshold crossing at the next time point and
would add up to a whole time step (5 ps, most of a 7 ps TDC step) of
random error to each sample.

Settings of the run: f_ref = 125 MHz, step 7 ps, fine step 150 kHz, band
step 16 MHz, BAND 32, FINE preset 256 (the model's lock code), gain 64,
first divider edge placed 5 TDC steps late, 2 us at a 5 ps step.

Results
-------

The deck was run with plain ``ngspice -b`` after replacing ``$ROOT`` with
the project's root, as ``tests/test_cosim.py`` does for the wrapper. The
figures in this note come from the logic of the first loop, not the present
one.

=============================  ============  ================================
Figure                         Value         Note
=============================  ============  ================================
start error                    +15 half      7.5 TDC steps late
locked                         1             176 cycles within 2 half codes
settling                       0.556 us      from the release of RSTN
mean FINE, last 64 cycles      256.03        lock code 256
CPU                            about 70 s    one core
=============================  ============  ================================

The start error is larger than the 5 steps that the deck sets because the
logic drives the codes about 100 ps after time zero (the ``d_cosim`` delay),
and the DCO model runs at BAND 0 and FINE 0 until then.

Near lock the error rests at -1 and +1 half code. FINE dithers by one code
(255, 256, 257) in a slow cycle of 8 to 64 reference periods. The integrator
moved 1/64 code for each half code, so an error of one half code takes many
cycles to move FINE. That is the expected behaviour of the mid-rise error,
and it stays inside one TDC step.

Polarity, latency and gain
--------------------------

A second run adds a reference phase step of 70 ps (10 TDC steps) at 1.2 us
(``ref_step=70p``). The divider and reference edge times, the TDC word and
FINE were read at every cycle and fitted.

- Polarity: a late DIV edge gives more ones and a higher FINE, and the DIV
  edge then moves earlier.
- Latency: FINE changes on the DIV edge after the one whose sample it
  uses, one reference cycle. Regressing the change of FINE on the error
  gives Kp = 0.905 and Ki = 0.0153 with one cycle of latency (residual
  0.2 codes rms), against 1.4 codes rms for no latency or two. That RTL
  held Kp = 0.875 and Ki = 1/64.
- Loop gain: the change of the edge time per cycle against FINE gives
  G = 0.0429 TDC steps per code per cycle, against the hand value
  T_ref*K_fine/(f0*dt) = 0.0429.

The measured step response stays within 0.59 TDC steps (0.37 rms) of a
linear z-domain loop with these values and one cycle of latency over the
60 cycles after the step. That is the quantisation of the TDC and of FINE.

The hand formulas give alpha = 2*G*Kp = 0.075 and rho = 2*G*Ki = 0.00134,
so a bandwidth near alpha*f_ref/(2*pi) = 1.49 MHz and a damping near
alpha/(2*sqrt(rho)) = 1.03. The closed-loop response of the same z-domain
loop has its -3 dB point at 2.06 MHz with 1.3 dB of peaking. The hand
bandwidth is the proportional crossover, and the -3 dB point of a loop
with damping near 1 lies about 1.4 times above it. Both are inside the
specification's 0.6 to 3.0 MHz and 2 dB. The same z-domain loop gives
1.19 MHz and 2.1 dB at G = 0.023 (slow corner) and 3.8 MHz at G = 0.076
(fast corner) with the gain input left at 64, which is why the gain input
must follow the measured fine step and TDC step.

The fits and the z-domain loop were computed from the runs' per-cycle
samples with numpy outside the project. They are design checks, not
benches, and no row reads them.

Problems met
------------

- ``d_osc`` prints an error message when its control reads zero, which it
  does on the first iteration. The control is therefore the frequency in
  GHz less 1, mapped back in the model's table.
- The logic drives its outputs one ``d_cosim`` delay (100 ps) after time
  zero, and the DCO model runs at BAND 0 and FINE 0 until then. The phase
  set in the deck is therefore not the phase that the loop meets, so the
  benches print the start error read from the TDC.
- SPICE names are not case sensitive, so the models' internal digital nets
  could not be called ``q0`` beside ports ``Q0``.
