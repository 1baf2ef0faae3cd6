The logic runs in one transient a deck
======================================

The tdc bench first ran the resistor search with the logic in d_cosim, then
its passes as further transients, as the threshold search had done. In a
scratch copy of the rat bench (benches/rat.sp) at tt with two ``tran 50p 520n``
commands, the first search ended at 466 ns with code 1000, and in the second
every logic output stayed at 0 and CMPEN never fell. The Verilator shim keeps
its state in static storage, which a new transient does not reset.

We now run the whole tdc bench as one transient. The control block sets stop
conditions (CMPEN rising, CMPEN falling, then a time after each pass), alters
the TDC's own REF and DIV sources while the run is stopped, and resumes. A
scratch deck confirmed that a PWL altered while stopped takes effect after
``resume``, once the old stop condition is deleted. The maximum time step is
then the same for the search, the single edge and the passes (100 ps).

The core's edge and readings have since moved to a second deck without the
logic (design note "TDC code density by threshold search", section Search and
readings in two decks). The search deck keeps the one transient, and the
second deck, which has no d_cosim, is free of this limit.
