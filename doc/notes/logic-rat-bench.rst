RAT search bench assumptions
============================

Two assumptions of the first ``tb_rat_ctrl`` were wrong, and neither was a fault of
``rat_ctrl``.

- The bench's comparator answered four REF edges after a code change, one later than
  the controller allows, and most searches ended one code off. ``rat_ctrl`` reads CMP
  through two flops 6 REF cycles after a change, so the comparator's decision on the
  third REF rising edge after the change is the last one used. The bench comparator
  now decides on that edge, and a copy of ``rat_ctrl`` with a wait of 5 cycles fails
  the bench.
- The bench required the tuned replica within 1 % of the target. The 1 % leg scales
  with the resistor, so the kept code is within half a step of the resistor as it is,
  which reached 1.09 % at a spread of +13.7 % and is 1.15 % at +15 %. The bench now
  uses ``0.01*(1 + spread)``. The locked RAT rows allow 2 %.
