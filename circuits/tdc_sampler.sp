.subckt tdc_sampler P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 P26 P27 P28 P29 P30 P31 DIV Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 VDD VSS

* The first tap inverter trips at about 0.77 V, in the straight lower part
* of the line's ramps. Every tap has the same two stages, so the strings
* see 32 equal loads.

* CLOCK TREE
XCK0 DIV VSS VSS VDD VDD CKB sky130_fd_sc_hd__inv_4       $ entry inverter
XCK1 CKB VSS VSS VDD VDD CK0 sky130_fd_sc_hd__inv_4       $ branch 0, eight flip-flops
XCK2 CKB VSS VSS VDD VDD CK1 sky130_fd_sc_hd__inv_4       $ branch 1, eight flip-flops
XCK3 CKB VSS VSS VDD VDD CK2 sky130_fd_sc_hd__inv_4       $ branch 2, eight flip-flops
XCK4 CKB VSS VSS VDD VDD CK3 sky130_fd_sc_hd__inv_4       $ branch 3, eight flip-flops
CWDIV DIV VSS 5f          $ input route
CWCKB CKB VSS 12f         $ trunk to four branch inverters, equal lengths
CWCK0 CK0 VSS 10f         $ branch, same length for every branch
CWCK1 CK1 VSS 10f         $ branch, same length for every branch
CWCK2 CK2 VSS 10f         $ branch, same length for every branch
CWCK3 CK3 VSS 10f         $ branch, same length for every branch

* TAP 0
XNT0 T0 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT0 T0 P0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT0 T0 VSS VSS VDD VDD S0 sky130_fd_sc_hd__inv_1         $ restores the edge for the flip-flop
XFF0 CK0 S0 VSS VSS VDD VDD Q0 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWT0 T0 VSS 1f            $ local
CWQ0 Q0 VSS 5f            $ route to the logic

* TAP 1
XNT1 T1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT1 T1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT1 T1 VSS VSS VDD VDD S1 sky130_fd_sc_hd__inv_1         $ restores the edge for the flip-flop
XFF1 CK0 S1 VSS VSS VDD VDD Q1 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWT1 T1 VSS 1f            $ local
CWQ1 Q1 VSS 5f            $ route to the logic

* TAP 2
XNT2 T2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT2 T2 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT2 T2 VSS VSS VDD VDD S2 sky130_fd_sc_hd__inv_1         $ restores the edge for the flip-flop
XFF2 CK0 S2 VSS VSS VDD VDD Q2 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWT2 T2 VSS 1f            $ local
CWQ2 Q2 VSS 5f            $ route to the logic

* TAP 3
XNT3 T3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT3 T3 P3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT3 T3 VSS VSS VDD VDD S3 sky130_fd_sc_hd__inv_1         $ restores the edge for the flip-flop
XFF3 CK0 S3 VSS VSS VDD VDD Q3 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWT3 T3 VSS 1f            $ local
CWQ3 Q3 VSS 5f            $ route to the logic

* TAP 4
XNT4 T4 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT4 T4 P4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT4 T4 VSS VSS VDD VDD S4 sky130_fd_sc_hd__inv_1         $ restores the edge for the flip-flop
XFF4 CK0 S4 VSS VSS VDD VDD Q4 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWT4 T4 VSS 1f            $ local
CWQ4 Q4 VSS 5f            $ route to the logic

* TAP 5
XNT5 T5 P5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT5 T5 P5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT5 T5 VSS VSS VDD VDD S5 sky130_fd_sc_hd__inv_1         $ restores the edge for the flip-flop
XFF5 CK0 S5 VSS VSS VDD VDD Q5 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWT5 T5 VSS 1f            $ local
CWQ5 Q5 VSS 5f            $ route to the logic

* TAP 6
XNT6 T6 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT6 T6 P6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT6 T6 VSS VSS VDD VDD S6 sky130_fd_sc_hd__inv_1         $ restores the edge for the flip-flop
XFF6 CK0 S6 VSS VSS VDD VDD Q6 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWT6 T6 VSS 1f            $ local
CWQ6 Q6 VSS 5f            $ route to the logic

* TAP 7
XNT7 T7 P7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT7 T7 P7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT7 T7 VSS VSS VDD VDD S7 sky130_fd_sc_hd__inv_1         $ restores the edge for the flip-flop
XFF7 CK0 S7 VSS VSS VDD VDD Q7 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWT7 T7 VSS 1f            $ local
CWQ7 Q7 VSS 5f            $ route to the logic

* TAP 8
XNT8 T8 P8 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT8 T8 P8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT8 T8 VSS VSS VDD VDD S8 sky130_fd_sc_hd__inv_1         $ restores the edge for the flip-flop
XFF8 CK1 S8 VSS VSS VDD VDD Q8 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWT8 T8 VSS 1f            $ local
CWQ8 Q8 VSS 5f            $ route to the logic

* TAP 9
XNT9 T9 P9 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT9 T9 P9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT9 T9 VSS VSS VDD VDD S9 sky130_fd_sc_hd__inv_1         $ restores the edge for the flip-flop
XFF9 CK1 S9 VSS VSS VDD VDD Q9 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWT9 T9 VSS 1f            $ local
CWQ9 Q9 VSS 5f            $ route to the logic

* TAP 10
XNT10 T10 P10 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT10 T10 P10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT10 T10 VSS VSS VDD VDD S10 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF10 CK1 S10 VSS VSS VDD VDD Q10 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT10 T10 VSS 1f          $ local
CWQ10 Q10 VSS 5f          $ route to the logic

* TAP 11
XNT11 T11 P11 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT11 T11 P11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT11 T11 VSS VSS VDD VDD S11 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF11 CK1 S11 VSS VSS VDD VDD Q11 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT11 T11 VSS 1f          $ local
CWQ11 Q11 VSS 5f          $ route to the logic

* TAP 12
XNT12 T12 P12 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT12 T12 P12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT12 T12 VSS VSS VDD VDD S12 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF12 CK1 S12 VSS VSS VDD VDD Q12 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT12 T12 VSS 1f          $ local
CWQ12 Q12 VSS 5f          $ route to the logic

* TAP 13
XNT13 T13 P13 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT13 T13 P13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT13 T13 VSS VSS VDD VDD S13 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF13 CK1 S13 VSS VSS VDD VDD Q13 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT13 T13 VSS 1f          $ local
CWQ13 Q13 VSS 5f          $ route to the logic

* TAP 14
XNT14 T14 P14 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT14 T14 P14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT14 T14 VSS VSS VDD VDD S14 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF14 CK1 S14 VSS VSS VDD VDD Q14 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT14 T14 VSS 1f          $ local
CWQ14 Q14 VSS 5f          $ route to the logic

* TAP 15
XNT15 T15 P15 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT15 T15 P15 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT15 T15 VSS VSS VDD VDD S15 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF15 CK1 S15 VSS VSS VDD VDD Q15 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT15 T15 VSS 1f          $ local
CWQ15 Q15 VSS 5f          $ route to the logic

* TAP 16
XNT16 T16 P16 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT16 T16 P16 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT16 T16 VSS VSS VDD VDD S16 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF16 CK2 S16 VSS VSS VDD VDD Q16 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT16 T16 VSS 1f          $ local
CWQ16 Q16 VSS 5f          $ route to the logic

* TAP 17
XNT17 T17 P17 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT17 T17 P17 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT17 T17 VSS VSS VDD VDD S17 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF17 CK2 S17 VSS VSS VDD VDD Q17 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT17 T17 VSS 1f          $ local
CWQ17 Q17 VSS 5f          $ route to the logic

* TAP 18
XNT18 T18 P18 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT18 T18 P18 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT18 T18 VSS VSS VDD VDD S18 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF18 CK2 S18 VSS VSS VDD VDD Q18 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT18 T18 VSS 1f          $ local
CWQ18 Q18 VSS 5f          $ route to the logic

* TAP 19
XNT19 T19 P19 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT19 T19 P19 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT19 T19 VSS VSS VDD VDD S19 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF19 CK2 S19 VSS VSS VDD VDD Q19 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT19 T19 VSS 1f          $ local
CWQ19 Q19 VSS 5f          $ route to the logic

* TAP 20
XNT20 T20 P20 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT20 T20 P20 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT20 T20 VSS VSS VDD VDD S20 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF20 CK2 S20 VSS VSS VDD VDD Q20 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT20 T20 VSS 1f          $ local
CWQ20 Q20 VSS 5f          $ route to the logic

* TAP 21
XNT21 T21 P21 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT21 T21 P21 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT21 T21 VSS VSS VDD VDD S21 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF21 CK2 S21 VSS VSS VDD VDD Q21 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT21 T21 VSS 1f          $ local
CWQ21 Q21 VSS 5f          $ route to the logic

* TAP 22
XNT22 T22 P22 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT22 T22 P22 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT22 T22 VSS VSS VDD VDD S22 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF22 CK2 S22 VSS VSS VDD VDD Q22 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT22 T22 VSS 1f          $ local
CWQ22 Q22 VSS 5f          $ route to the logic

* TAP 23
XNT23 T23 P23 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT23 T23 P23 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT23 T23 VSS VSS VDD VDD S23 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF23 CK2 S23 VSS VSS VDD VDD Q23 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT23 T23 VSS 1f          $ local
CWQ23 Q23 VSS 5f          $ route to the logic

* TAP 24
XNT24 T24 P24 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT24 T24 P24 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT24 T24 VSS VSS VDD VDD S24 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF24 CK3 S24 VSS VSS VDD VDD Q24 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT24 T24 VSS 1f          $ local
CWQ24 Q24 VSS 5f          $ route to the logic

* TAP 25
XNT25 T25 P25 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT25 T25 P25 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT25 T25 VSS VSS VDD VDD S25 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF25 CK3 S25 VSS VSS VDD VDD Q25 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT25 T25 VSS 1f          $ local
CWQ25 Q25 VSS 5f          $ route to the logic

* TAP 26
XNT26 T26 P26 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT26 T26 P26 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT26 T26 VSS VSS VDD VDD S26 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF26 CK3 S26 VSS VSS VDD VDD Q26 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT26 T26 VSS 1f          $ local
CWQ26 Q26 VSS 5f          $ route to the logic

* TAP 27
XNT27 T27 P27 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT27 T27 P27 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT27 T27 VSS VSS VDD VDD S27 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF27 CK3 S27 VSS VSS VDD VDD Q27 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT27 T27 VSS 1f          $ local
CWQ27 Q27 VSS 5f          $ route to the logic

* TAP 28
XNT28 T28 P28 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT28 T28 P28 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT28 T28 VSS VSS VDD VDD S28 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF28 CK3 S28 VSS VSS VDD VDD Q28 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT28 T28 VSS 1f          $ local
CWQ28 Q28 VSS 5f          $ route to the logic

* TAP 29
XNT29 T29 P29 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT29 T29 P29 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT29 T29 VSS VSS VDD VDD S29 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF29 CK3 S29 VSS VSS VDD VDD Q29 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT29 T29 VSS 1f          $ local
CWQ29 Q29 VSS 5f          $ route to the logic

* TAP 30
XNT30 T30 P30 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT30 T30 P30 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT30 T30 VSS VSS VDD VDD S30 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF30 CK3 S30 VSS VSS VDD VDD Q30 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT30 T30 VSS 1f          $ local
CWQ30 Q30 VSS 5f          $ route to the logic

* TAP 31
XNT31 T31 P31 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ strong pull-down sets the low trip point
XPT31 T31 P31 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum pull-up
XIT31 T31 VSS VSS VDD VDD S31 sky130_fd_sc_hd__inv_1      $ restores the edge for the flip-flop
XFF31 CK3 S31 VSS VSS VDD VDD Q31 sky130_fd_sc_hd__dfxtp_1  $ samples on the DIV rising edge
CWT31 T31 VSS 1f          $ local
CWQ31 Q31 VSS 5f          $ route to the logic

.ends tdc_sampler
