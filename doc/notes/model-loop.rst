Loop model
==========

The loop model is a sampled loop at the reference rate in Python (numpy, scipy and numba) in
``model/``. Its blocks are measured at each corner by the ``model`` bench
(``benches/model_bench.py``) from short ngspice runs of the schematic, and the logic takes part in two
forms: the RTL itself in Icarus through cocotb for reset to lock, and its integer twin
``model/logic.py`` for the long runs. Every figure of the model is a model figure, and the jitter
is an estimate.

Equations
---------

We count the DIV edge ``n`` by its lateness ``x[n] = t_DIV - t_REF`` against the reference edge
that started the TDC.

- DCO. ``1/f^2`` is proportional to the tank capacitance, so
  ``1/f^2 = u0 - sum(b_k * B_k) - sum(units on) - sum(f_j * F_j)`` over the six coarse bits, the
  31 thermometer units and the four binary fine bits. The 42 weights come from a least-squares fit
  of measured points, and the 512-entry fine table follows code by code. Temperature scales the
  frequency by a factor interpolated between runs at -40 C, the corner temperature and 125 C.
  The seven segments of the bank are identical, so BAND5..3 add 8 units for each step of their
  value, as binary bits of 8, 16 and 32 units would, and the fit keeps one weight a BAND bit.
- Phase. ``x[n+1] = x[n] + 32/f[n] - T_ref``, with ``f[n]`` set by the FINE that the logic drives
  after edge ``n`` and the BAND that the retiming flops took at edge ``n``. The flops take the
  logic's BAND as it was before the edge, so a band reaches the bank one DIV edge after the logic
  changes it. A hop adds its measured timing shift to ``x``.
- TDC. Tap ``k`` reads 1 from ``thresholds[k]`` until ``T_ref/2 + clears[k]``, because the line
  resets tap by tap after REF falls, and the decoder counts the ones. It reads 0 ones while the
  REF sample reads low, from ``T_ref/2 + ref_fall`` to ``T_ref + ref_rise``. The thresholds, the
  clear times and the REF sample's window are measured, so the TDC step, its transfer curve and
  the reading while the line clears are all in.
- Latency. The word captured at edge ``n`` reaches the filter at edge ``n+1``.
- Filter and lock detection. ``model/logic.py``, the same integers as ``rtl/``:
  ``e = 2*ones - 33``, ``FINE = clamp(round(integ + Kp*e))``, ``integ = clamp(integ + Ki*e)``.

With ``G = 2*T_ref*K_fine/(f_0*dt)`` (half codes of phase per fine code per cycle) the open loop is

``L(z) = G*(Kp + Ki*z^-1/(1 - z^-1)) * z^-2 / (1 - z^-1)``

where one ``z^-1`` is the DCO's own integration and the other the capture latency. The bandwidth
and peaking rows come from ``T = L/(1 + L)`` with G at the lock code and the gain word that the
RTL's gain measurement wrote.

Loop numbers
------------

The loop numbers of the logic (``KP0 = 43``, ``KI0 = 28``, ``Kp = KP0*g/2^12``,
``Ki = KI0*g/2^18``) give ``Kp*G = 0.058`` and ``Ki/Kp = 0.0102`` at unity gain and
G = 0.0857. With one cycle of latency that is a -3 dB bandwidth of 1.47 MHz and 1.0 dB of
peaking, and a gain error of +-20 % gives 1.19 to 1.76 MHz and at most 1.2 dB. The numbers
stand as they are.

Measurements at the corner
--------------------------

.. list-table::
   :header-rows: 1

   * - Deck
     - What it gives
   * - ``replica.sp``
     - replica voltage over VREF at all 16 codes, search leg out and in (DC); the code the search
       keeps
   * - ``tdc.sp``
     - one REF pulse of half a cycle through ``pufloc_tdc``, then one DIV edge: the lateness at
       which each sampler's data edge meets its clock edge (the 32 thresholds), the time after
       REF falls at which each tap's falling edge meets it (the clear times), and the same two
       edges for the REF sample; at the corner temperature and at each other temperature end
   * - ``oscillator.sp`` (bands)
     - the tank, buffers and divider with the coarse bank driven directly, bands 63, 62, 60, 56,
       48, 32 and 0 at FINE 256, clearing one BAND bit at a time
   * - ``oscillator.sp`` (temperatures)
     - the same with the coarse bank driven directly, at the lock band and FINE 256 at -40 C, the
       corner temperature and 125 C
   * - ``oscillator.sp`` (fine)
     - the same with the coarse bank driven directly, at codes 0, 1, 2, 4, 8, every unit boundary
       and 511 in the hop band; at tt, 16 charge kicks of 2 fC spread over the cycle at FINE 256
   * - ``oscillator.sp`` (hop)
     - ``pufloc_osc`` at FINE 256, a hop up and back through the retiming at the boundary of the
       ramp's range that opens the largest coarse bit of BAND
   * - ``noise.sp`` (tt)
     - the tank, with the coarse bank driven directly, held by sources at 8 points of the first
       half cycle, ``.noise`` of the differential current at 4 GHz; the second half repeats them
       with LP and LN swapped

The band run's own level and the hop pair's level are free in the fit, so they add only their
differences. The hop pair outweighs the far bands, because the band run's carries differ from
the steps measured at 4 GHz by about 1 MHz.

A band change is timed against an ideal change at the instant the bank took it, the DIV edge that
retimed it. Lines of edge time against edge count before the change and 7 to 8.5 ns after that
edge are compared at that instant. With the first binary bank the hop from 39 to 40 gave -3.0 ps
at tt and the hop back -18.9 ps, mostly from a spike of about 100 MHz for half a nanosecond as the
bits switched. The segmented bank gives -0.16 and -6.54 ps. The model adds the hop's shift to every hop of
that direction.

Jitter estimate
---------------

The kicks give the impulse sensitivity ``h(phi)`` in seconds of timing per coulomb. The
``.noise`` points give the one-sided density ``S(phi)`` of the differential noise current at the
same tank voltages. The DCO's timing then walks with ``d<dt^2>/dt = <h^2 S>/2`` over the cycle,
which the model adds in four steps a cycle from a seeded generator. The run has both quantisers
(TDC thresholds and integer FINE) and lasts 2^20 cycles. Its output timing is integrated from
10 kHz to 40 MHz. The estimate leaves out flicker noise, the reference's own noise and the
noise of the TDC and divider. The TDC moves only by the DCO's own walk, so its quantisation is
hardly dithered and mostly cancels, and the figure is a lower bound: the TDC step's quantisation
taken as white noise of step²/12 a sample is not in it.

The rows
--------

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is made
   * - ``model.lock_time_us``
     - the RTL in Icarus against the plants, from reset with the resistor search and the band
       search, four start phases of DIV, the latest LOCK
   * - ``model.lock_time_ends_us``
     - the same at each temperature end other than the corner's (-40 and 125 C at tt, -40 C at
       ss, 125 C at ff), with the TDC measured at that temperature
   * - ``model.release_locked``
     - 1 where the loop locks from reset when the first DIV edge after the datapath's release is
       placed 1.9 ns after REF falls and the DCO is made 0.04 % fast at the kept band and FINE 208,
       at the corner and each other temperature end
   * - ``model.bandwidth_mhz``, ``model.peaking_db``
     - closed form above with the measured G and the RTL's gain word
   * - ``model.jitter_ps``
     - time-domain estimate at tt only
   * - ``model.ramp_lol_count``, ``model.ramp_peak_error_ps``, ``model.ramp_band_hops``
     - the RTL locks at -40 C, then the twin runs 4.125 million cycles while the temperature
       rises at 5 C/ms to 125 C; the peak of ``|x - thresholds[16]|`` while LOCK is high

Results
-------

Every figure below is from the model with blocks measured on the schematic (no extracted
layout), made by ``signoff sim signoff/pufloc.toml model --corner C -j 1`` with the segmented
coarse bank and the separate hop run (runs tt_a, ss_a and ff_a). The CPU time is
the user time of the whole command on one core, ngspice, Icarus and numba compilation included,
on a machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - lock_time_us
     - 17.2
     - 16.0
     - 17.7
     - 20
   * - bandwidth_mhz
     - 1.49
     - 1.46
     - 1.46
     - 0.6 to 3.0
   * - peaking_db
     - 1.00
     - 1.02
     - 1.02
     - 2
   * - jitter_ps (estimate)
     - 0.20
     -
     -
     - 1.5
   * - ramp_lol_count
     - 0
     - 0
     - 0
     - 0
   * - ramp_peak_error_ps
     - 13.9
     - 10.8
     - 1.5
     - 25
   * - ramp_band_hops
     - 4
     - 4
     - 4
     - 1 or more
   * - tdc_step_ps
     - 6.72
     - 8.59
     - 4.70
     -
   * - kfine_khz (FINE 256, lock band)
     - 114.2
     - 129.6
     - 92.6
     -
   * - band_step_mhz
     - 15.4
     - 18.1
     - 12.5
     -
   * - drift_ppm_per_k
     - -129
     - -136
     - -99
     -
   * - gain_word
     - 83
     - 91
     - 69
     -
   * - hop_band
     - 39
     - 47
     - 23
     -
   * - hop_delay_up_ps, hop_delay_down_ps
     - -0.16, -6.54
     - 0.34, -8.48
     - -1.07, -5.78
     -
   * - dco_noise_1mhz_dbc (estimate)
     - -118.3
     -
     -
     -
   * - CPU seconds
     - 474
     - 432
     - 538
     - 300

The CPU time is still over the 300 s aim, as the next section explains.

With the binary bank the linear estimates integrated to 0.38 ps (TDC), 0.20 ps (fine step) and
0.09 ps (DCO), 0.44 ps together. The time-domain run sits below the linear estimate of the TDC's
share, which takes the quantisation error as white. In lock the phase hardly leaves the two codes around the lock
tap, so the quantisation is far from white. The run shows a tone near 15 MHz from the fine step
and the TDC together. The binary fine bits read 0.6 to 0.8 of their share for bit 0, likely
because code 0, the first point after start-up, is not quite settled. The fit of the fine run's
points leaves 50 to 300 kHz. The hop shifts depend on how far the creep has gone when the fit
starts: at ss the hop down read -14.3 ps with the fit from 7.5 ns and -7.4 ps from 7 ns.

Run time
--------

Every oscillator run steps at 5 ps, about 50 points a period of 4 GHz, and most of its time goes
into loading the kit's transistor models. We kept the step and did not try a coarser one. The
trapezoidal rule lowers an LC tank's frequency by about (wh)^2/12, 0.13 % at 5 ps and 0.5 % at
10 ps, so a coarser step in one run would move its bands against the others.

The retiming flip-flops are the costly part of pufloc_osc. In a 12 ns probe at tt
(run probe, outside the project) the model loads of one Newton iteration took 3.3 ms in pufloc_osc
against 1.1 ms in the directly driven oscillator, at 3.5 iterations a step in both, and the
netlist took 15 s to expand against 3.6 s.

The fine run used to carry the fine codes, the hop and the kicks through pufloc_osc in one run of
112 ns. The band stays put during the fine codes and the kicks, so they now run on the directly
driven bank (79 ns), like the band, temperature and noise runs. The hop has its own run through
pufloc_osc (up to 48 ns): FINE 256 from the start, the hop up at 15 ns and back at 31.5 ns, each band
held a reference cycle and 8.5 ns. The codes, windows, settling times, kicks and noise points are
as before.

We compared the runs at tt before (model_tt_e) and after (tt_a):

- The 37 fine points agree within 1.3 kHz in the same windows, so the flip-flops' hold of a
  static band does not show.
- The hop shifts agree within 0.002 ps.
- The hop pair's lower band reads 4008.16 MHz against 4008.34 MHz before. The earlier reading
  came 2 ns after FINE returned from 511, and the same run read 4008.16 MHz after its hop down,
  so its hop up gave a band step of 15.23 MHz and its hop down 15.42 MHz. The new run gives 15.41
  MHz both ways. This moves band_step_mhz from 15.23 to 15.41, the gain word from 81 to 83 and the
  bandwidth from 1.45 to 1.49 MHz.
- The kicks now fall at other phases of the cycle, so the 16-point walk estimate reads 0.83 times
  the earlier one (-118.3 against -117.5 dBc at 1 MHz). The jitter estimate moves from 0.205 to
  0.203 ps.

At ss and ff the gain word moves by one, the bandwidth by 1 to 1.5 % and the ramp's peak error
by at most 0.13 ps. Every row keeps its verdict. With the planted pull-up fault of segment 4 the
bench still misses ramp_phase_error at tt, with 130.6 ps against 132.8 ps before
(runs fault_tt and fault_pullup, outside the project).

.. list-table::
   :header-rows: 1

   * - CPU seconds
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - fine
     - 525
     - 108
     - 461
     - 115
     - 500
     - 138
   * - hop
     -
     - 218
     -
     - 209
     -
     - 261
   * - whole bench
     - 682
     - 474
     - 566
     - 432
     - 623
     - 538

The runs shared the machine with other simulations, so a run's CPU time varies by about 20 %
(the band run took 45 to 64 s). The hop run is now the largest part. Of its 48 ns, 15 ns go to
start-up and settling before the hop, 16 ns to the reference cycle kept for each retiming edge and
17 ns to the creep after each switch.

The hop run now ends 0.5 ns after the hold that follows the DIV edge that retimed the hop down.
ngspice pauses once, at the hop down's code change, and takes that edge a DIV period after the
last one. The pause falls on a breakpoint of the code sources, where it leaves the time grid as
it is, so the waveform matches the uninterrupted run point for point (see the note on the hop run
moved by its own stops). Without kicks (ss, ff and every compare run) the fine run ends 0.1 ns
after its last window in place of 2 ns. Every other run is as before.

.. list-table::
   :header-rows: 1

   * - Simulated time (ns)
     - tt
     - ss
     - ff
   * - hop, before
     - 48.0
     - 48.0
     - 48.0
   * - hop, now
     - 42.6
     - 47.8
     - 41.6
   * - fine, before
     - 79.3
     - 63.2
     - 61.8
   * - fine, now
     - 79.3
     - 61.3
     - 59.9

Every figure of the runs at tt, ss and ff (``signoff sim signoff/pufloc.toml model --corner C
-j 1``, runs out_model3_tt, out_model3_ss and out_model3_ff) equals the
whole run of commit ecacbe8 to the last printed digit, the ramp's peak error included. Those runs
exit with status 1 at ss and ff only because the jitter row, which sign-off runs at tt alone, is
not measured there. Their CPU time (cpu_total_s 236, 230 and 294 s, cpu_hop_s 73, 106 and
165 s) came on a machine busier than the whole run's, so it does not show the cut. Side by side
at tt with the bench of commit b00b2cb (runs out_model4_tt and out_model_base_tt, each under
``/usr/bin/time``), the hop run took 117.5 against 136.3 CPU seconds and the whole bench 288
against 308 (-7 %). The compare bench measures the blocks the same way at every corner without
kicks, and the fault fault_circuit_model reruns this bench at every corner, so the cut counts nine
times in a whole sign-off. The other runs are unchanged.

Lock at the temperature ends and from a clearing line
-----------------------------------------------------

The TDC run keeps REF high for half a cycle and then low until every tap has cleared, at the
corner temperature and at each other temperature end. Figures of ``signoff sim
signoff/pufloc.toml model --corner C -j 1`` on commit 03c8cc9, extracted core, the REF sample in:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - last tap clears after REF falls, ns (corner; other ends)
     - 2.69; 2.72 at -40 C, 2.75 at 125 C
     - 3.73; 4.05 at -40 C
     - 2.02; 2.24 at 125 C
   * - REF sample turns to 1 after REF rises, ps
     - 51
     - 43
     - 75
   * - lock_time_us (corner)
     - 17.35
     - 16.26
     - 17.92
   * - lock_time_ends_us
     - 17.51
     - 17.67
     - 18.30
   * - release_lock_us (release 1.9 ns after REF falls)
     - 17.51
     - 17.63
     - 18.31
   * - cpu_total_s
     - 164
     - 118
     - 130

Without the REF sample (commit 7dec57b) the release did not lock within 40 us at 125 C at tt,
where the loop hopped upward band after band, nor at either temperature at ss. It locked at 27 and
-40 C at tt and at both temperatures at ff (design note "Release while the line still clears"). Each TDC run takes 17 to 27 CPU seconds in place of 6, because it now runs 11 ns and
one run more at every other temperature end.

Figures
-------

- ``doc/plots/dco_tuning.png`` (``dco_tuning.py``): the fitted fine curves of the lock band and
  its neighbours, and every band at FINE 256, at each corner.
- ``doc/plots/model_lock_tt.png`` (``model_lock.py``): error, FINE, BAND and LOCK from reset in
  the first start phase at tt.
- ``doc/plots/phase_noise_tt.png`` (``phase_noise.py``): the time-domain run's phase noise and
  the linear estimate of each source (TDC quantisation through ``T``, fine-step rounding and the
  DCO's walk through ``1 - T``).

Each generator takes the run folder of the model bench and is run by hand.
