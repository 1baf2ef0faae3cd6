Loop, in-lock and compare benches
=================================

The closed loop on transistors is shown in two runs, because the whole transistor deck needs
hours for a settling run (design note "CPU cost of the transistor loop"), and the model is held to
the transistors by a third bench. All three are command benches of ``signoff/pufloc.toml``:

- ``loop`` (``benches/loop.py``) is the settling run. The DCO and the dividers are behavioural
  models fitted at the corner, and the TDC, its resistor tuning, the bias and the logic are the
  design.
- ``inlock`` (``benches/inlock.py``) runs the whole transistor deck for ten reference cycles,
  started in lock with a preset phase error, and at tt a second run in lock for the reference
  spur.
- ``compare`` (``benches/compare.py``) measures the blocks for the model as the ``model`` bench
  does, then gives the whole transistor deck, started in lock, a reference phase step and holds
  its response to the model's over the same 30 cycles.

Each bench measures the blocks it needs at its own corner and time step before its main run, so
no figure is carried from another run or corner. The decks are in ``benches/loop_decks/`` and the
shared code is in ``benches/loop_tools.py``.

Start-up
--------

The logic runs in forced mode (``mode=1`` of ``logic_cosim``). Its bus master writes BAND, FINE,
GAIN and RAT and then CONTROL = RUN | FORCE through the register bus, and the wrapper shows the
presets on the code pins from time zero until the filter's first update.

- RSTN stays low until 0.5 ns after the first DIV edge, because the Verilated logic applies its
  reset only on a clock edge (design note "Reset of the Verilated logic").
- REF starts with a burst of edges every 0.5 ns, from 0.6 ns to 16 edges after RSTN rises. The
  writes take the third to eighth of those edges and the sequencer's LOAD state runs to the
  thirteenth, so all of it happens during the tank's start-up instead of 13 reference cycles.
  The 125 MHz REF follows from 1 ns after the burst, placed as each run needs.
- The DIV domain leaves reset on its third edge and the release of the datapath takes two more,
  so the filter's first update comes on the sixth DIV edge, from the sample of the fifth (the
  first tracked sample). The runs check this on the logic's ``released`` probe and check that
  FINE holds the preset until then.
- IREF starts at the level that the replica settles to at its preset code (design note "Replica
  start and the DCO's bias").

Presets and fits
----------------

Every run where the tank runs uses trapezoidal integration with a 5 ps step.

- Resistor search. The bias, ``tdc_rat`` with its clock gate and the logic in its own sequence
  (``mode=0``) give the code that the search keeps and CALFAIL. The sequencer's bias count runs
  on a 2 ns REF. The compare bench uses the code at which the model's TDC was measured instead.
- Replica level. An operating point of the bias and the replica at that code gives IREF.
- Oscillator. Every point is its own run of ``pufloc_osc`` with the bias, the replica, the
  200 fF output load, a stand-in for the samplers' clock load and the logic held in reset showing
  the codes under test, so the codes reach the banks as in the whole deck. A run at a code that
  the bench keeps is 24 ns long, and its frequency is fitted to the CLK_OUT edges of the last
  8 ns. BAND 32 and 40 at FINE 256 give the band step from runs of 14 ns, FINE 256 and 384 give
  the fine step and a first lock code from runs of 20 ns, and up to two more runs at the code
  itself bring it within half a code of 4 GHz. The short runs are fitted over their last 4 ns.
  The loop bench stops at the line, because its DCO is a model anchored on the line (see below),
  so its two line runs take the full 24 ns. The compare bench takes its first code and the fine
  step from the model's DCO instead of the four survey runs, and checks and corrects the code
  with a run of 20 ns at the model's code and the full runs at the code itself.
- TDC. ``pufloc_tdc`` with RAT and REPLICA at the code and the logic held in reset gives the
  delay of every tap P0 to P31 from the reference source edge, the mean step (slope of a line
  through them) and the delay from the source edge to the REF pin.
- Lock point. Readings of single REF and DIV pairs on the same deck give the DIV-to-REF
  interval, pin to pin, at which sampler 16 turns from 0 to 1 (design note "Lock point of the
  samplers"). Each reading is its own run from the operating point. DIV replays the divider's own
  edge from the oscillator run at the preset code. Three coarse readings give the point from
  the words, and a grid of six fine points across 1.5 steps is read by bisection. The loop bench
  uses the coarse readings alone, which give the point to about half a step, because its start
  error of seven steps needs no more.
- Gain. The ``gain`` preset is 64 x (150 kHz / K_fine) x (step / 7 ps), so that Kp*G stays at its
  value for 150 kHz and 7 ps.

Settling run
------------

The behavioural DCO takes the fitted band step and fine step (16 of them for a thermometer
unit) and is anchored on the line through FINE 256 and 384 of the preset band, so its preset
code is the one nearest 4 GHz on that line. It runs at
exactly 32 times the reference until 2 ns before the first tracked sample, so the loop meets the
start phase that the bench places: DIV 7 TDC steps after the lock point. The resistor code comes
from the bench's own search run and is written through the register block.

The run stops once the logic's LOCK has been high for 16 reference cycles, or at 2.5 us.

=================  ============================================================================
Figure             Definition
=================  ============================================================================
start_error        error of the first tracked sample, half codes
settling_us        from the first tracked sample to the first of the final run of words within
                   2 half codes
lock_us            from the first tracked sample to the rise of LOCK
held_cycles        reference cycles that LOCK was high at the end of the run
locked             1 when LOCK is high at the end and has been for 16 cycles, every word of those
                   cycles is within 2 half codes, LOL is low and the resistor search raised no
                   CALFAIL
=================  ============================================================================

A failed resistor search leaves the TDC untuned and is judged by no row of its own, so the loop
bench never reports lock after one.

In-lock run
-----------

The oscillator run at the preset codes has the oscillator, divider and replica with the logic in
reset. Its DIV edges are those of the whole deck until the filter's first update, which places REF.
Carried on at its settled DIV period, which holds to 0.1 ps from 12 ns on at tt, they are the open
loop against which the closed loop's correction is measured.

At ss and ff the first tracked sample is 4 TDC steps late, and the whole deck (``pufloc`` with the
logic) runs to 0.6 cycles past the tenth DIV edge after it. At tt, where the spur is judged, the
same run first holds the loop in lock for the spur and then gives it the phase error as a REF step:

- REF is placed half a step early, so that the words read 16 and 17 ones from the first tracked
  sample on. The whole deck reads about a step later than the lock point of the readings, and a
  placement half a step late read 18 ones for four cycles.
- The spur window spans 40 ns, five reference cycles, the shortest that keeps the sidebands five
  bins from a carrier that fills whole bins. It opens 1 ns before the filter's first update and
  closes 1 ns before the sixth DIV edge after the first tracked sample, ahead of the stepped REF
  edge. The bench fails if any word in it is outside 2 half codes.
- The REF edge of that sixth DIV edge and every later one come 4.5 steps earlier, so that DIV is
  4 steps late there. The ten cycles of the figures start on that edge and the run ends 0.6
  cycles past the tenth DIV edge after it.

=================  ============================================================================
Figure             Definition
=================  ============================================================================
divide_ratio       CLK_OUT rising edges between successive DIV edges over the ten cycles; the
                   count farthest from 32
correction_sign    1 when FINE's first move from its code at the first of the ten cycles has the
                   sign of DIV's lateness there, measured on the waveforms against the lock point,
                   and DIV moves at least 1 ps earlier (for a late start) than the open loop over
                   the ten cycles; -1 when either fails; 0 when FINE never moves
lateness_ps        that lateness
pull_ps            the closed loop's move against the open loop over the ten cycles
power_mw           mean current of VDD times VDD over the ten cycles; the reference driver has
                   its own supply
ref_spur_dbc       larger sideband at 125 MHz from 4 GHz against the carrier, Hann window over
                   the spur window, tt only
=================  ============================================================================

The sign is judged against the placed lateness and the waveforms, not against the word that the
TDC reads. An inverted sampler output would read a late DIV as early, and a figure that compared
FINE's first move with that word would still pass while the loop ran away.

Compare run
-----------

The model's parameters come from ``measure_blocks`` of ``benches/model_bench.py``, in a folder of
their own. The preset is the code nearest 4 GHz in the band of the model's DCO whose 4 GHz code lies
nearest mid-range, checked and corrected on runs of the whole deck's oscillator. The transistor run starts in lock: the first tracked sample meets the lock point and FINE
holds the preset. From the REF edge of that sample on, REF comes 8 TDC steps later, and the run
ends 0.6 cycles past the 30th DIV edge from there.

The response on transistors is the DIV-to-REF interval, measured on the waveforms at each of the
30 edges, less the interval on the edge before the step. The model's is ``predict_step`` at the
same codes and gain word, less its interval on the edge before its step. ``step_error_pct`` is the
largest difference of the two over the 30 cycles, as a share of the step. The TDC word is not
used, since its half-step quantisation alone would take half of the 20 % limit.

The transistor loop starts with FINE on an integer code, up to half a code from 4 GHz, while the
model's loop has settled for 512 cycles first. Half a code gives a phase error of about 2 ps
before the integrator takes it up, about 4 % of the step at tt.

Results
-------

Schematic runs of ``signoff sim signoff/pufloc.toml BENCH --corner C -j 1`` with the segmented
coarse bank. The figures of ``loop`` come from the settling run (behavioural DCO and dividers, the
rest transistors), those of ``inlock`` and ``compare`` from the whole transistor deck.

=======================  =====  ==========  =======
Figure                   tt     ss          ff
=======================  =====  ==========  =======
inlock.band_preset       38     53          not run
inlock.fine_preset       316    296         not run
inlock.tdc_step_ps       6.70   8.54        not run
inlock.lock_interval_ps  366.5  479.7       not run
inlock.gain              81     92          not run
inlock.start_error       9      9           not run
inlock.lateness_ps       25.8   33.4        not run
inlock.pull_ps           -13.7  -19.0       not run
inlock.divide_ratio      32     32          not run
inlock.correction_sign   1      1           not run
inlock.power_mw          19.5   17.1        not run
inlock.ref_spur_dbc      -78.0  not judged  not run
loop.fine_preset         315    296         145
loop.start_error         13     11          13  
loop.settling_us         0.200  0.584       0.208
loop.lock_us             0.728  1.112       0.736
loop.locked              1      1           1   
compare.step_error_pct   6.37   failed      not run
=======================  =====  ==========  =======

In the in-lock run at tt the words of the spur window all read 16 ones. The first tracked sample
read 17 with DIV 3.8 ps ahead of the lock point of the sweeps, which is the offset of about a step
between the whole deck and the sweeps that the half-step early placement allows for. The sweeps
have since become single readings with the same lock point (design note "CPU cost of the
transistor loop").

The compare bench failed at ss in the model measurement, before any transistor run of its own.
The fine run of the model bench in that run timed three DCO periods in each window sized for
4 GHz, and at ss the band of the hop runs at 3.86 to 3.88 GHz from FINE 0 to 144. The window of
FINE 96 held two rising edges, so no frequency came out. The model bench has since sized its
windows by the period of the hop band (design note "Band readings behind the retiming
flip-flops"), and this note holds no compare run at ss with it.
