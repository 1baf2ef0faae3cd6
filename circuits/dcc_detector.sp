.subckt dcc_detector CLK OUTP OUTN VDD VSS

* CLOCK FILTER
* The filter settles to VDD times the clock's duty. The mean depends on
* neither R nor C, so their spread and mismatch move only the ripple and the
* 20 ns settling time.
XRP CLK OUTP VSS sky130_fd_pr__res_xhigh_po w=0.69 l=3.6      $ 10.4 kohm body and heads
XCP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30             $ 1.9 pF, 20 ns and a ripple near 6 mV peak to peak

* HALF-SUPPLY REFERENCE
* The complement of the output clock, made by a kit inverter, put the trip
* point's drift into the comparison (its duty was 4.5 % long at ss and 8.3 %
* short at ff), so the clock's mean is compared with half the supply instead.
* Wide, long res_high_po keeps the ratio's mismatch far below the 0.5 % budget.
XRT VDD OUTN VSS sky130_fd_pr__res_high_po w=2 l=126          $ 20 kohm, 45 uA with XRB
XRB OUTN VSS VSS sky130_fd_pr__res_high_po w=2 l=126          $ matches XRT
XCN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30             $ same filter as OUTP against supply noise and kickback

* WIRE LOADS
CWP OUTP VSS 5f         $ filter to the comparator
CWN OUTN VSS 5f         $ filter to the comparator
.ends dcc_detector
