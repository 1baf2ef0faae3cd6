Detailed routing of the carry-save filter
=========================================

The original logic (3,906 cells after synthesis) went through the flow's detailed router in
about 8 minutes with no violation left. After the filter's rewrite into carry-save rows
(design note "Q to FINE in one reference cycle") the logic holds 8,779 cells, and the whole
flow took 49.4 minutes of one core (a ``flow/run_flow.sh`` of commit 7f72d0d at 30 % core
utilization and 0.60 placement density). It routed with no violation, but three things made
it slow:

- Detailed routing needed six passes (5,539, 3,186, 3,129, 484, 3 and 0 violations) and
  21 minutes. Most of the violations were shorts and spacing errors on met1, while met3
  carried only 4 % of the global router's demand against 35 % on met1 and 40 % on met2.
- The detailed router's pin access analysis ran three times at 4 to 5 minutes each: in the
  global route step, again at the start of detailed routing, and once more when the repair
  of five antennas after routing rerouted the block.
- Timing repair after the clock tree and after global routing took 3.1 and 4.6 minutes,
  nearly all of it on the 164 endpoints that the Q path leaves failing at the slow corner.

Changes
-------

- ``PLACE_DENSITY`` of 0.42 instead of 0.60, so the cells spread evenly over the 30 % core
  instead of leaving a third of it empty.
- One free site on each side of every cell in detailed placement
  (``CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1``). The pin access analysis then took 104 to
  121 s instead of 277 s, and the first routing pass left about a quarter fewer violations.
- The global router derates met1 by 50 % and met2 by 35 % (``flow/fastroute.tcl``), so
  more wire goes to met3 and met4.
- Detailed routing reuses the pin access of the global route step, which the database
  keeps (``-no_pin_access`` in ``DETAILED_ROUTE_ARGS``). A test on the global-routed block
  of commit 7f72d0d gave the same 5,539 violations after the first pass with and without
  it.
- Timing repair works on the worst 5 % of the failing endpoints (``TNS_END_PERCENT``). The
  worst setup slack after global routing came out at -6.19 ns against -6.64 ns with the full
  sweep.
- A core margin of 4 um and antenna repair with a margin, below.

Attempts
--------

Each attempt is a run of the flow's ``make finish`` on one core from synthesis, with the
config of the previous row plus the change named. CPU minutes are the sum over the flow's
own step logs. Runs that stalled were stopped.

.. list-table::
   :header-rows: 1

   * - Attempt
     - CPU min to global route
     - Violations after each routing pass
     - Detailed routing CPU min
     - Outcome
   * - commit 7f72d0d, 30 % core, density 0.60
     - 14.6
     - 5,539, 3,186, 3,129, 484, 3, 0
     - 33.4
     - routed, 49.4 CPU minutes in all
   * - density 0.42, met1 and met2 derated, repair on 5 %
     - 10.1
     - 3,559, 1,633, 1,345, 110, 25, 5, then 2 for ten passes
     - 20.4, stopped
     - two Q pins stuck
   * - padding of one site, pin access reused
     - 7.5
     - 2,687, 951, 711, 64, then 2 for four passes
     - 9.3, stopped
     - the same two Q pins stuck
   * - core margin of 4 um
     - 8.0
     - 2,813, 943, 826, 50, 0
     - 9.2
     - routed, then the antenna reroute failed
   * - padding of two sites
     - 7.8
     - 2,688, 962, 820, 47, 11, 11
     - stopped
     - no better than one site
   * - one site, antenna repair with a 30 % margin (commit b78a35c)
     - 9.4
     - 2,924, 926, 833, 71, 0
     - 10.2
     - 4 antennas after routing, stopped in the reroute
   * - the same, a ``flow/run_flow.sh`` to the end
     - 9.4
     - 2,924, 926, 833, 71, 0, and 26, 19, 18, 0 in the reroute
     - 14.6 with the reroute
     - routed, 0 antennas, 25.2 CPU minutes in all
   * - no timing repair after the clock tree
     - 7.9
     - 3,061, 949, 775, 64, 0, and 81, 47, 47, 0 in the reroute
     - not finished
     - 7 antennas after routing, 1 after the first reroute

Q pins against the supply grid
------------------------------

With the default core margin of 1 um, the grid adds a met4 strap at the core's right edge
(x = 489.1 to 490.7 um), and its via stacks put a met3 pad on every rail. Two Q inputs
(``q[19]`` and ``q[24]``) were placed on met3 at the die edge exactly at the height of such
a pad, 1.2 um away, and the router could not leave either pin without a met3 spacing error.
It kept the two errors through every pass. A core margin of 4 um leaves room for the route
to step down to met2 ahead of the strap.

Antenna repair after routing
----------------------------

Reusing the pin access of the global route step is safe for every cell that the flow
places up to then, including the diodes of its own antenna repair. The flow's repair after
detailed routing, however, placed five new diodes and rerouted with the same arguments, and
the router stopped with DRT-0218 because the diodes had no access points. The config now
turns that repair off (``SKIP_ANTENNA_REPAIR_POST_DRT``) and does two things in its place:

- After global routing, ``flow/post_grt.tcl`` repairs antennas once more against a ratio
  30 % tighter than the rule, so the routed wires rarely need a diode.
- After detailed routing, ``flow/post_route.tcl`` repeats the flow's loop of repair and
  reroute, without ``-no_pin_access``, so a new diode gets its access points. It costs a
  pin access analysis only when a violation is left.

What is left
------------

The run of commit b78a35c took 25.2 CPU minutes against the 20 that the whole sign-off can
give the flow, so the flow bench stays out of ``signoff/pufloc.toml``. The reroute for the
antennas left by detailed routing costs 4.1 minutes, half of it a second pin access
analysis, and the 30 % margin before routing did not remove them (4 against 5 without
it). Skipping timing repair after the clock tree saved 1.5 minutes up to global routing, but
its routed block left more antennas and needed a second reroute. The next steps are an
antenna repair after routing that gives the new diodes access points without a full
analysis, and fewer routing passes on the filter's rows.
