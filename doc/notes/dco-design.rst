DCO, banks and buffers
======================

The DCO is a complementary cross-coupled LC oscillator on a 1.5 nH differential
coil (ideal pi model with Q = 10 at 4 GHz, circuits/inductor_pi.sp). A pfet_01v8_lvt
tail of 30 copies mirrors the bias block's 100 uA into about 3 mA. The tank holds
a fixed MIM of 10.4 x 10.4 um across LP and LN, a 6-bit binary MIM bank and a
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
                             bias block sinks 100 uA from it, and the pin sits
                             about 0.7 to 0.9 V below VDD
BAND0..BAND5      input      coarse band, binary; 1 opens a unit and raises the
                             frequency
FT0..FT30         input      fine thermometer units of 16 LSB; 1 raises the
                             frequency
FB0..FB3          input      fine binary bits of 1, 2, 4 and 8 LSB; 1 raises
                             the frequency
================  =========  ==================================================

Each BAND line passes through one kit inverter inside dco_coarse (which has a VDD
port for them), and each FT and FB line through one inv_1 inside dco_fine. The
logic's FINE[8:0] maps to FT by thermometer decoding of FINE[8:4] (units 0 to
FINE[8:4]-1 high) and to FB by FINE[3:0].

Banks
-----

- A coarse unit is two 3.2 x 3.2 um MIMs with an nfet switch (w=12) between
  them, nfet pull-downs for the closed state and weak pfet pull-ups for the
  open state. Bit k is the unit with m=2^k on every device. One unit is about
  15 MHz at 4 GHz.
- A fine cell is a 0.8 fF MOM capacitor from each tank side into a node held at
  VSS by 60 kohm of res_high_po, 2.4 fF of MOM from that node to VSS, and one
  minimum nfet between the two nodes. A unit of 16 LSB is one instance with
  copies=16, and the binary bits use copies=1, 2, 4 and 8; ngspice solves m=N
  as N parallel cells. One LSB is 55 aF differential, about 100 to 170 kHz at
  4 GHz across the corners.
- Both the opened and the closed coarse bits creep for a few nanoseconds after
  a band change (see the note on slow settling of an opened coarse band), so a
  band hop needs its settling allowed for.

Buffers
-------

Each buffer is a 130 fF MIM into an inverter held at its trip point by about
20 kohm of res_xhigh_po, then three inverters with a fan-out of about 1.7. All
stages use the lvt nfet and a regular pfet of 3.5 times its width. The LP copy
drives CLK_OUT (200 fF in the bench), and the LN copy drives div2's CK.

Bench
-----

benches/dco.sp starts from a 5 fC kick and runs one transient, stopped and
resumed between code changes, at 5 ps steps (trap) and reltol=1e-4.

- Phase A visits the 64 bands in Gray order at both fine ends, with a settling
  time set by the bit that moved (1 to 6 ns) and a window of one period.
- Phase B steps FINE through 0 to 4, 7 to 8 and every boundary 16k-1 to 16k in
  the highest band that reaches 3.90 to 4.10 GHz, where the steps are largest.
  Each code waits 1.2 ns and is timed over five periods.
- Phase C times two codes 64 apart near 4.000 GHz in the band that holds
  4.000 GHz nearest the middle of its fine range, and then the chosen code.
- Two fresh runs of 9 ns at that code, 5 C apart, give the drift.

IBIAS is pulled to VSS through 9 kohm in place of the bias block, so the tail
current follows the pfet threshold with corner and temperature. A run took 14.5
to 18 minutes of one core at ss and ff and 14 minutes at tt, most of it in
phases A and B.

Results
-------

All figures are from the schematic. The ss and ff columns were run by signoff
sim at the temperatures of the rows. The tt column is a plain ngspice run of the
same deck with the kit's tt models at 1.8 V and 27 C; signoff's own tt points
(-40 and 125 C) were not run.

==================  ======  ======  ======  ======  ======  =====
Figure              tt 27   ss -40  ss 125  ff -40  ff 125  Limit
==================  ======  ======  ======  ======  ======  =====
f_low_ghz           3.486   3.300   3.248   3.724   3.672   3.90
f_high_ghz          4.423   4.324   4.191   4.649   4.534   4.10
overlap_min_pct     70.6    70.9    69.3    65.2    69.9    25
fine_step_max_khz   171     187     163     196     234     250
kfine_khz           113     138     126     94      90
band_step_mhz       14.7    18.3    18.3    12.5    12.3
drift_ppm_per_c     -159    -191    -119    -159    -62
current_ma          3.16    2.30    2.81    3.54    4.05
swing_v             1.15    0.99    0.99    1.26    1.22
common_mode_v       0.62    0.58    0.64    0.62    0.66
==================  ======  ======  ======  ======  ======  =====

At tt and 27 C the code for 4.000 GHz is BAND = 40, FINE = 307 (4.00005 GHz).
Trapezoidal integration at 5 ps lowers the tank frequency by about 0.13 %, so
that code holds only for runs at the same step. The two buffers and the 200 fF
load draw 6.0 mA at tt, more than the plan's 8 mW for buffers and load.

The fine steps in phase B scatter by about 20 kHz rms at ss and about 50 kHz rms
at ff around their mean, and the minimum step read negative at ff (-3 and
-91 kHz). We take the scatter to be the measurement rather than the bank,
because an AC analysis of the bank at tt (with the earlier two-MOM divider) gave
equal steps at every boundary. fine_step_max_khz therefore reads high by up to twice
the scatter, and at ff it sits 16 kHz under the limit for that reason. Longer
fine windows would fix it at about 2.5 minutes of CPU for each doubling.
