.subckt band_retime CK D0 D1 D2 D3 D4 D5 Q0 Q1 Q2 Q3 Q4 Q5 VDD VSS

* CLOCK
XCKBUF CK VSS VSS VDD VDD CKL sky130_fd_sc_hd__clkbuf_2   $ 2 fF on DIV, drives six clock pins
CWCKL CKL VSS 4f                                          $ clock wire along the six flip-flops

* FLIP-FLOPS
* All six are the same cell with the same load, the two inv_16 inputs of bit 5, so that the
* bits of a carry leave together. The fan-out near 8 keeps each Q edge as slow as the gate
* line edge that it starts, so rising and falling bits stay matched across corners.
XF0 CKL D0 VSS VSS VDD VDD Q0 sky130_fd_sc_hd__dfxtp_4    $ 75 fF of inverter input
XF1 CKL D1 VSS VSS VDD VDD Q1 sky130_fd_sc_hd__dfxtp_4    $ 75 fF of inverter input
XF2 CKL D2 VSS VSS VDD VDD Q2 sky130_fd_sc_hd__dfxtp_4    $ 75 fF of inverter input
XF3 CKL D3 VSS VSS VDD VDD Q3 sky130_fd_sc_hd__dfxtp_4    $ 75 fF of inverter input
XF4 CKL D4 VSS VSS VDD VDD Q4 sky130_fd_sc_hd__dfxtp_4    $ 75 fF of inverter input
XF5 CKL D5 VSS VSS VDD VDD Q5 sky130_fd_sc_hd__dfxtp_4    $ 75 fF of inverter input

* LOAD MATCHING
* The fingers that bits 0 to 4 lack against bit 5, as gate capacitance of the same devices.
XPN0 VSS Q0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=31 mult=31  $ 31 nfet fingers
XPP0 VDD Q0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=31 mult=31  $ 31 pfet fingers
XPN1 VSS Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=30 mult=30  $ 30 nfet fingers
XPP1 VDD Q1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=30 mult=30  $ 30 pfet fingers
XPN2 VSS Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=28 mult=28  $ 28 nfet fingers
XPP2 VDD Q2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=28 mult=28  $ 28 pfet fingers
XPN3 VSS Q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=24 mult=24  $ 24 nfet fingers
XPP3 VDD Q3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 mult=24  $ 24 pfet fingers
XPN4 VSS Q4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=16 mult=16  $ 16 nfet fingers
XPP4 VDD Q4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16  $ 16 pfet fingers

* WIRE LOADS
CWQ0 Q0 VSS 5f                                            $ to the bank inverter beside it
CWQ1 Q1 VSS 5f                                            $ to the bank inverter beside it
CWQ2 Q2 VSS 5f                                            $ to the bank inverter beside it
CWQ3 Q3 VSS 5f                                            $ to the bank inverter beside it
CWQ4 Q4 VSS 5f                                            $ to the bank inverter beside it
CWQ5 Q5 VSS 5f                                            $ to the bank inverter beside it
.ends band_retime
