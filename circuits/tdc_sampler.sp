.subckt tdc_sampler S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 REF DIV Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 QREF VDD VSS

* Taps 15 and 16 share branch 2, so the codes around lock see no skew between
* branches. The end branches carry four flip-flops on half-size inverters, so
* every branch has the same load for its drive.
* QREF samples the line's own start on the same edge. The line resets tap by
* tap after REF falls and still holds ones for up to 4 ns, so the logic reads
* the word as empty (early) whenever QREF is low.

* CLOCK TREE
XCK DIV VSS VSS VDD VDD CKB sky130_fd_sc_hd__inv_4        $ entry inverter, keeps the DIV load of earlier samplers
XCK0 CKB VSS VSS VDD VDD CK0 sky130_fd_sc_hd__inv_4       $ branch 0, taps 0 to 3
XCK1 CKB VSS VSS VDD VDD CK1 sky130_fd_sc_hd__inv_8       $ branch 1, taps 4 to 11; inv_8 for a fast edge at the flip-flops
XCK2 CKB VSS VSS VDD VDD CK2 sky130_fd_sc_hd__inv_8       $ branch 2, taps 12 to 19
XCK3 CKB VSS VSS VDD VDD CK3 sky130_fd_sc_hd__inv_8       $ branch 3, taps 20 to 27
XCK4 CKB VSS VSS VDD VDD CK4 sky130_fd_sc_hd__inv_4       $ branch 4, taps 28 to 31
XCKR CKB VSS VSS VDD VDD CKR sky130_fd_sc_hd__inv_1       $ own branch for the REF flip-flop, so no tap branch takes its load
CWDIV DIV VSS 5f          $ input route
CWCKB CKB VSS 12f         $ trunk along the sampler to the five branch inverters
CWCK0 CK0 VSS 5f          $ half branch
CWCK1 CK1 VSS 10f         $ branch, same length for the three full branches
CWCK2 CK2 VSS 10f         $ branch
CWCK3 CK3 VSS 10f         $ branch
CWCK4 CK4 VSS 5f          $ half branch
CWCKR CKR VSS 3f          $ short branch to one flip-flop

* REF
XFFREF CKR REF VSS VSS VDD VDD QREF sky130_fd_sc_hd__dfxtp_1 $ REF high at the DIV edge
CWQREF QREF VSS 5f        $ route to the logic
CWREF REF VSS 3f          $ tap of the line's start

* TAP 0
XFF0 CK0 S0 VSS VSS VDD VDD Q0 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWQ0 Q0 VSS 5f            $ route to the logic
CWS0 S0 VSS 3f            $ route from the tap buffer

* TAP 1
XFF1 CK0 S1 VSS VSS VDD VDD Q1 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWQ1 Q1 VSS 5f            $ route to the logic
CWS1 S1 VSS 3f            $ route from the tap buffer

* TAP 2
XFF2 CK0 S2 VSS VSS VDD VDD Q2 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWQ2 Q2 VSS 5f            $ route to the logic
CWS2 S2 VSS 3f            $ route from the tap buffer

* TAP 3
XFF3 CK0 S3 VSS VSS VDD VDD Q3 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWQ3 Q3 VSS 5f            $ route to the logic
CWS3 S3 VSS 3f            $ route from the tap buffer

* TAP 4
XFF4 CK1 S4 VSS VSS VDD VDD Q4 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWQ4 Q4 VSS 5f            $ route to the logic
CWS4 S4 VSS 3f            $ route from the tap buffer

* TAP 5
XFF5 CK1 S5 VSS VSS VDD VDD Q5 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWQ5 Q5 VSS 5f            $ route to the logic
CWS5 S5 VSS 3f            $ route from the tap buffer

* TAP 6
XFF6 CK1 S6 VSS VSS VDD VDD Q6 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWQ6 Q6 VSS 5f            $ route to the logic
CWS6 S6 VSS 3f            $ route from the tap buffer

* TAP 7
XFF7 CK1 S7 VSS VSS VDD VDD Q7 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWQ7 Q7 VSS 5f            $ route to the logic
CWS7 S7 VSS 3f            $ route from the tap buffer

* TAP 8
XFF8 CK1 S8 VSS VSS VDD VDD Q8 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWQ8 Q8 VSS 5f            $ route to the logic
CWS8 S8 VSS 3f            $ route from the tap buffer

* TAP 9
XFF9 CK1 S9 VSS VSS VDD VDD Q9 sky130_fd_sc_hd__dfxtp_1   $ samples on the DIV rising edge
CWQ9 Q9 VSS 5f            $ route to the logic
CWS9 S9 VSS 3f            $ route from the tap buffer

* TAP 10
XFF10 CK1 S10 VSS VSS VDD VDD Q10 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ10 Q10 VSS 5f          $ route to the logic
CWS10 S10 VSS 3f          $ route from the tap buffer

* TAP 11
XFF11 CK1 S11 VSS VSS VDD VDD Q11 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ11 Q11 VSS 5f          $ route to the logic
CWS11 S11 VSS 3f          $ route from the tap buffer

* TAP 12
XFF12 CK2 S12 VSS VSS VDD VDD Q12 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ12 Q12 VSS 5f          $ route to the logic
CWS12 S12 VSS 3f          $ route from the tap buffer

* TAP 13
XFF13 CK2 S13 VSS VSS VDD VDD Q13 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ13 Q13 VSS 5f          $ route to the logic
CWS13 S13 VSS 3f          $ route from the tap buffer

* TAP 14
XFF14 CK2 S14 VSS VSS VDD VDD Q14 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ14 Q14 VSS 5f          $ route to the logic
CWS14 S14 VSS 3f          $ route from the tap buffer

* TAP 15
XFF15 CK2 S15 VSS VSS VDD VDD Q15 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ15 Q15 VSS 5f          $ route to the logic
CWS15 S15 VSS 3f          $ route from the tap buffer

* TAP 16
XFF16 CK2 S16 VSS VSS VDD VDD Q16 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ16 Q16 VSS 5f          $ route to the logic
CWS16 S16 VSS 3f          $ route from the tap buffer

* TAP 17
XFF17 CK2 S17 VSS VSS VDD VDD Q17 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ17 Q17 VSS 5f          $ route to the logic
CWS17 S17 VSS 3f          $ route from the tap buffer

* TAP 18
XFF18 CK2 S18 VSS VSS VDD VDD Q18 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ18 Q18 VSS 5f          $ route to the logic
CWS18 S18 VSS 3f          $ route from the tap buffer

* TAP 19
XFF19 CK2 S19 VSS VSS VDD VDD Q19 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ19 Q19 VSS 5f          $ route to the logic
CWS19 S19 VSS 3f          $ route from the tap buffer

* TAP 20
XFF20 CK3 S20 VSS VSS VDD VDD Q20 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ20 Q20 VSS 5f          $ route to the logic
CWS20 S20 VSS 3f          $ route from the tap buffer

* TAP 21
XFF21 CK3 S21 VSS VSS VDD VDD Q21 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ21 Q21 VSS 5f          $ route to the logic
CWS21 S21 VSS 3f          $ route from the tap buffer

* TAP 22
XFF22 CK3 S22 VSS VSS VDD VDD Q22 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ22 Q22 VSS 5f          $ route to the logic
CWS22 S22 VSS 3f          $ route from the tap buffer

* TAP 23
XFF23 CK3 S23 VSS VSS VDD VDD Q23 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ23 Q23 VSS 5f          $ route to the logic
CWS23 S23 VSS 3f          $ route from the tap buffer

* TAP 24
XFF24 CK3 S24 VSS VSS VDD VDD Q24 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ24 Q24 VSS 5f          $ route to the logic
CWS24 S24 VSS 3f          $ route from the tap buffer

* TAP 25
XFF25 CK3 S25 VSS VSS VDD VDD Q25 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ25 Q25 VSS 5f          $ route to the logic
CWS25 S25 VSS 3f          $ route from the tap buffer

* TAP 26
XFF26 CK3 S26 VSS VSS VDD VDD Q26 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ26 Q26 VSS 5f          $ route to the logic
CWS26 S26 VSS 3f          $ route from the tap buffer

* TAP 27
XFF27 CK3 S27 VSS VSS VDD VDD Q27 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ27 Q27 VSS 5f          $ route to the logic
CWS27 S27 VSS 3f          $ route from the tap buffer

* TAP 28
XFF28 CK4 S28 VSS VSS VDD VDD Q28 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ28 Q28 VSS 5f          $ route to the logic
CWS28 S28 VSS 3f          $ route from the tap buffer

* TAP 29
XFF29 CK4 S29 VSS VSS VDD VDD Q29 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ29 Q29 VSS 5f          $ route to the logic
CWS29 S29 VSS 3f          $ route from the tap buffer

* TAP 30
XFF30 CK4 S30 VSS VSS VDD VDD Q30 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ30 Q30 VSS 5f          $ route to the logic
CWS30 S30 VSS 3f          $ route from the tap buffer

* TAP 31
XFF31 CK4 S31 VSS VSS VDD VDD Q31 sky130_fd_sc_hd__dfxtp_1 $ samples on the DIV rising edge
CWQ31 Q31 VSS 5f          $ route to the logic
CWS31 S31 VSS 3f          $ route from the tap buffer

.ends tdc_sampler
