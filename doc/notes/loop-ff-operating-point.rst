Whole deck at ff: no operating point
====================================

In the whole sign-off run of commit 2468dd0 the compare and inlock runs at ff were stopped by
their time-outs of 120 and 90 minutes. Their preparation runs had ended, and each had then spent
the rest of its time in the operating point of the whole transistor deck: its log ends with

::

   Warning: Dynamic gmin stepping failed
   Warning: True gmin stepping failed
   Warning: singular matrix:  check node xpll.xosc.xbufout.a
   Warning: source stepping failed
   Note: Transient op started

and nothing after it. ngspice's transient operating point ramps the sources and waits for the
circuit to settle, and a deck with a running LC oscillator does not settle. So the time-outs were
not a slow bench: the transient never began. At tt and ss the same deck's gmin stepping ended, and
in the whole run of commit 9130acb, with the schematic TDC core, it ended at ff as well.

What was run
------------

The compare deck of that run at ff, cut to a 20 ps transient so that only the operating point
counts, one ngspice run each (run opff, outside the project):

=====================================================  ==============================================
Deck                                                   Operating point
=====================================================  ==============================================
as run (``noopiter``)                                  all steppings failed, transient op
without ``noopiter``                                   the same
``gminsteps=100 srcsteps=100``, with and without        spice3 gmin and source stepping failed
``noopiter``
the schematic TDC core in place of the extracted one   true gmin stepping ended, 109 s in all
``rshunt=1e12``                                        dynamic gmin failed, true gmin still going
                                                       when stopped
``rshunt=1e9``                                         dynamic gmin stepping ended, 106 s in all
=====================================================  ==============================================

The extracted core adds no node without a DC path (every net of its netlist has a device on it),
and its coupling capacitors are open at DC, so the two cores differ at DC only in the devices'
drawn diffusion areas and in the order of the matrix. The stepping was already at its edge at ff
and -40 C: with the schematic core the dynamic stepping failed there too and the true one ended.
Between the runs that converged, the samplers' and the retiming flip-flops' latches settled in
different states, which a reset makes no matter for the run.

Fix
---

The first fix gave the whole deck (benches/loop_decks/inlock.sp, used by the inlock and compare
benches) ``.option rshunt=1e9`` at every corner, 1 nS from every node to ground. It leaks under 2 nA a node at 1.89 V,
against the microamperes of the weakest bias branch. A node that holds its charge for a
nanosecond or so, such as the comparator's precharged nodes, moves by about 0.2 mV (2 nA for 1 ns
on 10 fF). With it the compare bench at ff passed its operating point with the first (dynamic)
gmin stepping and went on into its transient.

The second failure
------------------

The first whole sign-off run with the shunt (a clean clone of commit a74a946) then failed the
compare and inlock benches at tt and ss: ``FINE left the preset before the first tracked sample``.
The logic was released at 10 ns instead of 50 ns and FINE fell to its reset value, because the
first DIV edges no longer came where the bench had placed REF. The benches place REF from a run
of the oscillator and divider alone at the preset codes (benches/loop_decks/held.sp), and that
deck had no shunt. Its operating point and that of the whole deck without the shunt agree to the
last digit on every divider node. With the shunt the whole deck's ripple and divide-by-2 stages
started in another state: twenty of their nodes moved by 0.3 V or more (the divide-by-16's
internal nodes from 0.0 to 0.40 V to near a rail or about 1.2 V). Those are dynamic nodes that
only leakage holds at DC. The shunt is larger than that leakage, so it sets the
state.

The held deck then got the same shunt (commit 2e3d456). In ``signoff sim signoff/pufloc.toml
compare inlock --corner tt,ss,ff`` after it, tt and ff were met (model_agreement 5.28 and 5.66 %,
inlock_sign 1), but ss failed (model_agreement 408 %, inlock_sign -1). There the shunt changed
the oscillator itself: at band 53 and FINE 306 the held run's first DIV edge came at 14.7 ns
instead of 1.8 ns, the next DIV period was 8.9 ns, and CLK_OUT over the last 8 ns ran at
3.973 GHz against 4.001 GHz without it. The model bench, which has no shunt, put 4 GHz at
FINE 306 and the held runs at 377, so the model and the whole deck no longer held the same DCO.

So the shunt is not a harmless solver aid: at 125 C it changes how the oscillator and dividers
start. It is now set only at ff, where the operating point fails without it and where the held
run's lock codes and frequency matched the runs without it (FINE 280 against the model's 284,
as before the shunt), and the held and whole decks take the same line from
``loop_tools.shunt_option``. The better fix is in the circuits: a divider whose dynamic nodes
have a DC state and an output buffer whose bias node converges without help; that has not been
built.
