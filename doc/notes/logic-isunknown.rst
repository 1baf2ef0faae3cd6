Unknown-output check in Icarus
==============================

The reset bench of ``pufloc_logic`` reported unknown outputs at every REF cycle after
the filter started, although every output printed as 0 or 1. In Icarus 13,
``$isunknown`` of a concatenation of three or more vectors returned 1 for some known
values (``{6'd45, 9'd300, 31'h7ffff}`` is one). Two-operand concatenations and
single vectors were read correctly.

The bench now tests each output with its own ``$isunknown``. We checked the repaired
check by removing the reset of the RAT register in a copy of ``rat_ctrl``, and the
bench then reported the unknown cycle. Any later reset test in Icarus must avoid the
same form.
