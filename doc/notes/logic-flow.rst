OpenROAD flow of the logic
==========================

The logic goes through the stock OpenROAD-flow-scripts of this machine ($FLOW_HOME) on
the sky130hd platform, from synthesis to a routed and extracted block. ``flow/run_flow.sh``
runs it (``make flow``). It is not yet a bench of ``signoff/pufloc.toml``, for the run time
given below. Its design config is
``flow/config.mk`` and its constraints are ``flow/pufloc_logic.sdc``. The top is
``pufloc_logic`` (the module that ``pufloc_cosim`` wraps), read with every file in rtl/
through Yosys's slang front end, so a new module is picked up without an edit here. Work
files go to build/flow (``FLOW_WORK`` moves them).

After the flow's ``finish`` step the script runs ``flow/report.tcl`` through the flow's own
``make run``, so the platform's variables are set. It reads the final database, the SDC and
the extracted SPEF at the slow, fast and typical corners and prints the figures below. The
script exits non-zero when the flow fails, when the report fails or when a figure is
missing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - ``flow.route_violations``
     - the detailed router's violation count (``detailedroute__route__drc_errors``)
   * - ``flow.antenna_violations``
     - ``check_antennas`` on the final database
   * - ``flow.setup_slack_slow_ns``, ``flow.hold_slack_slow_ns``
     - worst slack at ss, 100 C, 1.60 V with the SDC's derates
   * - ``flow.setup_slack_fast_ns``, ``flow.hold_slack_fast_ns``
     - worst slack at ff, -40 C, 1.95 V with the SDC's derates
   * - ``flow.logic_power_mw``
     - total power at tt, 25 C, 1.80 V, vectorless (see below)

Corners
-------

Synthesis maps with the typical Liberty. Placement, the clock tree and routing repair
both timing corners at once (``CORNERS = slow fast`` with ``SLOW_LIB_FILES`` and
``FAST_LIB_FILES`` from the kit's sky130_fd_sc_hd Liberty), with 50 ps of setup and hold
margin. The kit has no slow Liberty at 1.71 V, so the slow corner is at 1.60 V and 100 C.
Parasitics come from the platform's OpenRCX rules, one set for all three corners.

Constraints
-----------

REF and DIV are 8 ns clocks with no fixed phase between them. The SDC sets the derates of
the figures (``set_timing_derate -early 0.95 -late 1.05``), so the flow repairs against
the same numbers that it reports.

- Q is launched by the samplers on DIV at the pin and moves 0.3 to 0.5 ns later. It is
  constrained as input delays of 0.3 (min) and 0.5 ns (max) on DIV with no latency. The
  logic's own DIV arrives through a synthesised tree, so the hold check at the fast corner
  shows whether DIV still reaches the flops before Q moves, which keeps the one cycle of
  capture latency. The flow repairs that check with delay cells on the Q inputs.
- The register bus is timed on REF (2.0 ns max, 0.2 ns min input delay). Outputs get 1 ns
  before the next edge of their own clock and 10 fF.
- CMP and RSTN are asynchronous. CMP enters a two-flop synchroniser, and RSTN reaches only
  the reset synchronisers' clears. Both keep a bound of one period
  (``set_max_delay -ignore_clock_latency``) and have no hold check.
- Crossings between REF and DIV carry the same bound both ways with no hold check. Status
  bits cross in two flops, the band search count in Gray code through two flops, and the
  load words only while the DIV datapath is held, so none needs a clocked check.

Results
-------

The first complete run was on the logic before the filter's rewrite (design note "Q to
FINE in one reference cycle"), a ``flow/run_flow.sh`` of this step with the same config
except that the kit's full-adder cells were still mapped and the core utilization was
40 %. Its figures come from the routed block with extracted parasitics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Original RTL
     - Present RTL
   * - route violations
     - 0
     - 0
     - 3,509 left after the third pass, stopped
   * - antenna violations
     - 0
     - 0
     - not reached
   * - setup slack, slow (ns)
     - >= 0
     - -20.28
     - -6.46 after global routing
   * - hold slack, slow (ns)
     - >= 0
     - 0.26
     - +0.12 after global routing
   * - setup slack, fast (ns)
     - >= 0
     - -0.70
     - +3.22 after global routing
   * - hold slack, fast (ns)
     - >= 0
     - 0.13
     - +0.12 after global routing
   * - cells after synthesis
     -
     - 3,906
     - 8,779

The present RTL was run as the ``flow`` bench through ``signoff sim`` on commit ef69417.
Its detailed routing had not finished when the bench's 40-minute limit stopped it, at
40 % and at 30 % core utilization (design note "Detailed routing of the carry-save
filter"), so its column comes from the global-routed block in a
separate OpenSTA session of the same SDC, with global-route parasitics. Setup at the slow
corner is the open timing row (design note "Q to FINE in one reference cycle"). The Q
inputs hold with 0.74 ns to spare at the fast corner. The flow put delay cells on them,
because its DIV tree reaches the flops up to 0.7 ns after the pin at the fast corner and
1.5 ns at the slow one, while Q may move 0.3 ns after the pin.

Power
-----

The flow's power report at typical (``reports/.../pufloc_power_typical.rpt`` in the work
folder) uses OpenSTA's vectorless activities: clocks at 125 MHz and every input toggling
on a tenth of its clock's edges, propagated through the netlist. The propagation treats
the inputs of every gate as independent, so the XOR trees of the count of ones and of the
filter's carry-save sum multiply the activity at each level. On the routed original RTL
the default activities gave 147 mW. With Q toggling on 5 % of the edges and every other
input held, it still gave 56 mW, of which 51 mW is combinational while the flops
themselves switch a few microwatts. The figure is therefore an upper bound that no
workload of this chip reaches. A gate-level simulation of the logic bench would give the
real activity and has not been run, so ``flow.logic_power_mw`` is printed but is not yet a
datasheet figure.

Run time
--------

The whole run of the original RTL took 19.6 minutes of wall time and 19.3 minutes of CPU on
one core, of which detailed routing took about 8 and the routing resource and timing repair
after global routing about 7. On the present RTL the steps up to global routing take about
20 minutes, and detailed routing at 30 % reached no violation about 20 minutes later, when
the 40-minute limit stopped the bench. In the whole sign-off run a bench of the flow would
start only after the whole-deck benches and the dcc samples, which sign-off starts before it. Placing
the runs of the last whole run here (design note "CI time") in that order on eight cores puts its
start near 110 minutes, so a flow of 45 minutes or more would take the run past CI's 120 minutes. The flow
therefore stays out of ``signoff/pufloc.toml``, and its six rows stay on the pending list, until
its run is shorter.
