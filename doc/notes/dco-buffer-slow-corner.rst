Buffer stalled at ss and -40 C
==============================

The first buffer used regular nfet and pfet devices in the self-biased input
stage and a fan-out of about three along the chain. A plain transient with a
0.42 V sine at 3.4 GHz (the tank swing at band 0 and ss, -40 C) gave a full
output at tt, but at ss and -40 C the first stage swung only 0.5 V, and the
output stayed at VDD.

The regular devices need about 1.7 V between them at the trip point at ss and
-40 C, so the stage biased itself in weak inversion and had too little gain at
these frequencies. Every stage now uses the lvt nfet with a regular pfet of 3.5
times its width, the coupling capacitor was raised to 130 fF, and the chain
was retapered to a fan-out of 1.5 to 1.8. The same test at 4.4 GHz then gives
0.15 V to 1.71 V at ss and -40 C and rail to rail at tt and at ff.

The feedback resistor was later cut from about 60 kohm to 20 kohm, because the
slow bias of the coupling node made the tank frequency drift for over 10 ns
after start-up.
