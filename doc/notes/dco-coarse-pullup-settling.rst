Slow settling of an opened coarse band
======================================

The open switch of a coarse unit has both of its nodes pulled to VDD so that the
tank swing cannot turn it on. The first cut pulled them up with a pfet of
w=0.42, l=2. A plain transient at tt that opened BAND5 showed the frequency jump
by about 350 MHz within a nanosecond and then creep by a further 40 MHz over
15 ns.

The long regular pfet carries only a few microamps, so the switch nodes slewed
up at about 0.16 V/ns. Their junction capacitance falls as they rise, and the
band kept moving until they reached VDD.

The pull-up was then cut to l=0.5, which settled an opened MSB to 1 MHz in about
7 ns at tt. At ss and 125 C it was still too slow for a band hop. In a scratch run
of the tank, banks and buffers at ss (BAND stepped from 31 to 32 and back behind
1 kohm), the frequency was 38.6 MHz low 2 ns after the switch, 0.87 MHz low after
8 ns and within 150 kHz only after 10.2 ns, past the 8 ns reference cycle. This
pfet's threshold is near 1 V, so at 1.71 V and 125 C it has little overdrive left,
and its on-resistance sets a time constant of about 1.5 ns on the switch nodes.

Each node is now pulled up through 15 kohm of res_high_po behind a pfet switch of
w=1, l=0.15. The poly sets the time constant and moves only with the resistor
corner. With the segmented bank a band step settles to one fine step within
5.2 ns at ss, 4.6 ns at tt and 4.0 ns at ff (the hop bench, see the note on the
band hop). Shorter resistors settle faster but load the tank whenever a bit is
open. With 15 kohm the differential swing at band 63 is within 2 % of the first
cut's.

The scratch runs, kept outside the project, are base_ss40 (first cut) and e_ss
(the resistor pull-ups on the binary bank).
