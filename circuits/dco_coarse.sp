.subckt dco_coarse LP LN VDD VSS BAND0 BAND1 BAND2 BAND3 BAND4 BAND5

* BINARY MIM BANK
* Bit k is 2^k units (m= on the kit devices) and a high BAND line opens its
* switch. An open switch's nodes are pulled to VDD through 15 kohm of poly, whose
* spread is far smaller than a long pfet's, so that an opened bit settles within
* a reference cycle at every corner. Each bit has one inverter finger for each unit,
* so every gate line has the same fan-out and the six bits switch together.

* BIT 0
XI0 BAND0 VSS VSS VDD VDD G0 sky130_fd_sc_hd__inv_1     $ one finger a unit
XCP0 LP AP0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=1  $ 22 fF a side, 14 MHz a unit at 4 GHz
XCN0 LN AN0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=1  $ matches XCP
XMS0 AP0 G0 AN0 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1 mult=1  $ 63 ohm, Q near 50 for the unit
XMDP0 AP0 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  $ empties the nodes in 0.2 ns
XMDN0 AN0 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  $ matches XMDP
XRUP0 AP0 UP0 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=1  $ 15 kohm, Q within 2 % of the first cut at band 63
XRUN0 AN0 UN0 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=1  $ matches XRUP
XMUP0 UP0 G0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  $ switch, a few kohm beside XRUP
XMUN0 UN0 G0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  $ matches XMUP
CWAP0 AP0 VSS 0.5f                                      $ local wire
CWAN0 AN0 VSS 0.5f                                      $ local wire
CWUP0 UP0 VSS 0.5f                                      $ local wire
CWUN0 UN0 VSS 0.5f                                      $ local wire
CWG0 G0 VSS 1f                                          $ gate line

* BIT 1
XI1 BAND1 VSS VSS VDD VDD G1 sky130_fd_sc_hd__inv_2     $ one finger a unit
XCP1 LP AP1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=2  $ 22 fF a side, 14 MHz a unit at 4 GHz
XCN1 LN AN1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=2  $ matches XCP
XMS1 AP1 G1 AN1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2 mult=2  $ 63 ohm, Q near 50 for the unit
XMDP1 AP1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2  $ empties the nodes in 0.2 ns
XMDN1 AN1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2  $ matches XMDP
XRUP1 AP1 UP1 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=2  $ 15 kohm, Q within 2 % of the first cut at band 63
XRUN1 AN1 UN1 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=2  $ matches XRUP
XMUP1 UP1 G1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2  $ switch, a few kohm beside XRUP
XMUN1 UN1 G1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2  $ matches XMUP
CWAP1 AP1 VSS 1f                                        $ local wire
CWAN1 AN1 VSS 1f                                        $ local wire
CWUP1 UP1 VSS 1f                                        $ local wire
CWUN1 UN1 VSS 1f                                        $ local wire
CWG1 G1 VSS 2f                                          $ gate line

* BIT 2
XI2 BAND2 VSS VSS VDD VDD G2 sky130_fd_sc_hd__inv_4     $ one finger a unit
XCP2 LP AP2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=4  $ 22 fF a side, 14 MHz a unit at 4 GHz
XCN2 LN AN2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=4  $ matches XCP
XMS2 AP2 G2 AN2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4  $ 63 ohm, Q near 50 for the unit
XMDP2 AP2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ empties the nodes in 0.2 ns
XMDN2 AN2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ matches XMDP
XRUP2 AP2 UP2 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=4  $ 15 kohm, Q within 2 % of the first cut at band 63
XRUN2 AN2 UN2 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=4  $ matches XRUP
XMUP2 UP2 G2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ switch, a few kohm beside XRUP
XMUN2 UN2 G2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ matches XMUP
CWAP2 AP2 VSS 2f                                        $ local wire
CWAN2 AN2 VSS 2f                                        $ local wire
CWUP2 UP2 VSS 2f                                        $ local wire
CWUN2 UN2 VSS 2f                                        $ local wire
CWG2 G2 VSS 4f                                          $ gate line

* BIT 3
XI3 BAND3 VSS VSS VDD VDD G3 sky130_fd_sc_hd__inv_8     $ one finger a unit
XCP3 LP AP3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8  $ 22 fF a side, 14 MHz a unit at 4 GHz
XCN3 LN AN3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8  $ matches XCP
XMS3 AP3 G3 AN3 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=8 mult=8  $ 63 ohm, Q near 50 for the unit
XMDP3 AP3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ empties the nodes in 0.2 ns
XMDN3 AN3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ matches XMDP
XRUP3 AP3 UP3 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=8  $ 15 kohm, Q within 2 % of the first cut at band 63
XRUN3 AN3 UN3 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=8  $ matches XRUP
XMUP3 UP3 G3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ switch, a few kohm beside XRUP
XMUN3 UN3 G3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ matches XMUP
CWAP3 AP3 VSS 4f                                        $ local wire
CWAN3 AN3 VSS 4f                                        $ local wire
CWUP3 UP3 VSS 4f                                        $ local wire
CWUN3 UN3 VSS 4f                                        $ local wire
CWG3 G3 VSS 8f                                          $ gate line

* BIT 4
XI4 BAND4 VSS VSS VDD VDD G4 sky130_fd_sc_hd__inv_16    $ one finger a unit
XCP4 LP AP4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=16 $ 22 fF a side, 14 MHz a unit at 4 GHz
XCN4 LN AN4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=16 $ matches XCP
XMS4 AP4 G4 AN4 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=16 mult=16  $ 63 ohm, Q near 50 for the unit
XMDP4 AP4 G4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16  $ empties the nodes in 0.2 ns
XMDN4 AN4 G4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16  $ matches XMDP
XRUP4 AP4 UP4 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=16  $ 15 kohm, Q within 2 % of the first cut at band 63
XRUN4 AN4 UN4 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=16  $ matches XRUP
XMUP4 UP4 G4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16  $ switch, a few kohm beside XRUP
XMUN4 UN4 G4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16  $ matches XMUP
CWAP4 AP4 VSS 8f                                        $ local wire
CWAN4 AN4 VSS 8f                                        $ local wire
CWUP4 UP4 VSS 8f                                        $ local wire
CWUN4 UN4 VSS 8f                                        $ local wire
CWG4 G4 VSS 16f                                         $ gate line

* BIT 5
XI5A BAND5 VSS VSS VDD VDD G5 sky130_fd_sc_hd__inv_16   $ two inv_16 in parallel, one finger a unit
XI5B BAND5 VSS VSS VDD VDD G5 sky130_fd_sc_hd__inv_16   $ matches XI5A
XCP5 LP AP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=32 $ 22 fF a side, 14 MHz a unit at 4 GHz
XCN5 LN AN5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=32 $ matches XCP
XMS5 AP5 G5 AN5 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=32 mult=32  $ 63 ohm, Q near 50 for the unit
XMDP5 AP5 G5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32  $ empties the nodes in 0.2 ns
XMDN5 AN5 G5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32  $ matches XMDP
XRUP5 AP5 UP5 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=32  $ 15 kohm, Q within 2 % of the first cut at band 63
XRUN5 AN5 UN5 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=32  $ matches XRUP
XMUP5 UP5 G5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32  $ switch, a few kohm beside XRUP
XMUN5 UN5 G5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32  $ matches XMUP
CWAP5 AP5 VSS 16f                                       $ local wire
CWAN5 AN5 VSS 16f                                       $ local wire
CWUP5 UP5 VSS 16f                                       $ local wire
CWUN5 UN5 VSS 16f                                       $ local wire
CWG5 G5 VSS 32f                                         $ gate line

* WIRE LOADS
CWP LP VSS 8f                                           $ tank bus along the bank
CWN LN VSS 8f                                           $ tank bus along the bank
.ends dco_coarse
