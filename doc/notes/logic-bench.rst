Logic bench around the model
============================

The logic bench runs ``pufloc_logic`` in Icarus under cocotb, closed around the model's
plants: the DCO, TDC and replica of ``model/plant.py``, driven by the closed-loop driver of
``model/closed_loop.py``. It is the ``logic`` command bench of ``signoff/pufloc.toml``, and
``make logic`` runs it alone. The bench is ``tests/logic/logic_bench.py``, its plants and
corner figures are in ``tests/logic/plants.py``, and ``tests/logic/run_logic_bench.py``
builds the RTL, runs every case and prints the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``logic.failures``
     - failed checks of every case, the reset test included
   * - ``logic.calfail_raised``
     - 1 when the resistor 20 % low raised CAL_FAIL and it stayed high
   * - ``logic.reset_unknown_outputs``
     - output bits found X or Z in the reset test

Every check prints a PASS or FAIL line with its measured value. A failed check is a
figure, so the bench exits non-zero only when it cannot run: Icarus missing, a case that
stops with an error, no result file, or an output port list of ``pufloc_logic`` that
differs from the one the reset test watches.

Plants
------

A die is a DCO whose 1/f^2 falls by equal weights for each band and each fine code, placed
by one point (band, FINE, frequency) with its band and fine steps there. The corners use
the model bench's figures on the schematic from its runs with the binary coarse bank, typed
into ``plants.py``, and they have not been updated for the segmented bank. The lock delay and
the lock codes come from the same runs, and the replica law is given the spread that keeps
the replica code of those runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (27 C)
     - ss (125 C)
     - ff (-40 C)
   * - fine step, kHz
     - 112.9
     - 128.4
     - 94.4
   * - band step, MHz
     - 14.8
     - 17.05
     - 11.37
   * - TDC step, ps
     - 6.72
     - 8.59
     - 4.70
   * - lock delay (threshold 16), ps
     - 332.0
     - 422.3
     - 250.5
   * - drift, ppm/K
     - -130
     - -139
     - -100
   * - hop shift up, down, ps
     - -3.0, -18.8
     - 5.2, -7.4
     - -3.2, -15.1
   * - lock codes (BAND, FINE)
     - 40, 161
     - 55, 163
     - 22, 88
   * - replica code (spread)
     - 7 (0)
     - 0 (+20 %)
     - 15 (-16.5 %)

The driver places a DIV edge 32 DCO periods after the one before, at the band that the
retiming flops took and the FINE driven after the edge. The bench wraps the DCO so that one
period can be stretched, which moves DIV against REF for the forced start and the phase
step.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - What is checked
   * - corner tt, ss, ff
     - LOCK within 20 us of reset; BAND and FINE over the last 256 cycles give 4.000 GHz
       within half a fine step; FINE inside the hop thresholds; the replica's own code and
       no CAL_FAIL; the gain word within 6 % of ``64 * G_nominal / G``; learnt steps within
       4 codes of the plant's band steps; STATUS, BAND_LIVE; no LOL
   * - resistor 20 % low
     - CAL_FAIL when the search ends and after the sequence, RAT and REPLICA at 1111.
       Also -13 % and +17 % (no CAL_FAIL, the replica's code) and +25 % (CAL_FAIL at 0000)
   * - dies with BAND 32 at 3.96 and 4.05 GHz, and 17 dies from 3.60 to 4.40 GHz
     - the search keeps a band below 4.016 GHz at FINE 208 whose next band is above
       4.000 GHz; acquisition ends inside FINE's range; then every check of a corner. The
       sweep takes the steps of tt, ss and ff in turn and moves the DIV start phase
   * - learning near the ends of FINE
     - four dies with BAND 40 8 to 14 MHz above 4.000 GHz at FINE 208 and three with bands of
       170 codes; the learning hop goes away from the nearer end, FINE never reaches 0 or
       511 while learning, and every check of a corner. One die must acquire below 131 and
       one above 256
   * - temperature ramp
     - at tt, a hop up while heating and a hop down while cooling; FINE moves against each
       hop by the learnt step within 12 codes; the peak phase error from 16 cycles before to
       512 after each hop stays below 25 ps; LOCK high and no LOL throughout
   * - tuning rerun in lock
     - after the ramp, in the same lock, with the replica spread moved to -6 %: the rerun
       starts 2^17 REF cycles after tracking began, the replica code walks, the
       interpolator code changes once to the new code, LOCK stays high with no LOL or
       CAL_FAIL, and the sequencer stays in LOCKED
   * - no divider edges
     - the divider stops in lock, and a divider that never starts: HALT with NO_DIV, LOCK
       and CMPEN low, the halt held for 200 cycles, and a restart by RUN that locks again
       within 20 us and clears NO_DIV
   * - reset in every state
     - RSTN asserted between clock edges in each of BIAS to HALT: every output at its reset
       level at once, and the sequence starting again; then a lock with every check of a
       corner
   * - register bus
     - reset values of every address, two patterns written and read back at every
       writable field, read-only and free addresses, RAT setting both codes, the held
       datapath following BAND and FINE in IDLE
   * - forced bring-up
     - BAND, FINE, GAIN, RAT and both steps written, then RUN, FORCE and HOP; the datapath
       starts at the written codes, the sequence goes LOAD, TRACK, LOCKED only, LOCK within
       5 us with DIV placed 20 ps late, no search, and a BAND write in lock waits for a
       restart
   * - phase step in lock
     - a 2 ns step sets LOL and drops LOCK without a hop; LOL stays set after LOCK returns
       and is cleared by writing 1 to it
   * - gain on mismatch curves
     - the gain word of a cold start with each of the tdc bench's eight mismatch transfer
       curves against that of a uniform TDC with the same mean step and lock delay, within
       10 % (design review, finding 14)

Note the following about the cases:

- The ramp runs at 1 K/us to bring the integrator within 8 codes of a hop threshold and at
  0.1 K/us through the hop, against 5 C/ms in the specification, because a hop comes only
  every few milliseconds at that rate. At 0.1 K/us the integrator lags the ramp by an
  estimated 1.4 ps of phase at tt. The fast part is judged for LOCK and LOL only.
- A search window resolves 16 MHz, and the ff bands are 11.4 MHz wide. The search can
  therefore keep a band two above the last band below 4.000 GHz, which leaves the acquired
  code as low as 208 less 16 MHz in fine steps (about 38 at ff). The sweep die at 4.30 GHz
  with ff steps (9 MHz bands near 4.000 GHz) does so and acquires at 87. The loop still
  locks, because the learning hop goes down and tracking hops from the low threshold.
- The search never leaves the acquired code much above FINE 208 plus one band, so the
  high-end learning cases reach about 300 and no higher.
- The hop down carries the binary bank's hop shift of -18.8 ps at tt, which is most of its
  peak phase error.

Reset test
----------

The reset test is the first case of the run, so the flops still hold their unknown
power-up values. It runs twice, with the inputs driven and with them X during reset, and
only the first run starts from power-up, because Icarus cannot return the flops to X.
Both runs start their own REF and DIV clocks, hold RSTN high for three cycles and then
assert it with the clocks running. From that moment every bit of every output port is
sampled after each edge of either clock. RSTN is released four cycles after the closed
loop takes over the clocks, and the run goes on to LOCK and 250 cycles more while the bus
reads every address in turn. ``reg_rdata`` is not judged while ``reg_addr`` itself is X,
because it is a read multiplexer of the address. The driver reads unknown levels as 0 in
every case, so an unknown output fails the checks that read it and the run goes on.

Faults
------

The sign-off fault ``fault_logic`` (``tests/faults/logic_lost_reset.patch``) drops the
reset of CAL_FAIL in ``rat_ctrl``. In a planted copy the reset test found ``cal_fail`` and
``reg_rdata[2]`` unknown, so ``logic.reset_unknown_outputs`` read 2 and the row
``logic_reset`` failed.

The hop checks were tried by hand with the signs of the pre-correction swapped in
``band_ctrl`` (a hop up adding STEP_UP to FINE). That copy gave 12 failed checks: FINE
reached 0 while learning in five learning cases, both ramp hops moved FINE the wrong way
with 299 and 324 ps of phase error and LOL, the rerun case found LOL still set, and one
sweep die missed 4.000 GHz. That copy was run on the earlier gain measurement, and it is
not a sign-off fault.

Results
-------

Run of ``signoff sim signoff/pufloc.toml logic`` on the RTL and plants of this step, CPU
seconds of the simulator process for each case. Every figure is from the RTL against the
model's plants.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
     - CPU, s
   * - corner tt, ss, ff
     - pass (LOCK 16.41, 17.04 and 17.28 us after reset)
     - 1.0 each
   * - resistor 20 % low and the range ends
     - pass
     - 1.1
   * - dies at 3.96 and 4.05 GHz
     - pass
     - 1.7
   * - sweep of 17 dies
     - pass (LOCK 16.01 to 18.03 us)
     - 15.0
   * - learning near the ends
     - pass (acquired at 101 to 298)
     - 7.3
   * - ramp and rerun
     - pass (4.4 and 20.5 ps at the hops)
     - 50.8
   * - no divider edges
     - pass
     - 2.6
   * - reset in every state
     - pass
     - 5.7
   * - register bus, forced bring-up, phase step
     - pass
     - 0.4
   * - reset test
     - pass (0 unknown bits)
     - 3.2
   * - gain on mismatch curves
     - pass, 8 of 8
     - 11.0
   * - whole bench, build and start-up included
     - ``logic.failures = 0``
     - 109

The thresholds of each curve are read from its code-density sweep (1.25 ps a step). The gain
ramps turn at thresholds 4 and 27, so the gain word follows the span of those 23 codes
against 23 mean steps.

.. list-table::
   :header-rows: 1

   * - Sample
     - Span of codes 4 to 27 over 23 mean steps
     - Gain word
     - Uniform TDC
     - Ratio
   * - 1
     - 0.987
     - 81
     - 81
     - 1.00
   * - 2
     - 0.973
     - 81
     - 83
     - 0.98
   * - 3
     - 0.972
     - 79
     - 83
     - 0.95
   * - 4
     - 0.973
     - 79
     - 81
     - 0.98
   * - 5
     - 0.987
     - 81
     - 81
     - 1.00
   * - 6
     - 0.962
     - 81
     - 83
     - 0.98
   * - 7
     - 0.956
     - 79
     - 81
     - 0.98
   * - 8
     - 0.962
     - 77
     - 81
     - 0.95

Before this step the ramps ran between thresholds 3 and 15, and sample 7 read 93 against
82 (+13 %), a listed miss of the row ``logic_bench``. The design note on the gain
measurement span gives the cause and the change. The uniform words differ by up to two
between samples, since each uniform TDC takes the mean step and lock delay of its curve
and the count is quantised to a cycle a ramp.
