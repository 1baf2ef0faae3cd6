Closing coarse bits also creep
==============================

The model bench first timed the band run (bands 63 down to 0, one bit closed at a time) 1.25 ns
after each change. At tt the last point, bit 5 closing from band 32 to band 0, read 3.788 GHz,
and 3.664 GHz with 1.5 ns. The settled value is 3.516 GHz. Bits 3 and 4 read about 3 MHz apart
between the two waits. A wrong bit 5 weight then moved the ramp's band range so far that the hop
was measured at band 7.

The pull-down nfets empty the switch nodes within a nanosecond, but the frequency keeps moving
for several more, longer the more units a bit holds. The band run now waits 1.0, 1.0, 1.25, 1.75,
2.5 and 5.0 ns for bits 0 to 5, and the bench stops if the ramp's bands span more than 16.

The hop that the bench measures at 4 GHz showed a related effect at tt with the binary bank.
Going down from band 40 to 39 (bit 3 closed, bits 0 to 2 opened) the tank ran about 100 MHz fast
for half a nanosecond as the bits switched, which put the later edges 18.9 ps early. The hop up
gave -2.9 ps. The model adds the measured shifts to every hop of that direction.
