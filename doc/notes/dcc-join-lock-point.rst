Corrector in the whole deck
===========================

We joined the corrector into pufloc.sp after the output buffer (the buffer drives the inner net
BUFOUT, the skew stage drives CLK_OUT and the 200 fF load) and held its code at 16 with the
comparator's clock off in the inlock deck, as in the join that had been held back. The inlock
bench then ran through ``signoff sim`` at tt and ss, schematic with the extracted TDC core, in a
clone of commit 0644f7c with the join on top:

======================  ==================  ==================
Figure                  tt                  ss
======================  ==================  ==================
divide_ratio            32                  32
correction_sign         1                   1
power_mw                27.31               24.23
start_error             5 (7 without)       3
cpu_whole_deck_s        1422                913
spur window             out of lock         not measured at ss
======================  ==================  ==================

At ss every row held. At tt the bench stopped with "the loop is out of lock in the spur window",
every sample of the window 5 half codes off the lock point that the preparation runs had found,
so neither the power nor the spur was printed as a figure. Without the corrector the same bench
holds lock in that window (whole run of commit ecacbe8, 21.46 mW, -78.3 dBc). The run at ff was
stopped during its preparation, to free the machine for the whole run.

The cause is not yet shown. The preparation runs (oscillator, tdc and vernier decks) instantiate
pufloc_osc and the TDC without the corrector, so they find the preset and the lock point with
the buffer driving 200 fF, while the whole deck has the skew stage's gates on BUFOUT. The buffer
and the divider's buffer sit on the two sides of the tank, so a different load on one side can
move DIV against the edges that the preparation measured. The first check is to give the
preparation decks the same load on the buffer's output, or to move the skew stage into
pufloc_osc so that every deck holds it.

The join stays out of pufloc.sp until the inlock bench holds lock at tt with it. The corrector's
power in the whole deck, 5.85 mW at tt from the two inlock runs, agrees with the 5.8 mW of the
plain deck in the design note "Duty-cycle corrector".
