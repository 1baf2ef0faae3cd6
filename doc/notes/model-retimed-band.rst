Band readings behind the retiming flip-flops
============================================

The model bench reads the coarse bank in four runs. The band, temperature, fine and noise runs
drive the dco's own pins, with BAND5..3 given as the seven segment lines. The hop run goes through
pufloc_osc, so its hop up and back passes through band_retime as it does on the chip.

Hop read from the code change
-----------------------------

The fine run used to read the new band's frequency in a window that ended 8.5 ns after the code
change. Behind the retiming flip-flops the bank takes the change at the next DIV edge, up to a
reference cycle later, so that window could fall a few nanoseconds after the switch, while the
opened group was still creeping. The fit weights the two bands of the hop 30 times.

measure.band_change now finds the DIV edge that retimed the change (the last one before the tank
moved) and times the settled window and the timing shift from it. The bench holds each band for a
reference cycle more than before, and it stops if the band was held for less than 8.5 ns after the
switch. Its tests are in tests/test_model_plant.py.

At tt the ramp's peak phase error was 20.4 ps with the binary bank and the old reading
(run model_tt, outside the project) and 14.0 ps with the segmented bank and this reading
(run model_tt_e, outside the project). Both changed between the runs, so we do not know the share of each.
With the hop in a run of its own the bench reads 13.9 ps (design note "Loop model", section
Results).

Temperature run before the first DIV edge
-----------------------------------------

The temperature run timed the oscillator between 4 and 5 ns at three temperatures through
pufloc_osc. The retiming flip-flops start in whatever state the operating point gives them and
take BAND only at the first DIV edge. At tt and -40 C no DIV edge came within the 5 ns of the run,
so band 39 read 4.490 GHz against 4.007 GHz at 27 C, and the bench stopped with "the ramp would
run from band 5 to 42" (run model_tt_c, outside the project).

The temperature run and the noise run, whose operating point has the same ambiguity, now drive the
bank directly. The hop run keeps the retiming, and it fails if no DIV edge comes within 6.5 ns
of its start, which leaves the bank 8.5 ns to settle before the hop.

Fine windows sized at 4 GHz
---------------------------

The fine run timed each fine code over 3.05 periods of 4 GHz. At ss the ramp's bands put the hop at
band 47, which runs near 3.85 GHz at 125 C, so a window could hold only two rising edges and the
bench stopped with "2 oscillator edges between 25.500 and 26.263 ns" (run model_ss_d, outside the project).
The windows now take the period of the hop band from the band run, lengthened by 2 % for FINE 0.
The rerun at ss (run model_ss_e, outside the project) meets every row.
