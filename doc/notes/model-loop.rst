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
- Phase. ``x[n+1] = x[n] + 32/f[n] - T_ref``, with ``f[n]`` set by the FINE that the logic drives
  after edge ``n`` and the BAND that the retiming flops took at edge ``n``. The flops take the
  logic's BAND as it was before the edge, so a band reaches the bank one DIV edge after the logic
  changes it. A hop adds its measured timing shift to ``x``.
- TDC. ``ones = #{k : thresholds[k] < x}`` while REF is high, and 0 in its low half, when the line
  resets. The 32 thresholds are measured, so the TDC step and its transfer curve are both in.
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
     - one REF edge through ``pufloc_tdc``, then one DIV edge: the lateness at which each
       sampler's data edge meets its clock edge (the 32 thresholds)
   * - ``oscillator.sp`` (bands)
     - the tank, buffers and divider with the coarse bank driven directly, bands 63, 62, 60, 56,
       48, 32 and 0 at FINE 256, clearing one BAND bit at a time
   * - ``oscillator.sp`` (temperatures)
     - the same with the coarse bank driven directly, at the lock band and FINE 256 at -40 C, the
       corner temperature and 125 C
   * - ``oscillator.sp`` (fine)
     - ``pufloc_osc`` at codes 0, 1, 2, 4, 8, every unit boundary and 511; then a hop up and back
       through the retiming at the boundary of the ramp's range that opens the largest coarse bit
       of BAND; at tt, 16 charge kicks of 2 fC spread over the cycle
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
noise of the TDC and divider.

The rows
--------

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is made
   * - ``model.lock_time_us``
     - the RTL in Icarus against the plants, from reset with the resistor search and the band
       search, four start phases of DIV, the latest LOCK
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
coarse bank (runs model_tt_e, model_ss_e and model_ff_e under /work/runs/bank). The CPU time is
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
     - 17.1
     - 16.0
     - 17.8
     - 20
   * - bandwidth_mhz
     - 1.45
     - 1.45
     - 1.44
     - 0.6 to 3.0
   * - peaking_db
     - 1.02
     - 1.03
     - 1.03
     - 2
   * - jitter_ps (estimate)
     - 0.21
     -
     -
     - 1.5
   * - ramp_lol_count
     - 0
     - 0
     - 0
     - 0
   * - ramp_peak_error_ps
     - 14.0
     - 10.8
     - 1.4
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
     - 92.5
     -
   * - band_step_mhz
     - 15.2
     - 18.1
     - 12.5
     -
   * - drift_ppm_per_k
     - -129
     - -136
     - -99
     -
   * - gain_word
     - 81
     - 90
     - 68
     -
   * - hop_band
     - 39
     - 47
     - 23
     -
   * - hop_delay_up_ps, hop_delay_down_ps
     - -0.16, -6.54
     - 0.34, -8.48
     - -1.06, -5.78
     -
   * - dco_noise_1mhz_dbc (estimate)
     - -117.6
     -
     -
     -
   * - CPU seconds
     - 680
     - 564
     - 620
     - 300

The CPU time is over the 300 s aim. The fine run takes 460 to 530 s of it, against 237 s at tt
with the binary bank and its retiming. In a pair of hop bench runs made side by side at tt the
segmented bank took 216 s and the binary bank 150 s (cpu_pair under /work/runs/bank).

With the binary bank the linear estimates integrated to 0.38 ps (TDC), 0.20 ps (fine step) and
0.09 ps (DCO), 0.44 ps together. The time-domain run sits below the linear estimate of the TDC's
share, which takes the quantisation error as white. In lock the phase hardly leaves the two codes around the lock
tap, so the quantisation is far from white. The run shows a tone near 15 MHz from the fine step
and the TDC together. The binary fine bits read 0.6 to 0.8 of their share for bit 0, likely
because code 0, the first point after start-up, is not quite settled. The fit of the fine run's
points leaves 50 to 300 kHz. The hop shifts depend on how far the creep has gone when the fit
starts: at ss the hop down read -14.3 ps with the fit from 7.5 ns and -7.4 ps from 7 ns.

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
