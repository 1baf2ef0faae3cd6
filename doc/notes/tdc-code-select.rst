Holding the interpolator code in the tdc bench
==============================================

The tdc bench can hold the interpolator at 1000 while the search still runs on
the replica (parameter rat_hold). Two ways of writing that switch failed.

- A netlist ``.if (rat_hold == 1)`` around the two sets of code drivers made
  ngspice lose the kit's own parameters (rrdl, cp1f and others were reported
  undefined) and stop before the run.
- Behavioural sources of the form ``v = {1 - rat_hold} * v(ratlogic0)`` gave
  1.0 V whatever the logic's bit. The pass gates were then half on, and the
  bench read code 1111 and a cell of 46 ps at tt, where the logic had chosen
  1000. A tdc run at ss on the extracted core read 1111 for the same reason.

The sources are now written without braces, ``v = (1 - rat_hold) *
v(ratlogic0)``, which a small deck checked at rat_hold = 0 and 1. The bench
prints rat_code from the RAT nets at the TDC's first edge.
