.subckt tdc_segment A B T1 T2 T3 T4 T5 T6 T7 RAT0 RAT1 RAT2 RAT3 RATB0 RATB1 RATB2 RATB3 VDD VSS

* One interpolator string. tdc_interp, the dummy strings of tdc_line and the
* replica in tdc_rat all use this cell, so the replica holds exactly the
* resistors, legs and pass gates that set the taps. A is the D(j) end and B the
* D(j+1) end, where the legs' pass gates sit. Leg i is on when RAT[i] is 0.
* It carries no wire loads, because tdc_core's extraction gives them.
* Leg widths stay off 0.69, 1.41 and 2.85 um. Magic extracts a res_high_po of
* those widths as the kit's fixed-width device, whose heads spread by about
* 60 % at the res corners instead of the generic model's 12.5 %.

* TAPPED STRING
XR0 A T1 VSS sky130_fd_pr__res_high_po w=32.63 l=0.51    $ eighth 0; the widths even the tap steps on the bent ramps, 1.15 R_t in all
XR1 T1 T2 VSS sky130_fd_pr__res_high_po w=32.05 l=0.51    $ eighth 1
XR2 T2 T3 VSS sky130_fd_pr__res_high_po w=28.83 l=0.51    $ eighth 2
XR3 T3 T4 VSS sky130_fd_pr__res_high_po w=24.16 l=0.51    $ eighth 3
XR4 T4 T5 VSS sky130_fd_pr__res_high_po w=19.73 l=0.51    $ eighth 4
XR5 T5 T6 VSS sky130_fd_pr__res_high_po w=16.51 l=0.51    $ eighth 5
XR6 T6 T7 VSS sky130_fd_pr__res_high_po w=14.93 l=0.51    $ eighth 6
XR7 T7 B VSS sky130_fd_pr__res_high_po w=14.47 l=0.51    $ eighth 7

* LEG 3
XL3 A M3 VSS sky130_fd_pr__res_high_po w=2.88 l=4.94     $ leg 3, 20 % of 1/R_t with its switch, wide for matching
XN3 B RATB3 M3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8   $ one lvt unit a weight, for the mid-supply gap
XP3 B RAT3 M3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8   $ three times the nfet, B sits below 0.9 V

* LEG 2
XL2 A M2 VSS sky130_fd_pr__res_high_po w=1.44 l=4.99     $ leg 2, 10 %, wide for matching
XN2 B RATB2 M2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XP2 B RAT2 M2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4

* LEG 1
XL1 A M1 VSS sky130_fd_pr__res_high_po w=0.72 l=5.07     $ leg 1, 5 %
XN1 B RATB1 M1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
XP1 B RAT1 M1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2

* LEG 0
XL0 A M0 VSS sky130_fd_pr__res_high_po w=0.72 l=11.27    $ leg 0, 2.5 %
XN0 B RATB0 M0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP0 B RAT0 M0 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends tdc_segment
