.subckt dco_coarse LP LN VDD VSS BAND0 BAND1 BAND2 BAND3 BAND4 BAND5

* BINARY MIM BANK
* Bit k is 2^k units in parallel (m= on the kit devices). A high BAND line
* opens the switch and raises the frequency. The open switch's nodes are pulled
* to VDD so that the tank swing cannot turn it on. The pull-up sets how fast
* a band settles after it opens (2 to 6 ns) against the Q it costs when open.
* The kit inverters are built of fingers, so larger ones cost bench CPU too.

XI0 BAND0 VSS VSS VDD VDD G0 sky130_fd_sc_hd__inv_1     $ drives 15 um of gate
XCP0 LP AP0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=1  $ 22 fF a side, 14 MHz a unit at 4 GHz
XCN0 LN AN0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=1  $ matches XCP
XMS0 AP0 G0 AN0 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1 mult=1  $ 63 ohm, Q near 50 for the unit
XMDP0 AP0 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  $ empties the nodes in 1 ns at ss
XMDN0 AN0 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  $ matches XMDP
XMUP0 AP0 G0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1  $ weak pull-up, see above
XMUN0 AN0 G0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1  $ matches XMUP
CWAP0 AP0 VSS 0.5f                                      $ local wire
CWAN0 AN0 VSS 0.5f                                      $ local wire
CWG0 G0 VSS 1f                                          $ gate line

XI1 BAND1 VSS VSS VDD VDD G1 sky130_fd_sc_hd__inv_1     $ drives 30 um of gate
XCP1 LP AP1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=2  $ 22 fF a side, 14 MHz a unit at 4 GHz
XCN1 LN AN1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=2  $ matches XCP
XMS1 AP1 G1 AN1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2 mult=2  $ 63 ohm, Q near 50 for the unit
XMDP1 AP1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2  $ empties the nodes in 1 ns at ss
XMDN1 AN1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2  $ matches XMDP
XMUP1 AP1 G1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2  $ weak pull-up, see above
XMUN1 AN1 G1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2  $ matches XMUP
CWAP1 AP1 VSS 1f                                        $ local wire
CWAN1 AN1 VSS 1f                                        $ local wire
CWG1 G1 VSS 2f                                          $ gate line

XI2 BAND2 VSS VSS VDD VDD G2 sky130_fd_sc_hd__inv_1     $ drives 60 um of gate
XCP2 LP AP2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=4  $ 22 fF a side, 14 MHz a unit at 4 GHz
XCN2 LN AN2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=4  $ matches XCP
XMS2 AP2 G2 AN2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4  $ 63 ohm, Q near 50 for the unit
XMDP2 AP2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ empties the nodes in 1 ns at ss
XMDN2 AN2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ matches XMDP
XMUP2 AP2 G2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4  $ weak pull-up, see above
XMUN2 AN2 G2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4  $ matches XMUP
CWAP2 AP2 VSS 2f                                        $ local wire
CWAN2 AN2 VSS 2f                                        $ local wire
CWG2 G2 VSS 4f                                          $ gate line

XI3 BAND3 VSS VSS VDD VDD G3 sky130_fd_sc_hd__inv_2     $ drives 120 um of gate
XCP3 LP AP3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8  $ 22 fF a side, 14 MHz a unit at 4 GHz
XCN3 LN AN3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8  $ matches XCP
XMS3 AP3 G3 AN3 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=8 mult=8  $ 63 ohm, Q near 50 for the unit
XMDP3 AP3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ empties the nodes in 1 ns at ss
XMDN3 AN3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ matches XMDP
XMUP3 AP3 G3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8  $ weak pull-up, see above
XMUN3 AN3 G3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8  $ matches XMUP
CWAP3 AP3 VSS 4f                                        $ local wire
CWAN3 AN3 VSS 4f                                        $ local wire
CWG3 G3 VSS 8f                                          $ gate line

XI4 BAND4 VSS VSS VDD VDD G4 sky130_fd_sc_hd__inv_4     $ drives 240 um of gate
XCP4 LP AP4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=16  $ 22 fF a side, 14 MHz a unit at 4 GHz
XCN4 LN AN4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=16  $ matches XCP
XMS4 AP4 G4 AN4 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=16 mult=16  $ 63 ohm, Q near 50 for the unit
XMDP4 AP4 G4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16  $ empties the nodes in 1 ns at ss
XMDN4 AN4 G4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16  $ matches XMDP
XMUP4 AP4 G4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 mult=16  $ weak pull-up, see above
XMUN4 AN4 G4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 mult=16  $ matches XMUP
CWAP4 AP4 VSS 8f                                        $ local wire
CWAN4 AN4 VSS 8f                                        $ local wire
CWG4 G4 VSS 16f                                         $ gate line

XI5 BAND5 VSS VSS VDD VDD G5 sky130_fd_sc_hd__inv_4     $ drives 480 um of gate
XCP5 LP AP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=32  $ 22 fF a side, 14 MHz a unit at 4 GHz
XCN5 LN AN5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=32  $ matches XCP
XMS5 AP5 G5 AN5 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=32 mult=32  $ 63 ohm, Q near 50 for the unit
XMDP5 AP5 G5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32  $ empties the nodes in 1 ns at ss
XMDN5 AN5 G5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32  $ matches XMDP
XMUP5 AP5 G5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32 mult=32  $ weak pull-up, see above
XMUN5 AN5 G5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32 mult=32  $ matches XMUP
CWAP5 AP5 VSS 16f                                       $ local wire
CWAN5 AN5 VSS 16f                                       $ local wire
CWG5 G5 VSS 32f                                         $ gate line

* WIRE LOADS
CWP LP VSS 8f                                           $ tank bus along the bank
CWN LN VSS 8f                                           $ tank bus along the bank
.ends dco_coarse
