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

The pull-up is now l=0.5, which settles an opened MSB to 1 MHz in about 7 ns and
to 0.1 MHz in 10 ns. A stronger pull-up loads the tank whenever the band is open,
so this is a trade of settling against Q at the top of the range. The bench
visits the bands in Gray order and gives each band a settling time set by the
bit that moved (1 to 6 ns), and the logic must allow for the same settling
after a band hop.
