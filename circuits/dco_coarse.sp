.subckt dco_coarse LP LN VDD VSS BAND0 BAND1 BAND2 SEG0 SEG1 SEG2 SEG3 SEG4 SEG5 SEG6

* MIM BANK
* Bits 0 to 2 are binary units of 1, 2 and 4 (m= on the kit devices), and the three upper
* BAND bits come as seven thermometer segments of 8 units, decoded ahead of the retiming
* flip-flops. A band step then closes at most 8 units and opens at most 8. Closing 31 units
* at the 31 to 32 carry of a binary bank sank the tank's common mode and swing for about a
* nanosecond, and the divider buffer dropped pulses.
* A high line opens its group. An open switch's nodes are pulled to VDD through 15 kohm of
* poly, whose spread is far smaller than a long pfet's, so that an opened group settles within
* a reference cycle at every corner. Each group has one inverter finger for each unit, so every
* gate line has the same fan-out and the groups of a band step switch together.

* BIT 0
XI0 BAND0 VSS VSS VDD VDD G0 sky130_fd_sc_hd__inv_1     $ one finger a unit
XCP0 LP AP0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=1 mult=1 $ 22 fF a side, 14 MHz a unit at 4 GHz
XCN0 LN AN0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=1 mult=1 $ matches XCP
XMS0 AP0 G0 AN0 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1 mult=1  $ 63 ohm, Q near 50 for the unit
XMDP0 AP0 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  $ empties the nodes in 0.2 ns
XMDN0 AN0 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  $ matches XMDP
XRUP0 AP0 UP0 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=1 mult=1  $ 15 kohm, Q within 2 % of the first cut at band 63
XRUN0 AN0 UN0 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=1 mult=1  $ matches XRUP
XMUP0 UP0 G0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  $ switch, a few kohm beside XRUP
XMUN0 UN0 G0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1  $ matches XMUP
CWAP0 AP0 VSS 0.5f                                      $ local wire
CWAN0 AN0 VSS 0.5f                                      $ local wire
CWUP0 UP0 VSS 0.5f                                      $ local wire
CWUN0 UN0 VSS 0.5f                                      $ local wire
CWG0 G0 VSS 1f                                          $ gate line

* BIT 1
XI1 BAND1 VSS VSS VDD VDD G1 sky130_fd_sc_hd__inv_2     $ one finger a unit
XCP1 LP AP1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=2 mult=2 $ 22 fF a side, 14 MHz a unit at 4 GHz
XCN1 LN AN1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=2 mult=2 $ matches XCP
XMS1 AP1 G1 AN1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2 mult=2  $ 63 ohm, Q near 50 for the unit
XMDP1 AP1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2  $ empties the nodes in 0.2 ns
XMDN1 AN1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2  $ matches XMDP
XRUP1 AP1 UP1 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=2 mult=2  $ 15 kohm, Q within 2 % of the first cut at band 63
XRUN1 AN1 UN1 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=2 mult=2  $ matches XRUP
XMUP1 UP1 G1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2  $ switch, a few kohm beside XRUP
XMUN1 UN1 G1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2  $ matches XMUP
CWAP1 AP1 VSS 1f                                        $ local wire
CWAN1 AN1 VSS 1f                                        $ local wire
CWUP1 UP1 VSS 1f                                        $ local wire
CWUN1 UN1 VSS 1f                                        $ local wire
CWG1 G1 VSS 2f                                          $ gate line

* BIT 2
XI2 BAND2 VSS VSS VDD VDD G2 sky130_fd_sc_hd__inv_4     $ one finger a unit
XCP2 LP AP2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=4 mult=4 $ 22 fF a side, 14 MHz a unit at 4 GHz
XCN2 LN AN2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=4 mult=4 $ matches XCP
XMS2 AP2 G2 AN2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4  $ 63 ohm, Q near 50 for the unit
XMDP2 AP2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ empties the nodes in 0.2 ns
XMDN2 AN2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ matches XMDP
XRUP2 AP2 UP2 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=4 mult=4  $ 15 kohm, Q within 2 % of the first cut at band 63
XRUN2 AN2 UN2 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=4 mult=4  $ matches XRUP
XMUP2 UP2 G2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ switch, a few kohm beside XRUP
XMUN2 UN2 G2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ matches XMUP
CWAP2 AP2 VSS 2f                                        $ local wire
CWAN2 AN2 VSS 2f                                        $ local wire
CWUP2 UP2 VSS 2f                                        $ local wire
CWUN2 UN2 VSS 2f                                        $ local wire
CWG2 G2 VSS 4f                                          $ gate line

* SEGMENT 0
XIS0 SEG0 VSS VSS VDD VDD GS0 sky130_fd_sc_hd__inv_8    $ one finger a unit
XCPS0 LP APS0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8 mult=8 $ 22 fF a side, 14 MHz a unit at 4 GHz
XCNS0 LN ANS0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8 mult=8 $ matches XCP
XMSS0 APS0 GS0 ANS0 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=8 mult=8  $ 63 ohm, Q near 50 for the unit
XMDPS0 APS0 GS0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ empties the nodes in 0.2 ns
XMDNS0 ANS0 GS0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ matches XMDP
XRUPS0 APS0 UPS0 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=8 mult=8  $ 15 kohm, Q within 2 % of the first cut at band 63
XRUNS0 ANS0 UNS0 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=8 mult=8  $ matches XRUP
XMUPS0 UPS0 GS0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ switch, a few kohm beside XRUP
XMUNS0 UNS0 GS0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ matches XMUP
CWAPS0 APS0 VSS 4f                                      $ local wire
CWANS0 ANS0 VSS 4f                                      $ local wire
CWUPS0 UPS0 VSS 4f                                      $ local wire
CWUNS0 UNS0 VSS 4f                                      $ local wire
CWGS0 GS0 VSS 8f                                        $ gate line

* SEGMENT 1
XIS1 SEG1 VSS VSS VDD VDD GS1 sky130_fd_sc_hd__inv_8    $ matches XIS0
XCPS1 LP APS1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8 mult=8 $ 22 fF a side, 14 MHz a unit at 4 GHz
XCNS1 LN ANS1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8 mult=8 $ matches XCP
XMSS1 APS1 GS1 ANS1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=8 mult=8  $ 63 ohm, Q near 50 for the unit
XMDPS1 APS1 GS1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ empties the nodes in 0.2 ns
XMDNS1 ANS1 GS1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ matches XMDP
XRUPS1 APS1 UPS1 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=8 mult=8  $ 15 kohm, Q within 2 % of the first cut at band 63
XRUNS1 ANS1 UNS1 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=8 mult=8  $ matches XRUP
XMUPS1 UPS1 GS1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ switch, a few kohm beside XRUP
XMUNS1 UNS1 GS1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ matches XMUP
CWAPS1 APS1 VSS 4f                                      $ local wire
CWANS1 ANS1 VSS 4f                                      $ local wire
CWUPS1 UPS1 VSS 4f                                      $ local wire
CWUNS1 UNS1 VSS 4f                                      $ local wire
CWGS1 GS1 VSS 8f                                        $ gate line

* SEGMENT 2
XIS2 SEG2 VSS VSS VDD VDD GS2 sky130_fd_sc_hd__inv_8    $ matches XIS0
XCPS2 LP APS2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8 mult=8 $ 22 fF a side, 14 MHz a unit at 4 GHz
XCNS2 LN ANS2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8 mult=8 $ matches XCP
XMSS2 APS2 GS2 ANS2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=8 mult=8  $ 63 ohm, Q near 50 for the unit
XMDPS2 APS2 GS2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ empties the nodes in 0.2 ns
XMDNS2 ANS2 GS2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ matches XMDP
XRUPS2 APS2 UPS2 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=8 mult=8  $ 15 kohm, Q within 2 % of the first cut at band 63
XRUNS2 ANS2 UNS2 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=8 mult=8  $ matches XRUP
XMUPS2 UPS2 GS2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ switch, a few kohm beside XRUP
XMUNS2 UNS2 GS2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ matches XMUP
CWAPS2 APS2 VSS 4f                                      $ local wire
CWANS2 ANS2 VSS 4f                                      $ local wire
CWUPS2 UPS2 VSS 4f                                      $ local wire
CWUNS2 UNS2 VSS 4f                                      $ local wire
CWGS2 GS2 VSS 8f                                        $ gate line

* SEGMENT 3
XIS3 SEG3 VSS VSS VDD VDD GS3 sky130_fd_sc_hd__inv_8    $ matches XIS0
XCPS3 LP APS3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8 mult=8 $ 22 fF a side, 14 MHz a unit at 4 GHz
XCNS3 LN ANS3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8 mult=8 $ matches XCP
XMSS3 APS3 GS3 ANS3 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=8 mult=8  $ 63 ohm, Q near 50 for the unit
XMDPS3 APS3 GS3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ empties the nodes in 0.2 ns
XMDNS3 ANS3 GS3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ matches XMDP
XRUPS3 APS3 UPS3 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=8 mult=8  $ 15 kohm, Q within 2 % of the first cut at band 63
XRUNS3 ANS3 UNS3 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=8 mult=8  $ matches XRUP
XMUPS3 UPS3 GS3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ switch, a few kohm beside XRUP
XMUNS3 UNS3 GS3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ matches XMUP
CWAPS3 APS3 VSS 4f                                      $ local wire
CWANS3 ANS3 VSS 4f                                      $ local wire
CWUPS3 UPS3 VSS 4f                                      $ local wire
CWUNS3 UNS3 VSS 4f                                      $ local wire
CWGS3 GS3 VSS 8f                                        $ gate line

* SEGMENT 4
XIS4 SEG4 VSS VSS VDD VDD GS4 sky130_fd_sc_hd__inv_8    $ matches XIS0
XCPS4 LP APS4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8 mult=8 $ 22 fF a side, 14 MHz a unit at 4 GHz
XCNS4 LN ANS4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8 mult=8 $ matches XCP
XMSS4 APS4 GS4 ANS4 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=8 mult=8  $ 63 ohm, Q near 50 for the unit
XMDPS4 APS4 GS4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ empties the nodes in 0.2 ns
XMDNS4 ANS4 GS4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ matches XMDP
XRUPS4 APS4 UPS4 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=8 mult=8  $ 15 kohm, Q within 2 % of the first cut at band 63
XRUNS4 ANS4 UNS4 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=8 mult=8  $ matches XRUP
XMUPS4 UPS4 GS4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ switch, a few kohm beside XRUP
XMUNS4 UNS4 GS4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ matches XMUP
CWAPS4 APS4 VSS 4f                                      $ local wire
CWANS4 ANS4 VSS 4f                                      $ local wire
CWUPS4 UPS4 VSS 4f                                      $ local wire
CWUNS4 UNS4 VSS 4f                                      $ local wire
CWGS4 GS4 VSS 8f                                        $ gate line

* SEGMENT 5
XIS5 SEG5 VSS VSS VDD VDD GS5 sky130_fd_sc_hd__inv_8    $ matches XIS0
XCPS5 LP APS5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8 mult=8 $ 22 fF a side, 14 MHz a unit at 4 GHz
XCNS5 LN ANS5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8 mult=8 $ matches XCP
XMSS5 APS5 GS5 ANS5 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=8 mult=8  $ 63 ohm, Q near 50 for the unit
XMDPS5 APS5 GS5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ empties the nodes in 0.2 ns
XMDNS5 ANS5 GS5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ matches XMDP
XRUPS5 APS5 UPS5 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=8 mult=8  $ 15 kohm, Q within 2 % of the first cut at band 63
XRUNS5 ANS5 UNS5 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=8 mult=8  $ matches XRUP
XMUPS5 UPS5 GS5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ switch, a few kohm beside XRUP
XMUNS5 UNS5 GS5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ matches XMUP
CWAPS5 APS5 VSS 4f                                      $ local wire
CWANS5 ANS5 VSS 4f                                      $ local wire
CWUPS5 UPS5 VSS 4f                                      $ local wire
CWUNS5 UNS5 VSS 4f                                      $ local wire
CWGS5 GS5 VSS 8f                                        $ gate line

* SEGMENT 6
XIS6 SEG6 VSS VSS VDD VDD GS6 sky130_fd_sc_hd__inv_8    $ matches XIS0
XCPS6 LP APS6 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8 mult=8 $ 22 fF a side, 14 MHz a unit at 4 GHz
XCNS6 LN ANS6 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8 mult=8 $ matches XCP
XMSS6 APS6 GS6 ANS6 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=8 mult=8  $ 63 ohm, Q near 50 for the unit
XMDPS6 APS6 GS6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ empties the nodes in 0.2 ns
XMDNS6 ANS6 GS6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ matches XMDP
XRUPS6 APS6 UPS6 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=8 mult=8  $ 15 kohm, Q within 2 % of the first cut at band 63
XRUNS6 ANS6 UNS6 VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=8 mult=8  $ matches XRUP
XMUPS6 UPS6 GS6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ switch, a few kohm beside XRUP
XMUNS6 UNS6 GS6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ matches XMUP
CWAPS6 APS6 VSS 4f                                      $ local wire
CWANS6 ANS6 VSS 4f                                      $ local wire
CWUPS6 UPS6 VSS 4f                                      $ local wire
CWUNS6 UNS6 VSS 4f                                      $ local wire
CWGS6 GS6 VSS 8f                                        $ gate line

* WIRE LOADS
CWP LP VSS 8f                                           $ tank bus along the bank
CWN LN VSS 8f                                           $ tank bus along the bank
.ends dco_coarse
