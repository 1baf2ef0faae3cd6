DCO, banks and buffers
======================

The DCO is a complementary cross-coupled LC oscillator on a 1.5 nH differential
coil (ideal pi model with Q = 10 at 4 GHz, circuits/inductor_pi.sp). A pfet_01v8_lvt
tail of 30 copies mirrors the bias block's 100 uA into about 3 mA. The tank holds
a fixed MIM of 10.4 x 10.4 um across LP and LN, a 64-band MIM bank and a
511-code fine bank. One buffer sits on each tank side so that the tank is loaded
symmetrically.

Ports
-----

================  =========  ==================================================
Port              Direction  Function
================  =========  ==================================================
LP, LN            analog     tank, to the coil and both buffers
VDD, VSS          supply     1.8 V +-5 %
IBIAS             analog     diode-connected pfet_01v8_lvt (w=16, l=0.5); the
                             bias block sinks 95 to 108 uA from it, and the pin
                             sits 0.57 to 0.89 V below VDD
BAND0..BAND2      input      coarse band bits 0 to 2, binary; 1 opens their
                             units and raises the frequency
SEG0..SEG6        input      coarse segments of 8 units for BAND5..3; SEGk is
                             high while BAND5..3 exceeds k and raises the
                             frequency
FT0..FT30         input      fine thermometer units of 16 LSB; 1 raises the
                             frequency
FB0..FB3          input      fine binary bits of 1, 2, 4 and 8 LSB; 1 raises
                             the frequency
================  =========  ==================================================

Each BAND and SEG line passes through one kit inverter inside dco_coarse (which
has a VDD port for them), and each FT and FB line through one inv_1 inside dco_fine. The
logic's FINE[8:0] maps to FT by thermometer decoding of FINE[8:4] (units 0 to
FINE[8:4]-1 high) and to FB by FINE[3:0].

Banks
-----

- A coarse unit is two 3.2 x 3.2 um MIMs with an nfet switch (w=12) between
  them, nfet pull-downs for the closed state and, for the open state, 15 kohm of
  res_high_po to VDD behind a pfet switch. Bit k is the unit with m=2^k on every
  device for k = 0 to 2, and each segment is the unit with m=8, driven by a kit
  inverter with a finger for each unit. One unit is about 15 MHz at 4 GHz.
- A fine cell is a 0.8 fF MOM capacitor from each tank side into a node held at
  VSS by 60 kohm of res_high_po, 2.4 fF of MOM from that node to VSS, and one
  minimum nfet between the two nodes. A unit of 16 LSB is one instance with
  copies=16, and the binary bits use copies=1, 2, 4 and 8; ngspice solves m=N
  as N parallel cells. One LSB is 55 aF differential, about 100 to 170 kHz at
  4 GHz across the corners.
- In pufloc_osc the BAND lines pass through kit flip-flops clocked by the local
  DIV (band_retime), so a band change reaches the bank one DIV cycle after the
  logic makes it, with every line of the step together. Kit gates ahead of
  the flip-flops decode BAND5..3 into the segments. A band step settles to one fine step
  within 5.2 ns at tt, ss and ff (see the note on the band hop).

Buffers
-------

Each buffer is a 130 fF MIM into an inverter held at its trip point by about
20 kohm of res_xhigh_po, then three inverters with a fan-out of about 1.7. All
stages use the lvt nfet and a regular pfet of 3.5 times its width. The LP copy
drives CLK_OUT (200 fF in the bench), and the LN copy drives div2's CK.

Bench
-----

benches/dco.sp starts from a 5 fC kick and runs one transient, stopped and
resumed between code changes, at 5 ps steps (trap), reltol=1e-4 and trtol=50.
The relaxed trtol keeps every step at 5 ps, because steps cut at the buffer
edges made the tank period scatter (see the note on the fine-step scatter).

The DCO takes its bias from the bias block on its own supply, with REXT of
10 kohm and 2 pF to VSS. IREF is loaded by 2.54 kohm of res_high_po and 0.25 pF
in place of the RAT replica, since the search tunes the replica stack to
2.54 kohm and the DCO sees IREF only through the bias mirror.

Every frequency is a whole number of periods over the time between two rising
zero crossings of the coil current. Each crossing is placed by inverse cubic
interpolation through the four points around it. After a code's settling time
the run stops once, takes the last two rising crossings to predict those to
come, and resumes to 20 ps past the last crossing that the window needs, so no
window runs longer than its periods.

- Phase A visits the 64 bands in Gray order at both fine ends, with a settling
  time set by the bit that moved (1 to 6 ns), and times one period.
- Phase B steps FINE through 0 to 4, 7 to 8 and every boundary 16k-1 to 16k in
  the highest band that reaches 3.90 to 4.10 GHz, where the steps are largest.
  The band change ahead of it waits 16 ns. Each code waits 1.5 ns and is timed
  over three periods. The step from 15 to 16 is read four times, and the sample
  deviation of those readings is printed as step_noise_khz.
- Phase C times two codes 64 apart near 4.000 GHz in the band that holds
  4.000 GHz nearest the middle of its fine range, and then the chosen code,
  over 12 periods each. The currents and levels are averaged over the last
  12 periods.

The bench no longer measures the drift. The model bench measures it in the lock
band from -40 to 125 C (drift_ppm_per_k), and no row reads the DCO bench's own.

Bias start-up
-------------

The bias block has no start-up circuit. We ramped VDD from 0 V in 10 ns and in
1 us in scratch runs of the bias block with REXT, the replica load and the DCO's
mirror diode, at tt, ss and ff and at -40, 27 and 125 C. In every case IBIAS
reached 90 % of its final value before the end of the ramp. The final values
match the bench's bias_ua to within 0.1 uA.

=======  =====  ========  ==================
Corner   Temp   IBIAS     IBIAS pin
=======  =====  ========  ==================
tt       -40    101.0 uA  0.98 V
tt       27     101.4 uA  1.06 V
tt       125    102.0 uA  1.17 V
ss       -40    94.4 uA   0.82 V
ss       125    95.7 uA   1.01 V
ff       -40    107.7 uA  1.14 V
ff       125    108.3 uA  1.32 V
=======  =====  ========  ==================

Results
-------

All figures are from the schematic, run by signoff sim with the bench as it
stands. The -40 and 125 C columns come from
``signoff sim signoff/pufloc.toml dco --corner C -j 2`` for C = tt, ss and ff,
and the 27 C column from ``signoff sim signoff/pufloc.toml dco --corner tt --at
temp=27``. The time is the wall time of one point, single-threaded on a machine
shared with other runs.

==================  ======  ======  ======  ======  ======  ======  ======  =====
Figure              tt -40  tt 27   tt 125  ss -40  ss 125  ff -40  ff 125  Limit
==================  ======  ======  ======  ======  ======  ======  ======  =====
f_low_ghz           3.524   3.496   3.466   3.299   3.246   3.745   3.692   3.90
f_high_ghz          4.502   4.443   4.379   4.318   4.203   4.686   4.570   4.10
overlap_min_pct     69.0    68.5    69.4    71.0    69.1    64.4    68.2    25
fine_step_max_khz   129.8   128.3   128.7   152.1   136.7   107.9   102.9   250
fine_step_min_khz   118.9   119.6   118.0   145.5   133.9   94.4    95.4
step_noise_khz      2.6     0.9     1.4     0.8     0.2     4.3     1.7
kfine_khz           114.7   113.4   111.0   137.5   127.1   93.0    90.1
band_step_mhz       14.9    14.9    14.8    18.2    17.9    12.2    12.3
band_top            44      47      51      56      61      30      36
band_4g             37      39      43      49      54      21      26
fine_4g             196     297     186     265     289     237     317
drift_ppm_per_c     -165    -142    -97     -165    -108    -139    -75
current_ma          2.76    2.86    2.97    2.36    2.57    3.14    3.36
bias_ua             101.0   101.4   102.0   94.4    95.7    107.7   108.3
buffer_current_ma   5.82    6.01    6.31    5.07    5.45    6.33    7.13
swing_v             1.10    1.08    1.01    1.01    0.93    1.18    1.08
common_mode_v       0.59    0.60    0.62    0.59    0.62    0.59    0.61
clock_swing_v       1.93    1.91    1.88    1.81    1.72    2.01    1.98
time (min)          12.2    14.4    11.5    15.2    14.4    13.0    12.0
==================  ======  ======  ======  ======  ======  ======  ======  =====

At tt and 27 C the code for 4.000 GHz is BAND = 39, FINE = 297 (3.99996 GHz).
It holds only for runs at 5 ps steps with trtol=50, because trapezoidal
integration at 5 ps lowers the tank frequency by about 0.13 % and the step
control moves that by a further 0.01 %. The two buffers and the 200 fF load draw
6.0 mA at tt, more than the 8 mW budgeted for buffers and load.

The largest fine step is 152 kHz (ss, -40 C), and the steps at each point lie
within 3 to 14 kHz of each other, against noise floors of 0.2 to 4.3 kHz. The
previous bench read 163 to 234 kHz for the same row, with a scatter of 20 to
50 kHz. With the bias block the DCO current is within 0.1 mA of the earlier
9 kohm stand-in at ss and -40 C and up to 0.7 mA lower at ff and 125 C, because
the stand-in's current rose with the supply and the temperature.

The first table predates the segmented bank. We reran tt at both
temperature ends with it (``signoff sim signoff/pufloc.toml dco --corner tt
-j 1``, run dco_tt_c, 1136 CPU seconds for both points).
Every row holds. The ss and ff corners were not rerun.

==================  ======  ======  =====
Figure              tt -40  tt 125  Limit
==================  ======  ======  =====
f_low_ghz           3.524   3.466   3.90
f_high_ghz          4.532   4.408   4.10
overlap_min_pct     70.5    70.8    25
fine_step_max_khz   132.7   125.1   250
fine_step_min_khz   122.3   117.0
kfine_khz           114.5   110.9
band_step_mhz       15.3    15.0
band_4g             36      42
fine_4g             228     192
drift_ppm_per_c     -161    -96
current_ma          2.75    2.96
swing_v             1.09    1.00
==================  ======  ======  =====

Bench cost
----------

The bench was cut for the CPU time of the whole sign-off, in which its six runs start first. The
method is in the Bench section above. Against the bench of the whole run of commit ecacbe8 it
differs in three ways:

- Each window ends 20 ps after the last crossing it needs, in place of a fixed 2.3 periods
  (phase A), 6.3 periods (phase B) or 3.5 ns (phases C and D).
- Phase B times three periods a code in place of five, and its first code waits 16 ns in place
  of 20 ns.
- The two 9 ns drift runs are gone.

The other waits are left as they were, because they hold the figures (see the
note on shorter settling in the DCO bench). The transient falls from 471 to 481 ns (and 18 ns of
drift runs) to 403 to 413 ns.

We timed single points with ``/usr/bin/time signoff sim signoff/pufloc.toml dco --corner C --at
temp=T -j 1`` (user and system time, runs out_b_tt-40, out_b_tt125 and so on). At tt and ff, -40 C, the earlier bench ran beside the new one from a clone of
commit b00b2cb (out_base_tt-40 and out_base_ff-40 beside out_b_tt-40 and out_b2_ff-40). The other
points ran beside other simulations, and their CPU time varies by 20 % or more with the load: at
ff and -40 C the new bench took 317 s in one run (out_b_ff-40) and 340 s in the other.

======  ====  ============  ======================
Corner  Temp  CPU seconds   Earlier bench, beside
======  ====  ============  ======================
tt      -40   265           314
tt      125   254
ss      -40   282
ss      125   295
ff      -40   340 (317)     450
ff      125   362
======  ====  ============  ======================

Side by side a run costs 84 % of the earlier one at tt and 76 % at ff. The CPU time falls less
than the simulated time. A 20 ns start-up of the same deck without code changes (scratch/one.sp
there) took about 0.5 CPU seconds a nanosecond, and the whole bench 0.65, so the steps after the
code changes, which the cut keeps, cost more than the steady cycles that it removes.

The figures of the shortened bench against the whole run of commit ecacbe8, both on the
schematic:

==================  =================  =================  =================  =================  =================  =================
Figure              tt -40             tt 125             ss -40             ss 125             ff -40             ff 125
==================  =================  =================  =================  =================  =================  =================
f_low_ghz           3.524 (3.524)      3.466 (3.466)      3.299 (3.299)      3.246 (3.246)      3.746 (3.746)      3.693 (3.693)
f_high_ghz          4.5311 (4.5324)    4.4080 (4.4083)    4.3435 (4.3435)    4.2280 (4.2281)    4.7184 (4.7189)    4.6028 (4.6035)
overlap_min_pct     71.7 (70.5)        70.7 (70.8)        72.8 (72.1)        67.8 (69.3)        67.9 (67.6)        69.4 (69.1)
band_step_mhz       15.30 (15.31)      15.04 (15.02)      18.37 (18.38)      18.32 (18.35)      12.65 (12.63)      12.52 (12.52)
band_top            44 (44)            49 (49)            55 (55)            60 (60)            29 (29)            35 (35)
fine_step_max_khz   131.2 (132.7)      124.7 (125.1)      153.9 (154.8)      140.4 (141.2)      108.9 (107.8)      102.7 (103.1)
fine_step_min_khz   114.0 (122.3)      114.5 (117.0)      146.1 (146.3)      134.8 (136.1)      86.4 (92.7)        92.7 (96.0)
step_noise_khz      2.4 (1.2)          1.4 (0.7)          1.0 (0.8)          1.6 (0.6)          1.3 (4.5)          1.5 (1.1)
kfine_khz           114.5 (114.5)      110.9 (110.9)      138.0 (138.0)      127.7 (127.7)      93.0 (92.9)        90.1 (90.0)
band_4g, fine_4g    36, 228 (same)     42, 192 (same)     48, 301 (same)     53, 296 (same)     20, 291 (same)     26, 212 (same)
current_ma          2.752 (2.752)      2.959 (2.958)      2.367 (2.368)      2.568 (2.567)      3.115 (3.112)      3.342 (3.341)
==================  =================  =================  =================  =================  =================  =================

Every row keeps its verdict. The largest fine step moves by 0.4 to 1.5 kHz, and the codes for
4.000 GHz stay as they were. The smallest step moves by up to 8 kHz and the noise floor by up to
3 kHz, because three periods scatter more than five and each code change now falls at another
phase of the tank. For the same reason the band readings move by up to 1.3 MHz and the least
overlap by up to 1.5 points.
