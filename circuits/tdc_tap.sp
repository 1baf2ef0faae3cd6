.subckt tdc_tap P S VDD VSS

* Both stages are sized for mismatch, not speed. With minimum devices the
* tap times spread by 2.6 ps rms before the flip-flops, about 0.4 LSB.

* FIRST STAGE
XN1 T P VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ trips at 0.71 V, on the straight part of the ramps; 0.6 um2 for a low threshold spread
XP1 T P VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ weak pull-up at the same length; the string sees 6.6 fF

* SECOND STAGE
XN2 S T VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ twice a kit inv_1, so the flip-flop sees a sharp edge
XP2 S T VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ twice a kit inv_1 pull-up

.ends tdc_tap
