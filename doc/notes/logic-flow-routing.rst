Detailed routing of the carry-save filter
=========================================

The original logic (3,906 cells after synthesis) went through the flow's detailed router in
about 8 minutes with no violation left. After the filter's rewrite into carry-save rows
(design note "Q to FINE in one reference cycle") the logic holds 8,779 cells, and detailed
routing of the same floorplan slowed down sharply. In the flow bench run of commit ef69417
the router left 6,123 violations after its first pass, 3,557 after the second and 3,509
after the third, each pass taking 4 to 5 minutes on one core. A second run at 30 % core
utilization instead of 40 % (the same bench in a second clone) left 5,539, 3,186, 3,129,
484, 3 and then 0 after its sixth pass, just before its 40-minute limit stopped it. Neither
run got past detailed routing, so the route and antenna rows of the present RTL have no
figure yet. The flow's config now asks for 30 %, and the bench's limit is 60 minutes.

After the third pass 2,607 of the 3,509 were shorts and 572 spacing errors on met1, most
of the rest on met2, and met3 carried only 14 mm of the 320 mm of wire against 141 mm on
met1 and 143 mm on met2. The router is short of room on met1, most likely where the carry-save filter's
row selects, three-input XOR and majority cells put many pins close together: eleven rows
of up to 25 bits for each of the two terms, with each Q bit spread to both sums and to the
count of ones.

- At 30 % the router converges. To make the run shorter, the next steps are to lower the global router's met1 capacity in the
  flow's FastRoute settings so that more wire goes up to met2 and met3, to spread the
  filter's cells with cell padding, and to trim each row to the bits that can be nonzero.
- The rows stay on the pending list with the figures of the original RTL beside the
  global-routing figures of the present one until a whole run at 30 % gives them.
