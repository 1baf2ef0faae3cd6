Logic outputs before the first event
====================================

The dcc bench's script took the first stretch of constant code as the reset
code and found code 0 there. The d_cosim outputs stay at 0 from t = 0 until
the library's first evaluation, 4.25 ns into the run here, and only then show
the reset code 16. The script now takes the stretch that holds 12 ns (after
RSTN rises at 10 ns) as the untrimmed one, and fails if that stretch is not
code 16 or fewer than three code changes follow it.
