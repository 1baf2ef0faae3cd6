Code density set by the time step
=================================

The first vernier run at tt (1 ps a cycle, default truncation-error control,
largest step 200 ps) gave a mean step of 7.1 ps but a DNL of 0.97 LSB, with
code bins of 3 to 14 samples. A single REF and DIV edge with 1 ps steps showed
the flip-flop inputs 6.1 to 7 ps apart and a clock skew under 0.01 ps, so the
taps themselves were even.

The same 100 cycles with a largest step of 10 ps gave bins of 6 and 7 samples,
and the first code moved by 5 ps. The flip-flop decision depends on where the
simulator's steps fall relative to the clock and data edges, and that changes
from cycle to cycle as DIV slides, so a loose step shows up as DNL. The bench
now sets trtol=1, which gave the same even bins at 9 s a cycle, against 14 s
with a 10 ps largest step and 5 s with the default.
