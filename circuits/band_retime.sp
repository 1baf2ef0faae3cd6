.subckt band_retime CK D0 D1 D2 D3 D4 D5 Q0 Q1 Q2 S0 S1 S2 S3 S4 S5 S6 VDD VSS

* CLOCK
XCKBUF CK VSS VSS VDD VDD CKL sky130_fd_sc_hd__clkbuf_2   $ 2 fF on DIV, drives ten clock pins
CWCKL CKL VSS 6f                                          $ clock wire along the ten flip-flops

* SEGMENT DECODE
* Segment k opens while D5..D3 exceeds k. The gates sit ahead of the flip-flops, so their
* glitches at a carry settle a whole DIV cycle before the edge that takes them.
XDS0 D3 D4 D5 VSS VSS VDD VDD T0 sky130_fd_sc_hd__or3_1   $ above 0
XDS1 D4 D5 VSS VSS VDD VDD T1 sky130_fd_sc_hd__or2_1      $ above 1
XDS2 D3 D4 D5 VSS VSS VDD VDD T2 sky130_fd_sc_hd__a21o_1  $ above 2
XDS4 D3 D4 D5 VSS VSS VDD VDD T4 sky130_fd_sc_hd__o21a_1  $ above 4
XDS5 D4 D5 VSS VSS VDD VDD T5 sky130_fd_sc_hd__and2_1     $ above 5
XDS6 D3 D4 D5 VSS VSS VDD VDD T6 sky130_fd_sc_hd__and3_1  $ above 6
CWT0 T0 VSS 1f                                            $ gate to flip-flop
CWT1 T1 VSS 1f                                            $ gate to flip-flop
CWT2 T2 VSS 1f                                            $ gate to flip-flop
CWT4 T4 VSS 1f                                            $ gate to flip-flop
CWT5 T5 VSS 1f                                            $ gate to flip-flop
CWT6 T6 VSS 1f                                            $ gate to flip-flop

* FLIP-FLOPS
* All ten are the same cell with the same load, 16 fingers of gate, so that the lines of a
* band step leave together. At this fan-out of 4 a line that rises and one that falls reached
* the bank within 45 ps of each other in scratch runs at the corners and the cold and hot
* crossings. With only a segment's inv_8 on a dfxtp_4 they drifted 60 ps apart when cold.
XF0 CKL D0 VSS VSS VDD VDD Q0 sky130_fd_sc_hd__dfxtp_4    $ 37 fF of gate
XF1 CKL D1 VSS VSS VDD VDD Q1 sky130_fd_sc_hd__dfxtp_4    $ 37 fF of gate
XF2 CKL D2 VSS VSS VDD VDD Q2 sky130_fd_sc_hd__dfxtp_4    $ 37 fF of gate
XFS0 CKL T0 VSS VSS VDD VDD S0 sky130_fd_sc_hd__dfxtp_4   $ 37 fF of gate
XFS1 CKL T1 VSS VSS VDD VDD S1 sky130_fd_sc_hd__dfxtp_4   $ 37 fF of gate
XFS2 CKL T2 VSS VSS VDD VDD S2 sky130_fd_sc_hd__dfxtp_4   $ 37 fF of gate
XFS3 CKL D5 VSS VSS VDD VDD S3 sky130_fd_sc_hd__dfxtp_4   $ 37 fF of gate
XFS4 CKL T4 VSS VSS VDD VDD S4 sky130_fd_sc_hd__dfxtp_4   $ 37 fF of gate
XFS5 CKL T5 VSS VSS VDD VDD S5 sky130_fd_sc_hd__dfxtp_4   $ 37 fF of gate
XFS6 CKL T6 VSS VSS VDD VDD S6 sky130_fd_sc_hd__dfxtp_4   $ 37 fF of gate

* LOAD MATCHING
* Each line's bank inverter and the fingers that bring it to 16, as gate capacitance of the
* same devices as the inverters.
XPN0 VSS Q0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=15 mult=15  $ 15 nfet fingers
XPP0 VDD Q0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15 mult=15  $ 15 pfet fingers
XPN1 VSS Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=14 mult=14  $ 14 nfet fingers
XPP1 VDD Q1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14 mult=14  $ 14 pfet fingers
XPN2 VSS Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=12 mult=12  $ 12 nfet fingers
XPP2 VDD Q2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12  $ 12 pfet fingers
XPNS0 VSS S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=8 mult=8  $ 8 nfet fingers
XPPS0 VDD S0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ 8 pfet fingers
XPNS1 VSS S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=8 mult=8  $ 8 nfet fingers
XPPS1 VDD S1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ 8 pfet fingers
XPNS2 VSS S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=8 mult=8  $ 8 nfet fingers
XPPS2 VDD S2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ 8 pfet fingers
XPNS3 VSS S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=8 mult=8  $ 8 nfet fingers
XPPS3 VDD S3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ 8 pfet fingers
XPNS4 VSS S4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=8 mult=8  $ 8 nfet fingers
XPPS4 VDD S4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ 8 pfet fingers
XPNS5 VSS S5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=8 mult=8  $ 8 nfet fingers
XPPS5 VDD S5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ 8 pfet fingers
XPNS6 VSS S6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=8 mult=8  $ 8 nfet fingers
XPPS6 VDD S6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ 8 pfet fingers

* WIRE LOADS
CWQ0 Q0 VSS 5f                                            $ to the bank inverter beside it
CWQ1 Q1 VSS 5f                                            $ to the bank inverter beside it
CWQ2 Q2 VSS 5f                                            $ to the bank inverter beside it
CWS0 S0 VSS 5f                                            $ to the bank inverter beside it
CWS1 S1 VSS 5f                                            $ to the bank inverter beside it
CWS2 S2 VSS 5f                                            $ to the bank inverter beside it
CWS3 S3 VSS 5f                                            $ to the bank inverter beside it
CWS4 S4 VSS 5f                                            $ to the bank inverter beside it
CWS5 S5 VSS 5f                                            $ to the bank inverter beside it
CWS6 S6 VSS 5f                                            $ to the bank inverter beside it
.ends band_retime
