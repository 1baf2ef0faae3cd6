Release while the line still clears
===================================

At tt, 1.8 V and 125 C the loop never locked from reset in a run of the logic around a plant
fitted to transistor runs at that temperature. The band search kept a band in which FINE 208 gave
4.0017 GHz, and ACQUIRE was released with DIV 1.9 ns after REF fell. The drawn line resets one tap
after the other once REF falls, so the word still held 16 or more ones there and the error read
late, although DIV was early by 2.1 ns. The loop sped the DCO up and took DIV the long way round,
through REF's high half, with the boosted integrator charging all the while. It reached the linear
range far too fast, slipped cycles and then held FINE near 511, hopping one band up about every
2 us. LOCK never rose, so neither did LOL.

The model's TDC had hidden this. It read no ones anywhere in REF's low half, a line that clears at
once, and the model bench ran lock from reset only at the corner's own temperature and once at
-40 C.

Cause
-----

A DIV edge while REF is low is early by up to half a cycle, but the serially clearing line reads it
as late for up to 2.75 ns at tt and 4.05 ns at ss and -40 C after REF falls. Where the release phase falls
depends on where 4.000 GHz sits in the band that the search keeps, which a chip does not choose.

Fix
---

A 33rd flip-flop in tdc_sampler samples the line's start node on the same DIV edge (QREF), and the
logic reads the word as empty whenever QREF is low. A DIV edge in REF's low half then always reads
early, and the detector's sign is right over the whole cycle, with the change of sign at REF's
falling edge. The drawn core is unchanged. With the extracted core the REF sample turns to 1 some
40 to 75 ps after REF rises, well ahead of the first tap at 230 to 430 ps, and to 0 some 27 to 35 ps
after REF falls (model bench at tt, ss and ff and at their other temperature ends).

A parallel reset of every cell from REF was the other way. It would also have cleared the margin
of the line's own reset at ss (pending row tdc_line_reset), but it adds a device to every line
node, which moves the tap steps and the DNL, and needs the core redrawn and extracted again.

Runs
----

- The model's TDC now reads each tap's clear time after REF falls from the extracted core at the
  corner and at each other temperature end, and the model bench runs lock from reset there and a
  release 1.9 ns after REF falls with the DCO 0.04 % fast. Before the fix the release did not lock
  in 40 us at 125 C at tt, nor at 125 and -40 C at ss, and locked at ff.
- With the fix the release locks at every corner and temperature end (17.5, 17.6 and 18.3 us at
  tt, ss and ff), and lock from reset stays at 17.35, 16.26 and 17.92 us (``signoff sim
  signoff/pufloc.toml model --corner C``).
- The logic bench's case "release 1.9 ns after REF falls, 125 C" locks in 16.7 us with the REF
  sample and not at all without it.

Review of the change
--------------------

The change was read by one reviewer who had no part in it, with the specification and the
changed design only, and who ran scratch decks and the model's lock bench outside the project's
benches.

- q_ref had no input delay in the flow's SDC, so no path from it was timed. It now has the
  word's delays. Through a plain mapping without repair it lies 1.3 ns behind the worst path
  from Q at the slow corner, and the flow has not been rerun (pending row logic_datapath_timing).
- At ff a release early in REF's low half with the DCO forced 0.34 to 0.40 % fast rails FINE at 0,
  and the fixed 375 cycles of ACQUIRE end before the phase has settled (pending row
  acquire_fixed_length). The band search left at most 0.343 % in a sweep of ff over temperature,
  and every run of that sweep locked. Without the REF sample the same forced cases mostly did not
  lock at all.
- A REF duty above about 52 % at ss and -40 C lets the last taps still be high when REF rises
  again, which moves the taps by 3 ps at 52 % and 18 ps at 55 %. The datasheet's REF low time of
  at least 4 ns excludes it.
