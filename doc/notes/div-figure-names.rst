Figures printed with the bench name were not read
=================================================

The div bench first printed its figures as ``div.f_max_ghz = 6``. With the
row div2_toggle in place, signoff reported that no line ``f_max_ghz = number``
was printed, although the log held the value.

signoff reads lines of the form ``name = number`` and joins the bench name to
them itself. It accepts a prefix only when it is a plot name such as tran1,
so the whole line was skipped. The bench now prints bare names (f_max_ghz,
ratio and so on).
