Q to FINE in one reference cycle
================================

The samplers capture the TDC word Q on a DIV edge, and the logic must turn it into the
next FINE, the FT and FB lines and the next integrator by the following DIV edge, 8 ns
later. The loop model, the compare bench and the bandwidth rows all rely on exactly one
cycle of capture latency, so the path cannot be pipelined. It runs from the Q pins through
the count of ones, Kp and Ki times the error, the add to the integrator, the clamp and the
thermometer decode into the FINE, FT and integrator flops.

The first synthesis in the logic's OpenROAD flow (design note "OpenROAD flow of the
logic") missed it badly at the slow corner (ss, 100 C, 1.60 V) and slightly at the fast one.
We rewrote the filter's arithmetic in three steps without changing a single output bit, and
the slow corner still misses. That row stays on the pending list.

Cause
-----

The original RTL formed the count of ones, then the error, then two general 16 by 7 bit
products, and added each product to the integrator in its own adder. Yosys built the count
and the sums from the kit's full-adder cells, which take about 1 ns a stage at the slow
corner, and the path crossed about fifteen of them.

Changes
-------

- The error is 2*ones - 33, so each term splits into 2*coef*ones and a fixed -33*coef.
  The fixed part, the integrator, the band shift and the rounding half are known at the
  clock edge and are summed off the Q path.
- The count is never formed. Q is taken in eleven groups of three bits, and each group's
  full adder selects 0, 1, 2 or 3 times the coefficient as one row. The eleven rows and
  the two rows of the fixed part go through five levels of carry-save adders into one
  final adder. Three times each coefficient is registered beside it, so a new gain word
  still acts one DIV edge later.
- The flow leaves the adders to ABC (``ADDER_MAP_FILE`` empty in the flow's config)
  instead of mapping them to the kit's full-adder cells first.
- ACQUIRE (the OR of the acquisition flag and the band hop's boost) selects between rows
  built for both gains instead of shifting the coefficients ahead of the rows, and the
  band control keeps BOOST in its own flop instead of decoding it from the boost count.

The arithmetic change was compared with the original ``pi_filter`` in Icarus over 400,000
random cycles of Q words, gains, modes, loads and shifts, with no difference in FINE,
FINE_NEXT, the integrator or either sum. ``make test`` passes, including the 50,000-cycle
comparison of the RTL with the twin model, and so does the logic bench.

Attempts
--------

Worst setup slack from the flow's own reports at the slow corner, and from the routed
block with extracted parasitics where the run finished. Each run was a ``flow/run_flow.sh``
of this step on one core. The second and third were stopped in detailed routing to free a
core, so their last figure is after global routing. The fourth was stopped too. Its RTL was routed
later with the floorplan and routing settings of commit b78a35c (design note "Detailed
routing of the carry-save filter"), which gave the routed figures of its row.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Slow, after the tree (ns)
     - Slow, after global routing (ns)
     - Routed, slow / fast (ns)
     - Cells
   * - original RTL, stock flow
     - -20.37
     - -21.03
     - -20.28 / -0.70
     - 3,906
   * - carry-save rows, kit full adders
     - -12.89
     - -13.59
     - not run
     - 6,796
   * - carry-save rows, adders left to ABC
     - -7.04
     - -7.55
     - not run
     - 8,916
   * - as above, late ACQUIRE and BOOST in a flop
     - -5.87
     - -6.46
     - -5.86 / +3.39 (commit b78a35c, design note "Detailed routing of the carry-save filter")
     - 8,779

Cell counts are Yosys's, after synthesis. The carry-save form roughly doubles the
filter's area, which takes the logic past the 5,000 cells that the plan counted on.

What is left
------------

On the fourth attempt after global routing (slow corner, placement parasitics), the Q path
misses by 5.2 ns. Its 13.9 ns from the Q pin split roughly as follows.

.. list-table::
   :header-rows: 1

   * - Stage
     - ns at the slow corner
   * - input buffer and the buffers that spread each Q bit to both counts
     - 1.4
   * - group full adder and row select
     - 2.5
   * - five carry-save levels
     - 5.0
   * - final adder, clamp, FINE select and thermometer decode
     - 5.0

The DIV tree arrives 1.5 ns after the pin at that corner, which the Q paths gain. The worst
path of all starts at a registered coefficient instead of Q and misses by 6.1 ns through the
row selects and the same adders, because each coefficient bit drives many selects and its
flop sees the late tree too. A path that has nothing to do with Q fails as well: in the band control, the REF-side search
logic from the Gray count's second stage into the search band misses by 3.5 ns.

Closing the slow corner without latency would need the final adder and the clamp to
shrink further, for example by a carry-select form on the top bits that picks a clamped
code for each carry, and the coefficient flops to be copied for their many selects. Note
that the kit has no slow Liberty at the specification's lowest supply of 1.71 V, so the
flow's slow corner at 1.60 V is harder than any operating point of the chip. The row is
judged on that corner all the same.
