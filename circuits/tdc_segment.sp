.subckt tdc_segment A B R0 R1 R2 R3 RB0 RB1 RB2 RB3 VDD VSS

* Nominal 10 kohm. RAT code r gives (0.820 + 0.025 r) x 10 kohm, so 8.20 kohm at
* 0000 and 11.95 kohm at 1111. R[i] high puts leg i in series and RB[i] is its
* complement. Each leg is drawn about 7 % above its step because the bypass
* switch keeps about 7.5 % of the leg when on. The main resistor gives that
* back, so the code law holds at typical with the switches included. The range is
* centred below nominal because the kit's spread in ngspice reaches +20 % at ss
* and 125 C but only -16 % at ff and -40 C.
* Every resistor is res_high_po, like the strings. The kit's res_xhigh_po has a
* voltage law that turns negative a few volts across a short device, which gave
* the replica a second, false operating point.

* MAIN RESISTOR
XRM A L3 VSS sky130_fd_pr__res_high_po w=1 l=23.36         $ 7.97 kohm

* LEG 3, 20 %
XR3 L3 L2 VSS sky130_fd_pr__res_high_po w=1.41 l=8.03       $ 2.13 kohm
XN3 L3 RB3 L2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.83 l=0.15 ad=0.82 as=0.82 pd=6.24 ps=6.24 m=2 mult=2   $ 160 ohm near VSS, 7.5 % of the leg
XP3 L3 R3 L2 VDD sky130_fd_pr__pfet_01v8 w=2.83 l=0.15 ad=0.82 as=0.82 pd=6.24 ps=6.24 m=2 mult=2        $ matches the nfet, conducts near VDD

* LEG 2, 10 %
XR2 L2 L1 VSS sky130_fd_pr__res_high_po w=2.85 l=8.14       $ 1.07 kohm
XN2 L2 RB2 L1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.83 l=0.15 ad=0.82 as=0.82 pd=6.24 ps=6.24 m=4 mult=4   $ 80 ohm, 7.5 % of the leg
XP2 L2 R2 L1 VDD sky130_fd_pr__pfet_01v8 w=2.83 l=0.15 ad=0.82 as=0.82 pd=6.24 ps=6.24 m=4 mult=4        $ matches the nfet

* LEG 1, 5 %
XR1 L1 L0 VSS sky130_fd_pr__res_high_po w=5.73 l=8.18       $ 536 ohm
XN1 L1 RB1 L0 VSS sky130_fd_pr__nfet_01v8_lvt w=2.83 l=0.15 ad=0.82 as=0.82 pd=6.24 ps=6.24 m=8 mult=8   $ 40 ohm, 7.5 % of the leg
XP1 L1 R1 L0 VDD sky130_fd_pr__pfet_01v8 w=2.83 l=0.15 ad=0.82 as=0.82 pd=6.24 ps=6.24 m=8 mult=8        $ matches the nfet

* LEG 0, 2.5 %
XR0 L0 B VSS sky130_fd_pr__res_high_po w=11.5 l=8.24       $ 269 ohm
XN0 L0 RB0 B VSS sky130_fd_pr__nfet_01v8_lvt w=2.83 l=0.15 ad=0.82 as=0.82 pd=6.24 ps=6.24 m=16 mult=16   $ 20 ohm, 7.5 % of the leg
XP0 L0 R0 B VDD sky130_fd_pr__pfet_01v8 w=2.83 l=0.15 ad=0.82 as=0.82 pd=6.24 ps=6.24 m=16 mult=16        $ matches the nfet

* WIRING
CWL3 L3 VSS 1f      $ joint to leg 3
CWL2 L2 VSS 1f      $ joint to leg 2
CWL1 L1 VSS 1.5f    $ across the 8-finger switch
CWL0 L0 VSS 2f      $ across the 16-finger switch
CWA A VSS 1f        $ end strap
CWB B VSS 2f        $ end strap over the leg 0 switch

.ends tdc_segment
