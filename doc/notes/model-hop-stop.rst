Hop run moved by its own stops
==============================

The hop run of the model bench simulated a fixed 48 ns, the latest end that its schedule can
need. To end it once the hop down has been held for 8.5 ns, the first cut let ngspice look at
DIV every 0.5 ns from 32 ns on, with a stop and a resume at each look. At tt the run then ended
at 42.4 ns, but hop_delay_down_ps read -6.554 against -6.541 ps in the whole run of commit
ecacbe8. That alone moved lock_fine from 185 to 183 and ramp_peak_error_ps from 13.02 to 14.59
ps (signoff sim at tt, run out_model_tt).

ngspice does not resume a stopped transient on its old time grid. In a plain RLC deck with the
default step control, a stop at 7.3 ns changed every time point after it. The looks at 33.5 and
34 ns fell beside the DIV edge that retimed the hop down and inside the windows that its timing
shift is fitted on, so the shift moved by some femtoseconds. The ramp's peak error then followed
a different path through its hops, which shows how little it takes to move that figure.

A stop on a breakpoint of the sources left the grid as it was: in the same RLC deck a stop at a
corner of the pulse source changed no point. The hop run now pauses only at the hop down's code
change, which is a corner of the code sources' PWL, takes the retiming edge a DIV period after
the last DIV edge, and stops 0.5 ns after the 8.5 ns hold from it. At tt, ss and ff every figure
of the model bench then equals the whole run to the last printed digit (runs out_model3_tt,
out_model3_ss and out_model3_ff), and the hop run ends at 42.6, 47.8 and 41.6 ns.
