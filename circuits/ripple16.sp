.subckt ripple16 CK DIV Q0 Q1 Q2 Q3 VDD VSS

* STAGE 0
* Every stage is the div2 flip-flop with S3 fed back as D, and each clocks
* the next through an inverter. Widths shrink with the input rate down to
* the minimum in stages 2 and 3.
XP1_0 M1_0 S3_0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ half of div2 for 2.5 GHz
XP2_0 S1_0 CK M1_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ matches XP1_0
XN1_0 S1_0 S3_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78    $ discharges S1 in the high phase
XP3_0 S2_0 CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ precharge
XN2_0 S2_0 S1_0 M2_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ evaluate stack
XN3_0 M2_0 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ matches XN2_0
XP4_0 S3_0 S2_0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ raises S3 against two inverters
XN4_0 S3_0 CK M3_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ output stack
XN5_0 M3_0 S2_0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ matches XN4_0
XP6_0 C1 S3_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58      $ clocks stage 1
XN6_0 C1 S3_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08     $ matches XP6_0
XPQ0 Q0 S3_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26      $ keeps the port load off S3
XNQ0 Q0 S3_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ matches XPQ0
CWS1_0 S1_0 VSS 1f      $ local wire
CWS2_0 S2_0 VSS 1f      $ local wire
CWS3_0 S3_0 VSS 1f      $ feedback wire
CWC1 C1 VSS 2f          $ clock wire to stage 1
CWQ0 Q0 VSS 1f          $ port wire

* STAGE 1
XP1_1 M1_1 S3_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ half of stage 0 for 1.25 GHz
XP2_1 S1_1 C1 M1_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ matches XP1_1
XN1_1 S1_1 S3_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum width
XP3_1 S2_1 C1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78      $ precharge
XN2_1 S2_1 S1_1 M2_1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   $ evaluate stack
XN3_1 M2_1 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78      $ matches XN2_1
XP4_1 S3_1 S2_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ raises S3
XN4_1 S3_1 C1 M3_1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78     $ output stack
XN5_1 M3_1 S2_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78    $ matches XN4_1
XP6_1 C2 S3_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ clocks stage 2
XN6_1 C2 S3_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58      $ matches XP6_1
XPQ1 Q1 S3_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26      $ keeps the port load off S3
XNQ1 Q1 S3_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ matches XPQ1
CWS1_1 S1_1 VSS 1f      $ local wire
CWS2_1 S2_1 VSS 1f      $ local wire
CWS3_1 S3_1 VSS 1f      $ feedback wire
CWC2 C2 VSS 2f          $ clock wire to stage 2
CWQ1 Q1 VSS 1f          $ port wire

* STAGE 2
XP1_2 M1_2 S3_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ minimum pair
XP2_2 S1_2 C2 M1_2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ minimum pair
XN1_2 S1_2 S3_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum width
XP3_2 S2_2 C2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ minimum width
XN2_2 S2_2 S1_2 M2_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
XN3_2 M2_2 C2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ minimum width
XP4_2 S3_2 S2_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ minimum pair
XN4_2 S3_2 C2 M3_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ minimum width
XN5_2 M3_2 S2_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum width
XP6_2 C3 S3_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     $ clocks stage 3
XN6_2 C3 S3_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ minimum width
XPQ2 Q2 S3_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26      $ keeps the port load off S3
XNQ2 Q2 S3_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ matches XPQ2
CWS1_2 S1_2 VSS 1f      $ local wire
CWS2_2 S2_2 VSS 1f      $ local wire
CWS3_2 S3_2 VSS 1f      $ feedback wire
CWC3 C3 VSS 2f          $ clock wire to stage 3
CWQ2 Q2 VSS 1f          $ port wire

* STAGE 3
XP1_3 M1_3 S3_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ minimum pair
XP2_3 S1_3 C3 M1_3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ minimum pair
XN1_3 S1_3 S3_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum width
XP3_3 S2_3 C3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ minimum width
XN2_3 S2_3 S1_3 M2_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
XN3_3 M2_3 C3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ minimum width
XP4_3 S3_3 S2_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ minimum pair
XN4_3 S3_3 C3 M3_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ minimum width
XN5_3 M3_3 S2_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum width
XPQ3 Q3 S3_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26      $ keeps the port load off S3
XNQ3 Q3 S3_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ matches XPQ3
CWS1_3 S1_3 VSS 1f      $ local wire
CWS2_3 S2_3 VSS 1f      $ local wire
CWS3_3 S3_3 VSS 1f      $ feedback wire
CWQ3 Q3 VSS 1f          $ port wire

* DIV DRIVER
* Three inverters from S3_3 give DIV the polarity of Q3 and fan-outs near three.
XPD1 D1 S3_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ light load on S3_3
XND1 D1 S3_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58       $ matches XPD1
XPD2 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58           $ fan-out of three
XND2 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58         $ matches XPD2
XPD3 DIV D2 VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58        $ drives the sampler clock tree
XND3 DIV D2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58          $ matches XPD3
CWD1 D1 VSS 1f          $ local wire
CWD2 D2 VSS 2f          $ local wire
CWDIV DIV VSS 3f        $ driver to the block edge
.ends ripple16
