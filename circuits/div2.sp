.subckt div2 CK Q QB VDD VSS

* TSPC FLIP-FLOP
* S3 is fed back as D, so the flip-flop toggles on every rising CK edge.
* The precharge of S2 and the two-high PMOS stack into S1 share the CK low
* phase and set the top speed, so those PMOS are the widest devices here.
XP1 M1 S3 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58          $ stacked pull-up of S1, wide for the low phase
XP2 S1 CK M1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58           $ matches XP1 in the stack
XN1 S1 S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78        $ discharges S1 within the high phase
XP3 S2 CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58        $ precharge, 2 um loads CK for no gain
XN2 S2 S1 M2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58         $ evaluate stack
XN3 M2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58        $ matches XN2
XP4 S3 S2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58          $ raises S3 against three gates
XN4 S3 CK M3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58         $ output stack
XN5 M3 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58        $ matches XN4
CWCK CK VSS 2f          $ clock wire to four gates
CWS1 S1 VSS 1f          $ local wire
CWS2 S2 VSS 1f          $ local wire
CWS3 S3 VSS 1.5f        $ feedback wire to XP1 and XN1

* OUTPUTS
* S3 sees only a small inverter, so the output load does not slow the toggle.
XP6 QB S3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ light load on S3
XN6 QB S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58         $ matches XP6
XP7 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ drives the first ripple stage
XN7 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58          $ matches XP7
CWQB QB VSS 1f          $ local wire
CWQ Q VSS 2f            $ wire to the ripple divider
.ends div2
