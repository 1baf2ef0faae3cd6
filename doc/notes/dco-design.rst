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
10 kohm and 2 pF to VSS. IREF is loaded by 10 kohm of res_high_po and 1 pF in
place of the RAT replica, since the search tunes the replica to 10 kohm and the
DCO sees IREF only through the bias mirror.

Every frequency is a whole number of periods over the time between two rising
zero crossings of the coil current. Each crossing is placed by inverse cubic
interpolation through the four points around it.

- Phase A visits the 64 bands in Gray order at both fine ends, with a settling
  time set by the bit that moved (1 to 6 ns) and a window of one period.
- Phase B steps FINE through 0 to 4, 7 to 8 and every boundary 16k-1 to 16k in
  the highest band that reaches 3.90 to 4.10 GHz, where the steps are largest.
  Each code waits 1.5 ns and is timed over five periods. The step from 15 to 16
  is read four times, and the sample deviation of those readings is printed as
  step_noise_khz.
- Phase C times two codes 64 apart near 4.000 GHz in the band that holds
  4.000 GHz nearest the middle of its fine range, and then the chosen code,
  over 12 periods each.
- Two fresh runs of 9 ns at that code, 5 C apart, give the drift.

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
-j 1``, run dco_tt_c under /work/runs/bank, 1136 CPU seconds for both points).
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
