Ratio of 32.25 from the power-up edge
=====================================

At ff the first div bench gave a ratio of 32.25. It timed four DIV periods
from the first DIV rise, which came at 0.5 ns from the power-up state of the
last stage and not from a divided clock edge.

The count now runs from the second DIV rise to the sixth and gives 32 at every
corner.
