# ANTENNAS WITH A MARGIN
# Detailed routing reuses the pin access of this step, and the flow's repair
# after routing would reroute new diodes without one. Repair against a 30 %
# tighter ratio here, so the routed wires rarely need a diode.
repair_antennas -ratio_margin 30 -iterations 5
check_placement
