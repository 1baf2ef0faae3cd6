Line stalled at its first node
==============================

With 50 ohm string segments the line did not start. The first node, which has
no earlier node to lift it through a string, stopped at 0.38 V because its
string to the next node (held low by that cell's nfet) formed a divider with
the cell's pull-up, below the next cell's trip point.

The launch stage is now three cells wide. Inner nodes do not stall, because
the string from the earlier, higher node supplies as much current as the
string to the later node takes.
