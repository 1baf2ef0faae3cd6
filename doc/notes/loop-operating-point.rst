Operating point of the oscillator decks
=======================================

With the band retiming flops in ``pufloc_osc``, every deck holding the oscillator printed an
error at its operating point::

    Error: 1.01971e+166, 2 out of range for ^
        in line b.xosc.xbufdiv.xrf.brbody

The direct Newton iterations of the operating point ran the res_xhigh_po feedback resistor of a
buffer far outside its range, and the kit model's power term overflowed. ngspice then went on to
dynamic gmin stepping and found the operating point, and the benches stopped on the error
message, as they stop on any.

The held and in-lock decks now set ``.option noopiter``, so the operating point starts with gmin
stepping. In a run at tt the point found that way was the same, node for node, as the one found
after the failed direct attempt, and no error is printed. The behavioural, TDC and replica decks
hold no buffer and keep the default.
