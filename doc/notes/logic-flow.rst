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
     - total power at tt, 25 C, 1.80 V with the stated activity (see below)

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
40 %. The present RTL's column is a ``flow/run_flow.sh`` of commit b78a35c on one core,
with the floorplan and routing settings of the design note "Detailed routing of the
carry-save filter". Both come from the routed block with extracted parasitics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Original RTL
     - Present RTL
   * - route violations
     - 0
     - 0
     - 0
   * - antenna violations
     - 0
     - 0
     - 0
   * - setup slack, slow (ns)
     - >= 0
     - -20.28
     - -5.86
   * - hold slack, slow (ns)
     - >= 0
     - 0.26
     - +0.20
   * - setup slack, fast (ns)
     - >= 0
     - -0.70
     - +3.39
   * - hold slack, fast (ns)
     - >= 0
     - 0.13
     - +0.11
   * - cells after synthesis
     -
     - 3,906
     - 8,779

Setup at the slow corner is the open timing row (design note "Q to FINE in one reference
cycle"). The flow puts delay cells on the Q inputs, because its DIV tree reaches the flops
up to 0.7 ns after the pin at the fast corner and 1.5 ns at the slow one, while Q may move
0.3 ns after the pin.

Power
-----

``flow/report.tcl`` sets the activity before the power report at typical: both clocks run
at 125 MHz from the SDC, and every other input toggles on a tenth of its clock's cycles
(``set_power_activity -input -activity 0.1``). OpenSTA propagates these through the
netlist and treats the inputs of every gate as independent, so the XOR trees of the
filter's carry-save sum multiply the activity at each level. The routed block of the run
above gives 92 mW (92 % of it combinational). On the routed original RTL the same
activities gave 147 mW, and with Q toggling on 5 % of the edges and every other input held
it still gave 56 mW. The figure is therefore an upper bound that no workload of this chip
reaches. A gate-level simulation of the logic bench would give the real activity and has
not been run.

Run time
--------

The whole run of the original RTL took 19.3 minutes of CPU on one core. On the present RTL
the flow of commit 7f72d0d took 49.4, and the settings of the routing note bring the run
of commit b78a35c to 25.2 minutes. Its steps took the following CPU minutes.

.. list-table::
   :header-rows: 1

   * - Step
     - CPU minutes
   * - Synthesis
     - 0.6
   * - Floorplan and placement
     - 1.7
   * - Clock tree and its timing repair
     - 1.7
   * - Global routing with pin access, timing and antenna repair
     - 5.3
   * - Detailed routing
     - 10.5
   * - Antenna repair and reroute after routing
     - 4.1
   * - Fill, final extraction and reports
     - 0.5
   * - Figures of flow/report.tcl
     - 0.6

The detailed router's pin access analysis now runs twice, in the global route step and
again when the antennas that detailed routing leaves are repaired and the block is
rerouted. A run of 25.2 minutes is still over the 20 minutes that the whole
sign-off can give it, so the flow stays out of ``signoff/pufloc.toml`` and its rows stay on
the pending list. ``make flow`` runs the same script.
