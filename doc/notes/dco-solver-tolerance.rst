Fine steps hidden by the solver tolerance
=========================================

With ngspice's default reltol of 1e-3, plain transients at tt that stepped the
fine code between 15 and 16 at band 32 read steps of -110 kHz with the first
fine cell and about +5 kHz with the second, while an AC analysis of the bank
gave equal steps of 57 aF, about 100 kHz at that band.

At reltol=1e-3 the tank frequency moved by about 430 kHz against a run at 1e-4,
and part of that error changed with the state of the circuit, so it did not
cancel between two codes. Runs at 1e-4 and 1e-5 gave the same pattern of steps
to within the 10 kHz that their 1 ns windows repeat to, and the 1e-5 run took
2.5 times the CPU.

A second effect looked like solver noise. The first bench measured each fine
code 0.6 ns after the change, and its steps scattered from 104 to 261 kHz around
a mean of 153 kHz. The tank amplitude settles in about 2Q/omega (0.8 ns), and a
code change kicks it, so the first nanosecond after a change reads up to a few
hundred kilohertz off. The bench now runs at reltol=1e-4 and waits 1.5 ns before
each fine window.
