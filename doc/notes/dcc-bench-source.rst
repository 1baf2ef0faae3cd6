DCC bench source
================

The first source for the dcc bench changed only the high time of a trapezoid
with 50 ps edges, from 45 to 52.5 %. The output buffer is AC-coupled and its
first stage sits at its own trip point, so it slices the input at its mean,
not at mid-supply, and a change of high time hardly reaches its output. A
52.5 % source gave 50.7 % at the buffer (tt), and no high time between 36 and
64 % gave less than 49 % (a plain ngspice sweep of the buffer and skew stage at
tt and ss).

An error that survives slicing at the mean needs an asymmetric shape. The
source is now a 100 ps ramp, a 55 ps top and a 20 ps fall, and the same shape
turned over for the other sign. In the dcc runs with mismatch the load starts
at 45.1 to 45.7 % or 55.1 to 57.4 % at tt and ff, and at 39.6 to 42.2 % or
59.2 to 61.1 % at ss (mid code), so every run starts at least 4.3 % away from
50 %.
