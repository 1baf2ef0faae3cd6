.subckt tdc_interp D0 D1 D2 D3 D4 P1 P2 P3 P4 P5 P6 P7 P9 P10 P11 P12 P13 P14 P15 P17 P18 P19 P20 P21 P22 P23 P25 P26 P27 P28 P29 P30 P31 RAT0 RAT1 RAT2 RAT3 RATB0 RATB1 RATB2 RATB3 VDD VSS

* The strings are plain res_high_po and RAT0 to RAT3, RATB0 to RATB3 are not
* connected yet. The taps on the line nodes (P0, P8, P16, P24) are D0 to D3
* themselves, joined in tdc_core.
* The eight resistors of a string grow from D[j] toward D[j+1] because
* the line's ramps are not straight. The widths equalise the tap spacing
* at typical, and tdc_line repeats the same string on its dummy ends.

* STRING 0, D0 TO D1
XR0_0 D0 P1 VSS sky130_fd_pr__res_high_po w=37.31 l=0.5           $ eighth 0, sized for an even step
XR0_1 P1 P2 VSS sky130_fd_pr__res_high_po w=36.66 l=0.5           $ eighth 1, sized for an even step
XR0_2 P2 P3 VSS sky130_fd_pr__res_high_po w=32.97 l=0.5           $ eighth 2, sized for an even step
XR0_3 P3 P4 VSS sky130_fd_pr__res_high_po w=27.64 l=0.5           $ eighth 3, sized for an even step
XR0_4 P4 P5 VSS sky130_fd_pr__res_high_po w=22.57 l=0.5           $ eighth 4, sized for an even step
XR0_5 P5 P6 VSS sky130_fd_pr__res_high_po w=18.89 l=0.5           $ eighth 5, sized for an even step
XR0_6 P6 P7 VSS sky130_fd_pr__res_high_po w=17.08 l=0.5           $ eighth 6, sized for an even step
XR0_7 P7 D1 VSS sky130_fd_pr__res_high_po w=16.55 l=0.5           $ eighth 7, sized for an even step

* STRING 1, D1 TO D2
XR1_0 D1 P9 VSS sky130_fd_pr__res_high_po w=37.31 l=0.5           $ eighth 0, sized for an even step
XR1_1 P9 P10 VSS sky130_fd_pr__res_high_po w=36.66 l=0.5          $ eighth 1, sized for an even step
XR1_2 P10 P11 VSS sky130_fd_pr__res_high_po w=32.97 l=0.5         $ eighth 2, sized for an even step
XR1_3 P11 P12 VSS sky130_fd_pr__res_high_po w=27.64 l=0.5         $ eighth 3, sized for an even step
XR1_4 P12 P13 VSS sky130_fd_pr__res_high_po w=22.57 l=0.5         $ eighth 4, sized for an even step
XR1_5 P13 P14 VSS sky130_fd_pr__res_high_po w=18.89 l=0.5         $ eighth 5, sized for an even step
XR1_6 P14 P15 VSS sky130_fd_pr__res_high_po w=17.08 l=0.5         $ eighth 6, sized for an even step
XR1_7 P15 D2 VSS sky130_fd_pr__res_high_po w=16.55 l=0.5          $ eighth 7, sized for an even step

* STRING 2, D2 TO D3
XR2_0 D2 P17 VSS sky130_fd_pr__res_high_po w=37.31 l=0.5          $ eighth 0, sized for an even step
XR2_1 P17 P18 VSS sky130_fd_pr__res_high_po w=36.66 l=0.5         $ eighth 1, sized for an even step
XR2_2 P18 P19 VSS sky130_fd_pr__res_high_po w=32.97 l=0.5         $ eighth 2, sized for an even step
XR2_3 P19 P20 VSS sky130_fd_pr__res_high_po w=27.64 l=0.5         $ eighth 3, sized for an even step
XR2_4 P20 P21 VSS sky130_fd_pr__res_high_po w=22.57 l=0.5         $ eighth 4, sized for an even step
XR2_5 P21 P22 VSS sky130_fd_pr__res_high_po w=18.89 l=0.5         $ eighth 5, sized for an even step
XR2_6 P22 P23 VSS sky130_fd_pr__res_high_po w=17.08 l=0.5         $ eighth 6, sized for an even step
XR2_7 P23 D3 VSS sky130_fd_pr__res_high_po w=16.55 l=0.5          $ eighth 7, sized for an even step

* STRING 3, D3 TO D4
XR3_0 D3 P25 VSS sky130_fd_pr__res_high_po w=37.31 l=0.5          $ eighth 0, sized for an even step
XR3_1 P25 P26 VSS sky130_fd_pr__res_high_po w=36.66 l=0.5         $ eighth 1, sized for an even step
XR3_2 P26 P27 VSS sky130_fd_pr__res_high_po w=32.97 l=0.5         $ eighth 2, sized for an even step
XR3_3 P27 P28 VSS sky130_fd_pr__res_high_po w=27.64 l=0.5         $ eighth 3, sized for an even step
XR3_4 P28 P29 VSS sky130_fd_pr__res_high_po w=22.57 l=0.5         $ eighth 4, sized for an even step
XR3_5 P29 P30 VSS sky130_fd_pr__res_high_po w=18.89 l=0.5         $ eighth 5, sized for an even step
XR3_6 P30 P31 VSS sky130_fd_pr__res_high_po w=17.08 l=0.5         $ eighth 6, sized for an even step
XR3_7 P31 D4 VSS sky130_fd_pr__res_high_po w=16.55 l=0.5          $ eighth 7, sized for an even step

.ends tdc_interp
