.subckt tdc_segment A B RAT0 RAT1 RAT2 RAT3 RATB0 RATB1 RATB2 RATB3 VDD VSS

* One copy of an interpolator string for the replica. A is the D(j) end and
* B the D(j+1) end, where the legs' pass gates sit. The eight resistors and
* the legs must stay exactly as drawn in tdc_interp, because the replica holds
* the strings only while both share width, length and contact heads.
* The taps are left open.

* TAPPED STRING
XR0 A T1 VSS sky130_fd_pr__res_high_po w=32.63 l=0.51    $ eighth 0
XR1 T1 T2 VSS sky130_fd_pr__res_high_po w=32.05 l=0.51    $ eighth 1
XR2 T2 T3 VSS sky130_fd_pr__res_high_po w=28.83 l=0.51    $ eighth 2
XR3 T3 T4 VSS sky130_fd_pr__res_high_po w=24.16 l=0.51    $ eighth 3
XR4 T4 T5 VSS sky130_fd_pr__res_high_po w=19.73 l=0.51    $ eighth 4
XR5 T5 T6 VSS sky130_fd_pr__res_high_po w=16.51 l=0.51    $ eighth 5
XR6 T6 T7 VSS sky130_fd_pr__res_high_po w=14.93 l=0.51    $ eighth 6
XR7 T7 B VSS sky130_fd_pr__res_high_po w=14.47 l=0.51    $ eighth 7

* LEG 3
XL3 A M3 VSS sky130_fd_pr__res_high_po w=2.88 l=4.94
XN3 B RATB3 M3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
XP3 B RAT3 M3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8

* LEG 2
XL2 A M2 VSS sky130_fd_pr__res_high_po w=1.44 l=4.99
XN2 B RATB2 M2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XP2 B RAT2 M2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4

* LEG 1
XL1 A M1 VSS sky130_fd_pr__res_high_po w=0.72 l=5.07
XN1 B RATB1 M1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
XP1 B RAT1 M1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2

* LEG 0
XL0 A M0 VSS sky130_fd_pr__res_high_po w=0.72 l=11.27
XN0 B RATB0 M0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP0 B RAT0 M0 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* WIRING
CWA A VSS 3f       $ strap across the string's wide end
CWB B VSS 3f       $ strap across the pass gates
CWM3 M3 VSS 1f     $ leg to its pass gate
CWM2 M2 VSS 1f     $ leg to its pass gate
CWM1 M1 VSS 1f     $ leg to its pass gate
CWM0 M0 VSS 1f     $ leg to its pass gate
.ends tdc_segment
