Loop and in-lock benches
========================

The closed loop on transistors is shown in two runs, because the whole
transistor deck needs hours for a settling run (see the CPU note). Both are
command benches of ``signoff/pufloc.toml``:

- ``loop`` (``benches/loop.py``) is the settling run. The DCO and the
  dividers are behavioural models fitted at the corner, and the TDC, its
  resistor tuning, the bias and the logic are the design.
- ``inlock`` (``benches/inlock.py``) runs the whole transistor deck for ten
  reference cycles, started in lock.

Each bench measures the blocks it needs at its own corner and time step
before its main run, so no figure is carried from another run or corner.
The decks are in ``benches/loop_decks/`` and the shared code in
``benches/loop_tools.py``.

Presets and fits
----------------

Every run below uses trapezoidal integration with a 5 ps step wherever the
tank runs, the same as the in-lock run.

- Oscillator. Every point is its own 21 ns run of ``pufloc_osc`` with the
  bias, the 200 fF output load, a stand-in for the samplers' clock load and
  the logic held in reset at the codes under test, so the codes are driven
  as in the whole deck from time zero. The frequency is fitted to the
  CLK_OUT edges of the last 8 ns. BAND 32 and 40 at FINE 256 give the band
  step and the band that should hold 4 GHz. FINE 256 and 384 in that band
  give the fine step and a first lock code, and the band is moved if that
  code falls outside 32 to 480. Up to two more runs at the code itself
  correct it until it is within half a code of 4 GHz.
- Resistor search. The bias, ``tdc_rat`` and the logic with ``run_rat=1``
  give the code that ``rat_ctrl`` keeps and the time it takes.
- TDC. ``pufloc_tdc`` with RAT held at that code gives the delay of every
  tap P0 to P31 from the reference source edge. The mean step is the slope
  of a straight line through them, and the delay of P16 is where the word
  turns from 16 to 17 ones.
- Gain. The ``gain`` input of the logic is 64 x (150 kHz / K_fine) x
  (step / 7 ps), so that G*Kp stays at its value for 150 kHz and 7 ps.

The benches print the preset codes (``band_preset``, ``fine_preset``), the
frequency measured at them (``preset_ghz``), the fine step, the TDC step and
the gain.

Settling run
------------

The behavioural DCO takes the fitted band step and fine step (16 of them for
a thermometer unit), and is anchored so that it gives ``preset_ghz`` at the
preset code. The fine cells' settling after a code change is not modelled. The
divider model has the fitted DIV rise time. The reference is a pulse source
with 50 ps edges, 100 ohm and a kit inverter.

- RSTN rises at 2 ns. ``rat_ctrl`` then tunes the interpolator while the
  filter is held.
- Until RATDONE rises the DCO model runs at exactly 32 times the reference,
  so the loop meets the start phase that the deck sets, whatever the length
  of the search. REF is placed so that the DIV edge falls 7 TDC steps after
  P16. The first word after RATDONE reads 1 to 2 steps less than that
  (``start_error``, in half codes), so the loop meets an error of at least
  4.5 steps at every corner. The cause of the difference was not traced.
- The run lasts the search time of the separate search run, plus 0.6 us,
  plus 64.5 reference cycles.
- ``locked`` is 1 when the error stays within 2 half codes (16 or 17 ones)
  for at least the last 64 cycles, up to the end of the run.
  ``settling_us`` runs from RATDONE to the first cycle of that final run.

No tank runs in this deck, so the step is capped at 1 ns only. With the
trtol of 1 that ngspice sets for XSPICE devices, the TDC words of 37 cycles
equalled those of a 5 ps run except one tie, and the run is about three
times faster.

In-lock run
-----------

- The fit's run at the preset codes gives the DIV edges. It holds the
  oscillator and divider with the logic in reset, the same bias, code drivers
  and output load as the whole deck, and the samplers' entry inverter with
  the clock routes as the DIV load. Its 21 ns always hold a DIV edge after
  the 12 ns of start-up.
- REF is placed so that the first DIV edge after 12 ns of start-up is 4 TDC
  steps late.
- The whole deck (``pufloc`` with the logic, ``run_rat=0`` and the searched
  code) then runs 12 ns plus 10.6 reference cycles. RSTN rises at 0.5 ns and
  the synchronisers let the filter act from about the fourth cycle.

The figures are read over the ten cycles from that first DIV edge.

==================  ==============================================================
Figure              Definition
==================  ==============================================================
divide_ratio        CLK_OUT rising edges between successive DIV edges; the count
                    farthest from 32
correction_sign     1 when the first move of FINE away from the preset has the sign
                    of the first error, -1 against it, 0 when FINE never moves
power_mw            mean current of VDD times VDD; the reference driver has its own
                    supply
ref_spur_dbc        larger sideband at 125 MHz from 4 GHz against the carrier,
                    Hann window over the last 64 ns of CLK_OUT
==================  ==============================================================

Results
-------

Schematic runs of the sign-off run of ``.ci/run`` on a clean clone; ``signoff
sim signoff/pufloc.toml BENCH --corner C`` runs the same benches. The figures
of the ``loop`` bench come from the settling run (behavioural DCO and
dividers, the rest transistors), and those of ``inlock`` from the whole
transistor deck.

======================  =======  =======  =======
Figure                  tt       ss       ff
======================  =======  =======  =======
band_preset             39       54       22
fine_preset             294      288      93
fine_step_khz           113.3    127.0    95.1
tdc_step_ps             6.69     8.54     4.69
gain                    81       92       68
loop.start_error        11       9        11
loop.rat_code           7        1        15
loop.calfail            0        0        0
loop.settling_us        0.440    0.456    0.544
loop.locked_cycles      84       82       71
loop.locked             1        1        1
inlock.start_error      7        5        7
inlock.divide_ratio     32       32       32
inlock.correction_sign  1        1        1
inlock.power_mw         19.5     17.1     21.6
inlock.ref_spur_dbc     -74.2    -76.4    -71.1
======================  =======  =======  =======

At every corner the error reaches the two middle codes 17 to 19 cycles after
RATDONE. Between cycles 41 and 68 it undershoots to -3 half codes for about 11
cycles, as the integral path gives back what it gathered during the start
error, and then returns to the middle codes. ``locked`` needs 64 cycles after
that undershoot. With 0.5 us after the search the run left 72 at tt, 67 at ss
and only 58 at ff, so ``lock_corners`` was missed at ff. The run now allows
0.6 us, which leaves 71 at ff. The plan's fourfold gains during acquisition
would shorten the undershoot.
