.subckt tdc_interp D0 D1 D2 D3 D4 P1 P2 P3 P4 P5 P6 P7 P9 P10 P11 P12 P13 P14 P15 P17 P18 P19 P20 P21 P22 P23 P25 P26 P27 P28 P29 P30 P31 RAT0 RAT1 RAT2 RAT3 RATB0 RATB1 RATB2 RATB3 VDD VSS

* Each string is one tdc_segment: a tapped string of eight res_high_po in
* parallel with four untapped binary legs. The legs join only at D[j] and
* D[j+1], because a switch inside a tapped string delays its taps by
* nanoseconds. The taps on the line nodes (P0, P8, P16, P24) are D0 to D3
* themselves, joined in tdc_core. tdc_line repeats the same string on its
* dummy ends.

* STRINGS
XS0 D0 D1 P1 P2 P3 P4 P5 P6 P7 RAT0 RAT1 RAT2 RAT3 RATB0 RATB1 RATB2 RATB3 VDD VSS tdc_segment
XS1 D1 D2 P9 P10 P11 P12 P13 P14 P15 RAT0 RAT1 RAT2 RAT3 RATB0 RATB1 RATB2 RATB3 VDD VSS tdc_segment
XS2 D2 D3 P17 P18 P19 P20 P21 P22 P23 RAT0 RAT1 RAT2 RAT3 RATB0 RATB1 RATB2 RATB3 VDD VSS tdc_segment
XS3 D3 D4 P25 P26 P27 P28 P29 P30 P31 RAT0 RAT1 RAT2 RAT3 RATB0 RATB1 RATB2 RATB3 VDD VSS tdc_segment

.ends tdc_interp
