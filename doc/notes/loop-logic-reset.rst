Reset of the Verilated logic
============================

The first whole-deck run in forced mode failed its own start check: FINE left the preset before
the first tracked sample. The codes went to the reset values (BAND 32, FINE 256) on the first
DIV edge, the probe ``released`` rose on that edge, and DIV then came 0.2 to 0.4 ns later than
in the held run.

RSTN had risen at 0.3 ns, before the first edge of either clock. The Verilated logic applies its
asynchronous reset only on a clock edge, so neither domain was ever reset and the DIV datapath
started released. A short low pulse of RSTN from a high start did not reset it either.

The benches now hold RSTN low until 0.5 ns after the first DIV edge, which the held run gives,
with the REF burst running through that time. Both domains are then reset on their first edges,
the presets show on the pins until the filter's first update, and that update comes on the sixth
DIV edge, one reference cycle later than with a reset before any edge.
