Toggle search misread buffer settling
=====================================

The first toggle-rate search with the buffer started its window 12 cycles
into each short run and passed a rate only when eight div2 periods spanned 16
input periods within 0.1. At ss it stopped at 5.1 GHz, while the waveforms
showed a divider that still divided.

The buffer's input is AC coupled with a time constant near 8 ns, so in a run
that starts from an operating point the CK edges drift for the first few
nanoseconds. At 5.4 GHz the CK period grew from 177 to 185 ps over the run,
which read as 16.3 input periods. A missed or extra toggle moves the count by
a whole input period, so the check now allows half a period, and the window
starts 20 cycles in. The same deck then passed up to 5.7 GHz at ss.
