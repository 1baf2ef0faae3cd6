.subckt dco_fine_cell LP LN G VSS copies=1

* SWITCHED CAPACITOR BEHIND SERIES CAPACITORS
* copies=N puts m=N and mult=N on every device, which ngspice solves as N cells
* in parallel at the cost of one, with the mismatch of N cells.
* With G high the switch joins XP and XN, so the cell adds the series capacitors
* whole. With G low each side sits on its divider. The resistors hold XP and XN
* at VSS, because a node held only by a junction kept the channel charge of
* each code change for over 50 ns.
XCSP LP XP VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m={copies} mult={copies}  $ smallest kit MOM cap, 0.8 fF
XCSN LN XN VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m={copies} mult={copies}  $ matches XCSP
XCDP XP VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m={3*copies} mult={3*copies}  $ divider, step near 55 aF differential
XCDN XN VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m={3*copies} mult={3*copies}  $ matches XCDP
XMS XP G XN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={copies} mult={copies}  $ Q near 50 when on
XRBP XP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=66 m={copies} mult={copies}  $ 60 kohm, 0.2 ns with the divider
XRBN XN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=66 m={copies} mult={copies}  $ matches XRBP
.ends dco_fine_cell
