Fine cell with a floating divider node
======================================

The first fine cell put a minimum nfet as a MOS capacitor (gate on the control,
source and drain on node X) behind a 1.6 fF MOM capacitor on each tank side.
Nothing but the source and drain junctions held X. In a plain transient at tt
(band 32, fine code stepped between 15, 16, 255, 256, 0 and 511) the frequency
settled within a nanosecond after some changes, but after others it crept by
about 10 MHz over 50 ns and was still moving, and the step from 15 to 16 came out
negative.

When the gate rises, the channel takes its charge from X, so X steps (by hand, about
0.35 V) below VSS and the junction conducts on every negative peak until X has
recovered. When the gate falls, the charge returns and X sits above VSS with a
smaller junction capacitance, which only leakage can undo. The frequency at a
code therefore depended on the codes before it.

The cell now switches a series capacitor instead. Each side is a 0.8 fF MOM
capacitor into node X, with 2.4 fF of MOM from X to VSS as the divider, and a
60 kohm res_high_po holds each X at VSS (about 0.2 ns with the divider). A plain
run of the same sequence with one nfet from each X to VSS settled within a
nanosecond after every code change. The cell then got a single nfet between XP
and XN in place of the two, which gives the same step and halves the transistor
count of the bank.

A long pfet pull-up (w=0.42, l=1) was tried first as the hold element. Its
channel capacitance sat behind its own channel resistance and brought the cell's
Q down to about 9, so it was replaced by the resistor. res_xhigh_po was tried as
the resistor too. Its body is a behavioural resistance, and across the 70
instances of the bank it doubled the CPU time of the whole bench, so the cell
uses res_high_po.
