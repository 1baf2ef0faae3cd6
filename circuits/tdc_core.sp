.subckt tdc_core START RAT0 RAT1 RAT2 RAT3 RATB0 RATB1 RATB2 RATB3
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 VDD VSS

* The drawn cell. It carries no estimated wire loads, because its extraction
* gives them.

* LINE AND STRINGS
XLINE START D0 D1 D2 D3 D4 RAT0 RAT1 RAT2 RAT3 RATB0 RATB1 RATB2 RATB3 VDD VSS tdc_line
XINTERP D0 D1 D2 D3 D4 P1 P2 P3 P4 P5 P6 P7 P9 P10 P11 P12 P13 P14 P15
+ P17 P18 P19 P20 P21 P22 P23 P25 P26 P27 P28 P29 P30 P31 RAT0 RAT1 RAT2 RAT3 RATB0 RATB1 RATB2 RATB3 VDD VSS tdc_interp

* TAP BUFFERS
* Taps 0, 8, 16 and 24 are the line nodes D0 to D3.
XTAP0 D0 S0 VDD VSS tdc_tap
XTAP1 P1 S1 VDD VSS tdc_tap
XTAP2 P2 S2 VDD VSS tdc_tap
XTAP3 P3 S3 VDD VSS tdc_tap
XTAP4 P4 S4 VDD VSS tdc_tap
XTAP5 P5 S5 VDD VSS tdc_tap
XTAP6 P6 S6 VDD VSS tdc_tap
XTAP7 P7 S7 VDD VSS tdc_tap
XTAP8 D1 S8 VDD VSS tdc_tap
XTAP9 P9 S9 VDD VSS tdc_tap
XTAP10 P10 S10 VDD VSS tdc_tap
XTAP11 P11 S11 VDD VSS tdc_tap
XTAP12 P12 S12 VDD VSS tdc_tap
XTAP13 P13 S13 VDD VSS tdc_tap
XTAP14 P14 S14 VDD VSS tdc_tap
XTAP15 P15 S15 VDD VSS tdc_tap
XTAP16 D2 S16 VDD VSS tdc_tap
XTAP17 P17 S17 VDD VSS tdc_tap
XTAP18 P18 S18 VDD VSS tdc_tap
XTAP19 P19 S19 VDD VSS tdc_tap
XTAP20 P20 S20 VDD VSS tdc_tap
XTAP21 P21 S21 VDD VSS tdc_tap
XTAP22 P22 S22 VDD VSS tdc_tap
XTAP23 P23 S23 VDD VSS tdc_tap
XTAP24 D3 S24 VDD VSS tdc_tap
XTAP25 P25 S25 VDD VSS tdc_tap
XTAP26 P26 S26 VDD VSS tdc_tap
XTAP27 P27 S27 VDD VSS tdc_tap
XTAP28 P28 S28 VDD VSS tdc_tap
XTAP29 P29 S29 VDD VSS tdc_tap
XTAP30 P30 S30 VDD VSS tdc_tap
XTAP31 P31 S31 VDD VSS tdc_tap

.ends tdc_core
