Forced start from a random phase
================================

The forced start of ``tb_pufloc_logic`` failed to lock within 3 us. BAND and FINE were
within two codes of 4.000 GHz, but the DCO had been running freely, so DIV met the
loop several nanoseconds away from REF. The TDC then read 0 or 32 ones for hundreds of
cycles, the integrator wound past the lock code while the phase was outside the
TDC's range, and the loop slipped cycles back and forth for microseconds.

FORCE skips acquisition, so the loop starts at tracking gains, and at those gains the
proportional term cannot catch a phase that crosses the TDC's range at 16 ps a cycle.
The logic was not changed. The bench now places DIV 20 ps late when the datapath is
released, as the loop benches do with their start phase, and locks in under 2 us.
A deck that uses the forced mode of ``logic_cosim`` must start the loop within the
TDC's range of its lock phase.
