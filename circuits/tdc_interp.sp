.subckt tdc_interp D0 D1 D2 D3 D4 P1 P2 P3 P4 P5 P6 P7 P9 P10 P11 P12 P13 P14 P15 P17 P18 P19 P20 P21 P22 P23 P25 P26 P27 P28 P29 P30 P31 RAT0 RAT1 RAT2 RAT3 RATB0 RATB1 RATB2 RATB3 VDD VSS

* Each string is a tapped string of eight res_high_po in parallel with four
* untapped binary legs. The legs join only at D[j] and D[j+1], because a switch
* inside a tapped string delays its taps by nanoseconds. Leg i is on when RAT[i]
* is 0, and its pass gate sits at the D[j+1] end, which is the low end while
* string j interpolates.
* The eight tapped resistors grow toward D[j+1] because the line's ramps are not
* straight. The taps on the line nodes (P0, P8, P16, P24) are D0 to D3 themselves,
* joined in tdc_core. tdc_line repeats the same string on its dummy ends.
* Leg widths stay off 0.69, 1.41 and 2.85 um. Magic extracts a res_high_po of
* those widths as the kit's fixed-width device, whose heads spread by about
* 60 % at the res corners instead of the generic model's 12.5 %.

* STRING 0, D0 TO D1
XR0_0 D0 P1 VSS sky130_fd_pr__res_high_po w=32.63 l=0.51                      $ eighth 0, even step at 1.15 R_t
XR0_1 P1 P2 VSS sky130_fd_pr__res_high_po w=32.05 l=0.51                      $ eighth 1
XR0_2 P2 P3 VSS sky130_fd_pr__res_high_po w=28.83 l=0.51                      $ eighth 2
XR0_3 P3 P4 VSS sky130_fd_pr__res_high_po w=24.16 l=0.51                      $ eighth 3
XR0_4 P4 P5 VSS sky130_fd_pr__res_high_po w=19.73 l=0.51                      $ eighth 4
XR0_5 P5 P6 VSS sky130_fd_pr__res_high_po w=16.51 l=0.51                      $ eighth 5
XR0_6 P6 P7 VSS sky130_fd_pr__res_high_po w=14.93 l=0.51                      $ eighth 6
XR0_7 P7 D1 VSS sky130_fd_pr__res_high_po w=14.47 l=0.51                      $ eighth 7

XL0_0 D0 L0_0 VSS sky130_fd_pr__res_high_po w=0.72 l=11.27                    $ leg 0, 2.5 % of 1/R_t with its switch
XN0_0 D1 RATB0 L0_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit a weight, lvt for the mid-supply gap
XP0_0 D1 RAT0 L0_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three times the nfet, the end sits below 0.9 V
XL0_1 D0 L0_1 VSS sky130_fd_pr__res_high_po w=0.72 l=5.07                     $ leg 1, 5 %
XN0_1 D1 RATB1 L0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 $ binary with the leg
XP0_1 D1 RAT1 L0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2 $ binary with the leg
XL0_2 D0 L0_2 VSS sky130_fd_pr__res_high_po w=1.44 l=4.99                     $ leg 2, 10 %, wide for matching
XN0_2 D1 RATB2 L0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ binary with the leg
XP0_2 D1 RAT2 L0_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4 $ binary with the leg
XL0_3 D0 L0_3 VSS sky130_fd_pr__res_high_po w=2.88 l=4.94                     $ leg 3, 20 %, wide for matching
XN0_3 D1 RATB3 L0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ binary with the leg
XP0_3 D1 RAT3 L0_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8 $ binary with the leg

* STRING 1, D1 TO D2
XR1_0 D1 P9 VSS sky130_fd_pr__res_high_po w=32.63 l=0.51                      $ eighth 0, even step at 1.15 R_t
XR1_1 P9 P10 VSS sky130_fd_pr__res_high_po w=32.05 l=0.51                     $ eighth 1
XR1_2 P10 P11 VSS sky130_fd_pr__res_high_po w=28.83 l=0.51                    $ eighth 2
XR1_3 P11 P12 VSS sky130_fd_pr__res_high_po w=24.16 l=0.51                    $ eighth 3
XR1_4 P12 P13 VSS sky130_fd_pr__res_high_po w=19.73 l=0.51                    $ eighth 4
XR1_5 P13 P14 VSS sky130_fd_pr__res_high_po w=16.51 l=0.51                    $ eighth 5
XR1_6 P14 P15 VSS sky130_fd_pr__res_high_po w=14.93 l=0.51                    $ eighth 6
XR1_7 P15 D2 VSS sky130_fd_pr__res_high_po w=14.47 l=0.51                     $ eighth 7

XL1_0 D1 L1_0 VSS sky130_fd_pr__res_high_po w=0.72 l=11.27                    $ leg 0, 2.5 % of 1/R_t with its switch
XN1_0 D2 RATB0 L1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit a weight, lvt for the mid-supply gap
XP1_0 D2 RAT0 L1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three times the nfet, the end sits below 0.9 V
XL1_1 D1 L1_1 VSS sky130_fd_pr__res_high_po w=0.72 l=5.07                     $ leg 1, 5 %
XN1_1 D2 RATB1 L1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 $ binary with the leg
XP1_1 D2 RAT1 L1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2 $ binary with the leg
XL1_2 D1 L1_2 VSS sky130_fd_pr__res_high_po w=1.44 l=4.99                     $ leg 2, 10 %, wide for matching
XN1_2 D2 RATB2 L1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ binary with the leg
XP1_2 D2 RAT2 L1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4 $ binary with the leg
XL1_3 D1 L1_3 VSS sky130_fd_pr__res_high_po w=2.88 l=4.94                     $ leg 3, 20 %, wide for matching
XN1_3 D2 RATB3 L1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ binary with the leg
XP1_3 D2 RAT3 L1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8 $ binary with the leg

* STRING 2, D2 TO D3
XR2_0 D2 P17 VSS sky130_fd_pr__res_high_po w=32.63 l=0.51                     $ eighth 0, even step at 1.15 R_t
XR2_1 P17 P18 VSS sky130_fd_pr__res_high_po w=32.05 l=0.51                    $ eighth 1
XR2_2 P18 P19 VSS sky130_fd_pr__res_high_po w=28.83 l=0.51                    $ eighth 2
XR2_3 P19 P20 VSS sky130_fd_pr__res_high_po w=24.16 l=0.51                    $ eighth 3
XR2_4 P20 P21 VSS sky130_fd_pr__res_high_po w=19.73 l=0.51                    $ eighth 4
XR2_5 P21 P22 VSS sky130_fd_pr__res_high_po w=16.51 l=0.51                    $ eighth 5
XR2_6 P22 P23 VSS sky130_fd_pr__res_high_po w=14.93 l=0.51                    $ eighth 6
XR2_7 P23 D3 VSS sky130_fd_pr__res_high_po w=14.47 l=0.51                     $ eighth 7

XL2_0 D2 L2_0 VSS sky130_fd_pr__res_high_po w=0.72 l=11.27                    $ leg 0, 2.5 % of 1/R_t with its switch
XN2_0 D3 RATB0 L2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit a weight, lvt for the mid-supply gap
XP2_0 D3 RAT0 L2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three times the nfet, the end sits below 0.9 V
XL2_1 D2 L2_1 VSS sky130_fd_pr__res_high_po w=0.72 l=5.07                     $ leg 1, 5 %
XN2_1 D3 RATB1 L2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 $ binary with the leg
XP2_1 D3 RAT1 L2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2 $ binary with the leg
XL2_2 D2 L2_2 VSS sky130_fd_pr__res_high_po w=1.44 l=4.99                     $ leg 2, 10 %, wide for matching
XN2_2 D3 RATB2 L2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ binary with the leg
XP2_2 D3 RAT2 L2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4 $ binary with the leg
XL2_3 D2 L2_3 VSS sky130_fd_pr__res_high_po w=2.88 l=4.94                     $ leg 3, 20 %, wide for matching
XN2_3 D3 RATB3 L2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ binary with the leg
XP2_3 D3 RAT3 L2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8 $ binary with the leg

* STRING 3, D3 TO D4
XR3_0 D3 P25 VSS sky130_fd_pr__res_high_po w=32.63 l=0.51                     $ eighth 0, even step at 1.15 R_t
XR3_1 P25 P26 VSS sky130_fd_pr__res_high_po w=32.05 l=0.51                    $ eighth 1
XR3_2 P26 P27 VSS sky130_fd_pr__res_high_po w=28.83 l=0.51                    $ eighth 2
XR3_3 P27 P28 VSS sky130_fd_pr__res_high_po w=24.16 l=0.51                    $ eighth 3
XR3_4 P28 P29 VSS sky130_fd_pr__res_high_po w=19.73 l=0.51                    $ eighth 4
XR3_5 P29 P30 VSS sky130_fd_pr__res_high_po w=16.51 l=0.51                    $ eighth 5
XR3_6 P30 P31 VSS sky130_fd_pr__res_high_po w=14.93 l=0.51                    $ eighth 6
XR3_7 P31 D4 VSS sky130_fd_pr__res_high_po w=14.47 l=0.51                     $ eighth 7

XL3_0 D3 L3_0 VSS sky130_fd_pr__res_high_po w=0.72 l=11.27                    $ leg 0, 2.5 % of 1/R_t with its switch
XN3_0 D4 RATB0 L3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit a weight, lvt for the mid-supply gap
XP3_0 D4 RAT0 L3_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three times the nfet, the end sits below 0.9 V
XL3_1 D3 L3_1 VSS sky130_fd_pr__res_high_po w=0.72 l=5.07                     $ leg 1, 5 %
XN3_1 D4 RATB1 L3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 $ binary with the leg
XP3_1 D4 RAT1 L3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2 $ binary with the leg
XL3_2 D3 L3_2 VSS sky130_fd_pr__res_high_po w=1.44 l=4.99                     $ leg 2, 10 %, wide for matching
XN3_2 D4 RATB2 L3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ binary with the leg
XP3_2 D4 RAT2 L3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4 $ binary with the leg
XL3_3 D3 L3_3 VSS sky130_fd_pr__res_high_po w=2.88 l=4.94                     $ leg 3, 20 %, wide for matching
XN3_3 D4 RATB3 L3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ binary with the leg
XP3_3 D4 RAT3 L3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8 $ binary with the leg

.ends tdc_interp
