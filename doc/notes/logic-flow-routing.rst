Detailed routing of the carry-save filter
=========================================

The original logic (3,906 cells after synthesis) went through the flow's detailed router in
about 8 minutes with no violation left. After the filter's rewrite into carry-save rows
(design note "Q to FINE in one reference cycle") the logic holds 8,779 cells, and detailed
routing of the same floorplan slowed down sharply. In the flow bench run of commit ef69417
the router left 6,123 violations after its first pass, 3,557 after the second and 3,509
after the third, each pass taking about 4 minutes on one core. A second run at 30 % core
utilization instead of 40 % still left 5,539 after its first pass. Both runs were stopped
before routing ended, so the route and antenna rows of the present RTL have no figure yet.

The likely cause is the filter's wiring: eleven rows of up to 25 bits for each of the two
terms, every one reaching both a row select and five levels of carry-save adders, with
each Q bit spread to both sums and to the count of ones. We have not yet looked at where the
violations sit.

- The fix is open. The next steps are to read the router's violation report by layer and
  region, to trim each row to the bits that can be nonzero, and to share the group counts'
  buffering between the Kp and Ki sums.
- The rows stay on the pending list with the figures of the original RTL beside the
  global-routing figures of the present one.
