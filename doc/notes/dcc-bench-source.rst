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
source is now a 100 ps ramp, a 55 ps top and a 20 ps fall, which gives 46.1 %
at the load at tt and mid code, and the same shape turned over, which gives
55.2 %. At ss they give 43.8 and 57.0 %, and at ff 46.3 and 53.8 %, so every
corner starts at least 3.7 % away from 50 % in either direction.
