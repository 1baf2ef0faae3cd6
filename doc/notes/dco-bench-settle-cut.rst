Shorter settling in the DCO bench
=================================

After each of its 203 code changes the DCO bench waits before it times the tank: 1 to 6 ns
after a band change and 0.3 ns after a fine change in phase A, 1.5 ns after each fine code in
phase B, and 8, 20, 12 and 1 ns before the first code of phases A to D. Those waits add up to
271 ns of the 475 ns transient, so no cut of the windows alone can halve the bench.

We reread two runs of the old bench that wrote out the coil current (tt at -40 C and ss at
125 C, runs out_probe_tt and out_probe_ss) at shorter waits, taking the
same crossings as the bench would:

============================================  ===============  ===============
Change                                        tt, -40 C        ss, 125 C
============================================  ===============  ===============
phase A waits x 0.75: band reading            up to 2.3 MHz    up to 1.7 MHz
phase A waits x 0.75: overlap_min_pct         -1.7             +0.7
phase A waits x 0.5: band reading             up to 9.7 MHz    up to 5.2 MHz
phase A waits x 0.5: overlap_min_pct          -5.5             -0.4
phase B 1.0 ns, 5 periods: largest step       +5.4 kHz         +2.6 kHz
phase B 1.0 ns, 3 periods: largest step       +9.7 kHz         +4.5 kHz
phase B 1.5 ns, 3 periods: largest step       +0.8 kHz         +0.3 kHz
first phase B code after 16 ns: worst step    0.2 kHz          1.4 kHz
first phase B code after 12 ns: worst step    1.1 kHz          6.9 kHz
============================================  ===============  ===============

Whole runs at tt with three quarters of the phase A waits and 1.25 ns in phase B (out_c_tt-40
and out_c_tt125) took 243 and 221 CPU seconds, against 265 and 254 with the full waits. At
-40 C band_top fell from 44 to 43, because band 44 starts within a few megahertz of 4.10 GHz, so
phase B ran in another band, and step_noise_khz rose from 2.4 to 6.0 kHz. We kept the full
waits, apart from 16 ns in place of 20 ns ahead of phase B.
